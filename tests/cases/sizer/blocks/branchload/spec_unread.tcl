# branch test entries naming a condition that the figure never reads
entry load_slew figure slew_vus min 1.0 margin 0.05 when {cload 4e-12 vcm 1.1}
entry load_supply figure idd_ua max 30 margin 1
