# a configuration that gives a corner of its limits file again
include = "tests/cases/noise_budget_limits.toml"
name = "acamp"

[[corner]]
name = "ss_m40"
process = "ss"
vdd = 3.3
temp = -40
res = "wcs"
