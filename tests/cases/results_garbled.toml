# a [[spec]] table with a line that does not parse

[[spec]]
name = "supply_current"
about = "supply current"
cell = "ccii"
figure = "supply.idd"
max 150e-6
unit = "A"
