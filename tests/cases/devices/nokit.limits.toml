kind = "analog"
kit = "sky130"

[[corner]]
name = "slow"
process = "nokit"
vdd = 3.3
temp = 125
