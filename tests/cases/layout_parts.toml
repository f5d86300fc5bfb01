# =============================================================================
# layout_parts.toml  --  DRC and LVS of the rhigh and MOS capacitor parts
# =============================================================================

kind = "analog"
kit  = "ihp-sg13g2"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.2
temp    = 27

[[corner]]
name    = "slow"
process = "ss"
vdd     = 1.08
temp    = -20

[[corner]]
name    = "fast"
process = "ff"
vdd     = 1.32
temp    = 85

[library]
cells     = ["layout_parts"]
schematic = "tests/cases/layout_parts.spice"
layout    = "build/layout/layout_parts.gds"
