# a row that results_limits.toml also holds

[[spec]]
name = "supply_current"
about = "supply current"
cell = "ccii"
figure = "supply.idd"
max = 150e-6
unit = "A"
