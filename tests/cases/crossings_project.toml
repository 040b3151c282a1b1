# project configuration with every kind of key that the blocks file meets
include = "signoff/catchpulse.limits.toml"

[vars]
variant = "base"

[spice]
init    = ["set num_threads=1"]
options = "reltol=1e-4"

[[cell]]
name      = "core"
schematic = ["circuits/csa.sp", "circuits/core.sp"]
layout    = "build/gds/core.gds"
parasitics = "c"

[[bench]]
name = "pulse"
deck = "benches/pulse.sp"
post = "python3 -m catchpulse.post pulse"

[[bench]]
name     = "threshold"
command  = "python3 -m catchpulse.threshold"
cell     = ["core", "discriminator"]
may_fail = ["trip \"first\""]
minutes  = 40

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.8
temp    = 27

[[spec]]
name   = "charge_gain"
figure = "pulse.gain_uv_per_e"
min    = 35

[[fault]]
patch = "tests/faults/pair_gates_swapped.patch"
fails = "spec:hit_typical"
