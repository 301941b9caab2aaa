# limits of the branch test block with a stretch supply limit that no grid value meets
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
name = "load_slew"
figure = "load_tran.slew_vus"
cell = "branchload"
min = 1.0
unit = "V/us"

[[spec]]
name = "load_supply"
figure = "load_op.idd_ua"
cell = "branchload"
stretch = true
max = 4
unit = "uA"
