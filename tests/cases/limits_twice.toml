# Limits that give a corner's supply twice
kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
vdd = 1.62
temp = 27
