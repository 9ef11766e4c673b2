# a corner without a name
kind = "analog"

[[corner]]
name = "tt_27"
process = "tt"
vdd = 3.3
temp = 27
res = "typ"

[[corner]]
process = "ss"
vdd = 3.3
temp = -40
res = "wcs"
