# crossings configuration with two crossings and four rows
include = "build/crossings/blocks.toml"
kind = "models"
kit  = "sky130"

[[corner]]
name    = "ss_cold_1v7_low"
process = "ss"
vdd     = 1.7
temp    = -20
res     = "low"
cap     = "low"

[[corner]]
name    = "tt_hot_1v9"
process = "tt"
vdd     = 1.9
temp    = 70

[[spec]]
name   = "charge_gain"
about  = "Charge gain at the amplifier output, 200 to 2000 e- fit"
figure = "pulse.gain_uv_per_e"
min    = 35
max    = 75
unit   = "uV/e-"
at     = { ileak = [0, 1e-8] }

[[spec]]
name    = "peaking_time"
about   = "Peaking time at 1000 e-"
figure  = "pulse.peaking_ns"
max     = 400
unit    = "ns"
at      = { ileak = [0, 1e-8] }
corners = ["ss_cold_1v7_low"]
reason  = "slow corners only"

[[spec]]
name    = "power"
about   = "Channel power with bias references, 10 nA leakage"
figure  = "power.power_uw"
max     = 10
unit    = "uW"
stretch = true

[[spec]]
name    = "threshold_trimmed"
about   = "Pulse threshold at the trim code nearest 1000 e-, nominal devices"
figure  = "threshold.trimmed_e"
unit    = "e-"
stretch = true
