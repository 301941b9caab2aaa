# limits of the trim study's test blocks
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

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 3.3
temp = 125

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 3.3
temp = -40

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 3.3
temp = 125

[[spec]]
name = "iref_balance"
figure = "iref_trim.balance_pct"
cell = "stackpair"
max = 1.0
unit = "%"

[[spec]]
name = "iref_mismatch"
figure = "iref_trim.untrimmed_pct"
cell = "stackpair"
stretch = true
max = 1.0
unit = "%"

[[spec]]
name = "iref_balance"
figure = "iref_trim.balance_pct"
cell = "weakpair"
max = 1.0
unit = "%"

[[spec]]
name = "iref_mismatch"
figure = "iref_trim.untrimmed_pct"
cell = "weakpair"
stretch = true
max = 1.0
unit = "%"
