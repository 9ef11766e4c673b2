# two corners of the specification, for the nullor cross-check tests

[[corner]]
name = "tt_27"
process = "tt"
vdd = 3.3
temp = 27
res = "typ"

[[corner]]
name = "ss_125"
process = "ss"
vdd = 3.3
temp = 125
res = "wcs"
