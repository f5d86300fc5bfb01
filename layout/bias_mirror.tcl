# =============================================================================
# bias_mirror.tcl  --  layout of the VCII bias mirror
# =============================================================================

source [file join [file dirname [info script]] units.tcl]

# -----------------------------------------------------------------------------
# Devices
# -----------------------------------------------------------------------------
#                name  type  w    l  units  d      g      s    b
core::device     MN0   nmos  2.5  4  5      ibias  ibias  vss  vss
core::device     MN1   nmos  1    4  2      vpb    ibias  vss  vss
core::device     MN2   nmos  0.5  40 1      vgp    vgp    vss  vss
core::device     MP0   pmos  1    4  2      vpb    vpb    vdd  vdd
core::device     MP1   pmos  1    4  2      vgp    vpb    vdd  vdd

# -----------------------------------------------------------------------------
# Placement, bottom row first
# -----------------------------------------------------------------------------
core::row  MN0 MN0 MN1 MN0 MN1 MN0 MN0
core::row  MN2
core::row  MP0 MP1 MP1 MP0

core::ports {vdd vss ibias vpb vgp}

core::draw bias_mirror
file mkdir build/layout
gds write build/layout/bias_mirror.gds
quit -noprompt
