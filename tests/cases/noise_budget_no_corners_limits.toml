# a limits file without corners
kind = "analog"
kit = "ihp-sg13g2"

[[spec]]
name = "noise_band_ecg"
cell = "ccii"
figure = "noise_half.vn_half"
max = 3.2e-6
unit = "V"
