[[spec]]
name = "vco_f0"
figure = "vco_trim.f0_mhz"
min = 185
max = 215
unit = "MHz"
