# ----------------------------------------------------------------------------
# datasheet_limits.toml    rows of the datasheet_run case's specification
# ----------------------------------------------------------------------------

kind = "models"
kit  = "sky130"

[[spec]]
name   = "gain_fast"
figure = "gain_fast.gain"
min    = 3.98
max    = 4.02
about  = "closed-loop DC gain, fast range"

[[spec]]
name   = "pm_fast"
figure = "loop_fast.pm_deg"
min    = 55
about  = "loop phase margin, fast range"

[[spec]]
name   = "model_fast"
figure = "model.error_fast_pct"
max    = 15
about  = "model settling error, fast range"
