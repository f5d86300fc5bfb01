# limits.toml  --  rows for the results table tests
kind = "models"

[[spec]]
name   = "gain"
figure = "trim.gain_error_pct"
min    = -4
max    = 4
unit   = "%"
about  = "Gain error (T)"

[[spec]]
name   = "noise"
figure = "noise.noise_uvrms"
max    = 250
unit   = "uV"
about  = "Output noise (T)"
