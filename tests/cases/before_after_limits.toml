# a few rows of the specification, for the before-and-after table tests; a stretch row stands
# before the last binding one
kind = "analog"

[[corner]]
name = "tt_27"
process = "tt"
vdd = 3.3
temp = 27
res = "typ"

[[spec]]
name = "vx_vy_gain"
about = "Vx/Vy gain at 1 kHz"
cell = "ccii"
figure = "vxvy.gain_1k"
min = 0.98
unit = "V/V"

[[spec]]
name = "iz_ix_gain"
about = "Iz/Ix gain at 1 kHz"
cell = "ccii"
figure = "izix.gain_1k"
min = 0.99
max = 1.01
unit = "A/A"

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
name = "bw_voltage"
about = "-3 dB bandwidth of Vx/Vy"
cell = "ccii"
figure = "vxvy.bw"
min = 5e6
unit = "Hz"
stretch = true

[[spec]]
name = "supply_current"
about = "supply current"
cell = "ccii"
figure = "supply.idd"
max = 150e-6
unit = "A"

[[spec]]
name = "area"
about = "CCII+ area"
figure = "ccii.area_um2"
max = 40000
unit = "um2"
stretch = true

[[spec]]
name = "noise_band"
about = "input-referred noise, 0.5 Hz to 150 Hz, rms"
cell = "ccii"
figure = "noise.vn_band"
unit = "V"
stretch = true

# another cell
[[spec]]
name = "inamp_gain"
about = "differential gain"
cell = "inamp"
figure = "inamp_gain.gain"
min = 98
max = 102
unit = "V/V"
stretch = true
