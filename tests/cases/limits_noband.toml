kit = "sky130"

[[spec]]
name = "gain"
min = 14
about = "voltage gain into 200 fF, least value over the band"
