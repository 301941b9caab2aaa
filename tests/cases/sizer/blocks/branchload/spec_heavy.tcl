# branch test entries, 8 pF
entry load_slew figure slew_vus min 1.0 margin 0.05 when {cload 8e-12}
entry load_supply figure idd_ua max 30 margin 1
