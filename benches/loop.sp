loop gains of the VCII by Tian's method
* ============================================================================
* loop.sp  --  Y-X and X-Z loop gains by Tian's method
* ============================================================================

.include benches/loop.inc
.end
