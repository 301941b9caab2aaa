# limits of the floor test blocks
kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[spec]]
name = "chain_supply"
figure = "chain_op.idd_ua"
cell = "chain"
max = 40
unit = "uA"
