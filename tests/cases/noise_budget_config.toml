# configuration for the noise budget tests, after the layout of signoff/acamp.toml
include = "tests/cases/noise_budget_limits.toml"
name = "acamp"

# a corner of the configuration, read after those of the limits file
[[corner]]
name = "tt_85"
process = "tt"
vdd = 3.3
temp = 85
res = "typ"

[[cell]]
name = "ccii"
schematic = "xschem/ccii.spice"
