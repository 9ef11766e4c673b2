# CACE datasheet writer tests: two processes at two temperatures
kind = "analog"

[[corner]]
name = "tt_27"
process = "tt"
vdd = 3.3
temp = 27
res = "typ"

[[corner]]
name = "tt_m40"
process = "tt"
vdd = 3.3
temp = -40
res = "typ"

[[corner]]
name = "ss_27"
process = "ss"
vdd = 3.3
temp = 27
res = "wcs"

[[corner]]
name = "ss_m40"
process = "ss"
vdd = 3.3
temp = -40
res = "wcs"

[[spec]]
name = "vx_vy_gain"
about = "Vx/Vy gain at 1 kHz"
cell = "ccii"
figure = "vxvy.gain_1k"
min = 0.98
unit = "V/V"

[[spec]]
name = "offset_sigma"
about = "sigma(Vx-Vy), Monte Carlo at typical"
cell = "ccii"
figure = "vxvy.offset"
samples = 30
statistic = "sigma"
corners = ["tt_27"]
reason = "mismatch is specified at the typical corner only"
max = 0.002
unit = "V"

[[spec]]
name = "iz_ix_sigma"
about = "sigma(Iz/Ix), Monte Carlo at typical, relative to the mean"
cell = "ccii"
figure = "izix.gain_1k"
samples = 30
statistic = "sigma/mean"
corners = ["tt_27"]
reason = "mismatch is specified at the typical corner only"
max = 0.005
unit = "1"
