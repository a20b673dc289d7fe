# hand-written configuration for the wiring study's tests, two corners of the divider

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.8
temp = 100

[[bench]]
name = "noise"
deck = "wiring_study_noise.sp"

[[bench]]
name = "ac"
deck = "wiring_study_ac.sp"
