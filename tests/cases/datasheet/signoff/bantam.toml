# ---------------------------------------------------------------------------
# bantam.toml   small configuration for the datasheet tests
# ---------------------------------------------------------------------------

include = "signoff/bantam.limits.toml"

[[spec]]
name    = "hold_drift_cm"
figure  = "hold.hold_cm_mv"
max     = 170
unit    = "mV"
samples = 2
corners = ["ff_hot"]
at      = {vdd = 1.62}
reason  = "leakage is highest at 125 C"
about   = "Common-mode drift of the hold nodes"

[[spec]]
name    = "offset_drift"
figure  = "offset.drift_uv_per_ms"
max     = 1
unit    = "uV/ms"
samples = 2
corners = ["tt", "ss_cold", "ff_hot"]
about   = "Input offset drift"
