# a [[spec]] table whose bound is a string

[[spec]]
name = "supply_current"
about = "supply current"
cell = "ccii"
figure = "supply.idd"
max = "150e-6"
unit = "A"
