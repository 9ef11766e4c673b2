# a [[spec]] table with a misspelt key

[[spec]]
name = "supply_current"
about = "supply current"
cell = "ccii"
figure = "supply.idd"
mx = 150e-6
unit = "A"
