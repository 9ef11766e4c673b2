# three corners for the noise budget tests, each at its own supply
kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "tt_27"
process = "tt"
vdd = 3.3
temp = 27
res = "typ"

[[corner]]
name = "ss_m40"
process = "ss"
vdd = 3.0
temp = -40
res = "wcs"

[[corner]]
name = "ff_125"
process = "ff"
vdd = 3.6
temp = 125
res = "bcs"

[[spec]]
name = "noise_band_ecg"
cell = "ccii"
figure = "noise_half.vn_half"
max = 3.2e-6
unit = "V"
