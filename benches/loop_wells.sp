loop gains with estimated n-well capacitance at the bulk-driven inputs
* ============================================================================
* loop_wells.sp  --  loop gains with estimated n-well capacitance
* ============================================================================

* Magic's extraction leaves the n-wells of the bulk-driven units without
* capacitance, and PSP has no well diode. Each input well is loaded here with
* the estimate of scripts/well_cap.py from the drawn GDS.
cwell_ys  ys     0 WELL_YS
cwell_vcm vcm    0 WELL_VCM
cwell_zs  zs     0 WELL_ZS
cwell_x   xdut.x 0 WELL_X

.include benches/loop.inc
.end
