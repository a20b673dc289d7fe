# top
kind = "analog"   # trailing comment
slope = -1.5e-3
temp = -40
stretch = true

[[spec]]
name = "say \"hi\" \\ # inside"
max = 5.0 # trailing
