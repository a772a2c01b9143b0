# ---------------------------------------------------------------------------
# bantam.limits.toml   small limits file for the datasheet tests
# ---------------------------------------------------------------------------

kind = "models"
kit  = "sky130"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.8
temp    = 27

[[corner]]
name    = "ss_cold"
process = "ss"
vdd     = 1.62
temp    = -40
res     = "high"
cap     = "high"

[[corner]]
name    = "ff_hot"
process = "ff"
vdd     = 1.98
temp    = 125
res     = "low"
cap     = "low"

[[spec]]
name   = "gain"
figure = "chain.gain"
min    = 19.8
max    = 20.2
unit   = "V/V"
about  = "Closed-loop gain"

[[spec]]
name    = "offset"
figure  = "offset.vos_uv"
max     = 100
unit    = "uV"
samples = 2
corners = ["tt", "ss_cold", "ff_hot"]
about   = "Input offset over mismatch"

[[spec]]
name   = "psrr"
figure = "psrr.psrr_db"
min    = 70
unit   = "dB"
about  = "Supply rejection"

[[spec]]
name   = "noise"
figure = "noise.vn_nv"
max    = 120
unit   = "nV/rtHz"
about  = "Input noise density"

[[spec]]
name   = "dr"
figure = "model_dr.dr_db"
min    = 68
unit   = "dB"
about  = "Dynamic range"

[[spec]]
name    = "offset_stretch"
figure  = "offset.vos_uv"
max     = 30
unit    = "uV"
samples = 2
corners = ["tt", "ss_cold", "ff_hot"]
stretch = true
about   = "Input offset, stretch goal"
