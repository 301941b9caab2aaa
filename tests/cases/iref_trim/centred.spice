* stand-in 0.9 % out at code 8 and 27 C, with opposite slopes of 50 ppm/K
.param stand_plus=1 stand_minus=0.991 stand_step=0.004 stand_plus_slope=50e-6 stand_minus_slope=-50e-6
.param stand_gate_slope=0 stand_gate_level=0 stand_supply_slope=0 stand_fail_sup=0 stand_fail_trim0=0
.include standin.spice
