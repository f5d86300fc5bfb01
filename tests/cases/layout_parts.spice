* ============================================================================
* layout_parts.spice  --  schematic of tests/cases/layout_parts.tcl
* ============================================================================
.subckt layout_parts a b z vss
* about 750 kOhm, the size foreseen for the VCII's Z load
XR1 z b vss rhigh w=0.5e-6 l=230e-6 m=1 b=0
* MOS capacitor, two units of 10u by 5u
XMC vss z vss vss sg13_lv_nmos w=20u l=5u ng=1 m=1
* small device on the same row
XMN z a vss vss sg13_lv_nmos w=2u l=2u ng=1 m=1
.ends
