kit = "sky130"

[[spec]]
name = "gain"
about = "voltage gain over 0.3 to 1.0 GHz
