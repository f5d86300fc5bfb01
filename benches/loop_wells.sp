loop gains with estimated n-well capacitance at the bulk-driven inputs
* ============================================================================
* loop_wells.sp  --  loop gains with estimated n-well capacitance
* ============================================================================

* Magic's extraction leaves the n-wells of the bulk-driven units without
* capacitance, and PSP has no well diode. Each input well is loaded here with
* the zero-bias estimate that scripts/well_cap.py prints for the drawn GDS.
cwell_ys  ys     0 78f
cwell_vcm vcm    0 65.7f
cwell_zs  zs     0 26.7f
cwell_x   xdut.x 0 24.2f

.include benches/loop.inc
.end
