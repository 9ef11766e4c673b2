# own rows for the before-and-after table tests, after the layout of signoff/acamp.toml
include = "tests/cases/before_after_limits.toml"
name = "acamp"

[[bench]]
name = "psrr"
deck = "xschem/tb/ccii/psrr.spice"

[[spec]]
name = "psrr_50"
about = "rejection from VDD to X at 50 Hz"
cell = "ccii"
figure = "psrr.psrr_50"
min = 60
unit = "dB"
stretch = true

[[spec]]
name = "mirror_n_ratio"
about = "I(DB)/I(DA), nmos 1:1 mirror at 15 uA, DB held at DA"
cell = "mr_n_1to1"
figure = "mirror_ratio_n.ratio"
min = 0.995
max = 1.005
unit = "A/A"
stretch = true

[[spec]]
name = "psrr_1k"
about = "rejection from VDD to X at 1 kHz"
cell = "ccii"
figure = "psrr.psrr_1k"
unit = "dB"
stretch = true
