kind = "analog"
kit = "sky130"

[[spec]]
name = "sndr"
min = 55
