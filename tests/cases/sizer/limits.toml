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
max = 5.0
unit = "uA"

[[spec]]
name = "sink_current"
figure = "mirror_op.current_ua"
cell = "unreachable"
max = 5.0
unit = "uA"

[[spec]]
name = "sink_current"
figure = "mirror_op.current_ua"
cell = "badformula"
max = 5.0
unit = "uA"

[[spec]]
name = "sink_current"
figure = "mirror_op.current_ua"
cell = "tightmirror"
max = 3.0
unit = "uA"

[[spec]]
name = "load_slew"
figure = "load_tran.slew_vus"
cell = "branchload"
min = 1.0
unit = "V/us"

[[spec]]
name = "load_supply"
figure = "load_op.idd_ua"
cell = "branchload"
max = 30
unit = "uA"
