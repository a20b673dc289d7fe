[[corner]]
name = "tt_wide"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
process = "ss"
vdd = 1.8
temp = 100

[[bench]]
name = "noise"
deck = "benches/noise.sp"
