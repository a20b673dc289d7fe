kit = "sky130"

[[spec]]
name = "gain"
min = 14
min = 15
