# ---------------------------------------------------------------------------
# core.toml   small drawn-core configuration for the datasheet tests
# ---------------------------------------------------------------------------

kind = "analog"
kit  = "sky130"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.8
temp    = 27

[[corner]]
name    = "ff_hot"
process = "ff"
vdd     = 1.98
temp    = 125

[[spec]]
name   = "core_pm_ph1"
figure = "core_stability.pm_ph1_deg"
min    = 50
unit   = "deg"
about  = "Phase margin of the core's PH1 loop"
