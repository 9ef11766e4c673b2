# own rows without the specification
name = "acamp"

[[spec]]
name = "psrr_1k"
about = "rejection from VDD to X at 1 kHz"
cell = "ccii"
figure = "psrr.psrr_1k"
unit = "dB"
stretch = true
