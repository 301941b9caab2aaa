# limits of the sizer's test blocks
kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 3.3
temp = -40

[[spec]]
name = "sink_current"
figure = "mirror_op.current_ua"
cell = "mirrortest"
max = 3.0
unit = "uA"

[[spec]]
name = "sink_current"
figure = "mirror_op.current_ua"
cell = "unreachable"
max = 3.0
unit = "uA"

[[spec]]
name = "sink_current"
figure = "mirror_op.current_ua"
cell = "badformula"
max = 3.0
unit = "uA"
