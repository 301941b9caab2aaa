# limits of the spread test blocks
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
cell = "spreadmirror"
max = 5.0
unit = "uA"

[[spec]]
name = "sink_sigma"
figure = "mirror_op.sigma_na"
cell = "spreadmirror"
max = 500
unit = "nA"

[[spec]]
name = "difference_current"
figure = "mirror_op.current_ua"
cell = "spreaddiff"
max = 5.0
unit = "uA"
