# branch test entries, 4 pF
entry load_slew figure slew_vus min 1.0 margin 0.05 when {cload 4e-12}
entry load_supply figure idd_ua max 30 margin 1
