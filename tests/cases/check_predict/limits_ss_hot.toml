# one corner, to keep the whole-run test of check-predict short
kind = "analog"
kit = "sky130"

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 3.3
temp = 125
