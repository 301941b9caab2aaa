* stand-in 0.49 steps of 0.4 % out, I_REF- short
.param stand_plus=1 stand_minus=0.99804 stand_step=0.004 stand_plus_slope=0 stand_minus_slope=0
.param stand_gate_slope=0 stand_gate_level=0 stand_supply_slope=0 stand_fail_sup=0 stand_fail_trim0=0
.include standin.spice
