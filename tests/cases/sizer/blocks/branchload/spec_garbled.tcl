# branch test entries with a garbled condition list
entry load_slew figure slew_vus min 1.0 margin 0.05 when {cload}
entry load_supply figure idd_ua max 30 margin 1
