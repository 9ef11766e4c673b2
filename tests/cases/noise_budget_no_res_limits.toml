# the second corner has no resistor corner
kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "tt_27"
process = "tt"
vdd = 3.3
temp = 27
res = "typ"

[[corner]]
name = "ss_m40"
process = "ss"
vdd = 3.3
temp = -40
