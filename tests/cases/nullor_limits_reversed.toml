# the two corners of the nullor cross-check tests in the other order, for the tie tests

[[corner]]
name = "ss_125"
process = "ss"
vdd = 3.3
temp = 125
res = "wcs"

[[corner]]
name = "tt_27"
process = "tt"
vdd = 3.3
temp = 27
res = "typ"
