# three corners for the tests of the Rx slope comparison
kind = "analog"

[[corner]]
name = "tt_27"
process = "tt"

[[corner]]
name = "ss_m40"
process = "ss"

[[corner]]
name = "ff_125"
process = "ff"

[[spec]]
name = "rx"
figure = "rx.rx_1k"
