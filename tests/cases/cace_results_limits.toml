# two corners and the conveyor's rows on the benches of the cut-down CACE datasheet, for the
# tests of the CACE collector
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
samples = 3
statistic = "sigma"
corners = ["tt_27"]
reason = "mismatch is specified at the typical corner only"
max = 0.002
unit = "V"

[[spec]]
name = "supply_current"
about = "supply current"
cell = "ccii"
figure = "supply.idd"
max = 150e-6
unit = "A"

[[spec]]
name = "offset_typical"
about = "systematic |Vx-Vy| at the typical corner"
cell = "ccii"
figure = "vxvy.offset_abs"
corners = ["tt_27"]
reason = "binding at the typical corner, a stretch row at the other corners"
max = 0.002
unit = "V"

[[spec]]
name = "offset_corners"
about = "systematic |Vx-Vy| at every corner"
cell = "ccii"
figure = "vxvy.offset_abs"
max = 0.002
unit = "V"
stretch = true

[[spec]]
name = "bw_voltage"
about = "-3 dB bandwidth of Vx/Vy"
cell = "ccii"
figure = "vxvy.bw"
min = 5e6
unit = "Hz"
stretch = true
