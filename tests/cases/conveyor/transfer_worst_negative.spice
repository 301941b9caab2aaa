* stand-in whose gain error is +0.1% for positive and -0.4% for negative currents
.param stand_rin=700 stand_gain_positive=1m stand_gain_negative=-4m stand_offset=2n stand_quiescent=6u
.include standin.spice
