# branch test entries without the load that the figure reads
entry load_slew figure slew_vus min 1.0 margin 0.05
entry load_supply figure idd_ua max 30 margin 1
