* stand-in whose I_REF+ moves by 0.01 % for each mV of a kit device's gate voltage
.param stand_plus=1 stand_minus=1 stand_step=0.004 stand_plus_slope=0 stand_minus_slope=0
.param stand_gate_slope=0.1 stand_gate_level=0.865 stand_supply_slope=0 stand_fail_sup=0 stand_fail_trim0=0
.include standin.spice
