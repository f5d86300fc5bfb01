# =============================================================================
# layout_parts.tcl  --  rhigh strips and a MOS capacitor through units.tcl
# =============================================================================

source [file join [file dirname [info script]] ../../layout/units.tcl]

#                  name  type  w    l    units  d    g    s    b
core::device       MC    nmos  20   5    2      vss  z    vss  vss
core::device       MN    nmos  2    2    1      z    a    vss  vss
#                  name  w    l    units  a  b
core::resistor     R1    0.5  230  8      z  b

core::row  MC MN MC
core::row  R1 R1 R1 R1 R1 R1 R1 R1

core::ports {a b z vss}

core::draw layout_parts
file mkdir build/layout
gds write build/layout/layout_parts.gds
quit -noprompt
