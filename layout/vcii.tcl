# =============================================================================
# vcii.tcl  --  layout of the bulk-driven VCII
# =============================================================================

source [file join [file dirname [info script]] units.tcl]

# -----------------------------------------------------------------------------
# Devices
# -----------------------------------------------------------------------------
# w is the device's total width, split evenly over its units.
#                name  type  w     l     units  d    g    s    b

# Y-X current buffer
core::device     MT1   pmos  4     4     1      t1   vpb  vdd  vdd
core::device     M1    pmos  48    4     4      n1   vgp  t1   ys
core::device     M2    pmos  48    4     4      o1   vgp  t1   vcm
core::device     M9    nmos  0.5   20    2      n1   n1   vss  vss
core::device     M10   nmos  0.5   20    2      o1   n1   vss  vss
core::device     M8    nmos  4     2     2      y    o1   d3   vss
core::device     M16   nmos  2     4     2      x    o1   d4   vss
core::device     M3    nmos  10    40    2      d3   d3   vss  vss
core::device     M4    nmos  10    40    2      d4   d3   vss  vss
core::device     M11   pmos  5     8     2      y    vpb  vdd  vdd
core::device     M12   pmos  5     8     2      x    vpb  vdd  vdd

# X-Z voltage follower
core::device     MT2   pmos  1     4     1      t2   vpb  vdd  vdd
core::device     M5    pmos  3     8     2      n2   vss  t2   zs
core::device     M6    pmos  3     8     2      o2   vss  t2   x
core::device     M13   nmos  1     4     2      n2   n2   vss  vss
core::device     M14   nmos  1     4     2      o2   n2   vss  vss
core::device     M7    nmos  16    6     2      z    o2   vss  vss
core::device     M15   pmos  8     4     2      z    vpb  vdd  vdd

# Z boost
core::device     MF    nmos  10    4     2      vdd  vg   z    vss
core::device     MR    nmos  0.5   4     1      vg   vg   z    vss
core::device     MIR   pmos  0.5   40    1      vg   vpb  vdd  vdd

# MIM on vg, drawn over the rows
#                name  w     l     top  bottom
core::capacitor  CG    36    36    vg   vss

# row-end dummies of the bulk-driven pairs, shorted to vdd
core::device     DYX   pmos  24    4     2      vdd  vdd  vdd  vdd
core::device     DXZ   pmos  3     8     2      vdd  vdd  vdd  vdd

# -----------------------------------------------------------------------------
# Placement, bottom row first
# -----------------------------------------------------------------------------
core::row  M3  M4
core::row  M4  M3
core::row  M9  M10 M10 M9
core::row  M13 M14 M14 M13 M8 M16 M16 M8 M7 M7 MF MR MF
core::row  DYX M1  M2  M2  M1  M1  M2  M2  M1  DYX
core::row  DXZ M5  M6  M6  M5  DXZ
core::row  M11 M12 M12 M11 M15 M15 MT1 MT2
core::row  MIR

core::ports {vdd vss y ys x z zs vcm vpb vgp}

core::draw vcii
file mkdir build/layout
gds write build/layout/vcii.gds
quit -noprompt
