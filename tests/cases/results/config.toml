# config.toml  --  configuration for the results table tests
include = "tests/cases/results/limits.toml"

[[cell]]
name   = "vcii"
layout = "build/layout/vcii.gds"

[[spec]]
name   = "margin"
figure = "loop.pm_deg"
min    = 50
unit   = "deg"
about  = "Phase margin (T)"

[[spec]]
name    = "shift"
figure  = "pole.shift_pct"
max     = 1
unit    = "%"
stretch = true
about   = "Pole shift, stretch (T)"

[[spec]]
name   = "model"
figure = "model.error_pct"
max    = 5
about  = "Model pole error (M)"
