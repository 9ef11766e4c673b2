# a corner with a line that is no key and value
kind = "analog"

[[corner]]
name = "tt_27"
process = "tt"
vdd = 3.3
temp 27
res = "typ"
