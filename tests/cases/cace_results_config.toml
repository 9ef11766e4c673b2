# configuration of the CACE collector tests; its own row is past at every corner and is not judged
include = "tests/cases/cace_results_limits.toml"
name = "acamp"

[[spec]]
name = "vx_vy_gain_dc"
about = "Vx/Vy gain from a DC sweep of Y"
cell = "ccii"
figure = "vxvy.gain_dc"
min = 0.999
unit = "V/V"
stretch = true
