* ============================================================================
* trim_dc.inc  --  static trim inputs for the DC-trimmed benches
* ============================================================================

vt4   t4_in  0 0
vt3   t3_in  0 0
vt2   t2_in  0 0
vt1   t1_in  0 0
vt0   t0_in  0 0
vhalf h_in   0 0
vsel  s_in   0 0
ven   en_in  0 0
rt4   t4_in  trim4   1k
rt3   t3_in  trim3   1k
rt2   t2_in  trim2   1k
rt1   t1_in  trim1   1k
rt0   t0_in  trim0   1k
rhalf h_in   half    1k
rsel  s_in   sel_ref 1k
ren   en_in  cmp_en  1k
ccmp  cmp    0       5f
