# limits of the wiring test block
kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[spec]]
name = "sink_current"
figure = "mirror_op.current_ua"
cell = "wirepair"
max = 10.0
unit = "uA"
