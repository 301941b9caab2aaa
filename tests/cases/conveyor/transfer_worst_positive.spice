* stand-in whose gain error is +0.45% for positive and -0.2% for negative currents
.param stand_rin=700 stand_gain_positive=4.5m stand_gain_negative=-2m stand_offset=2n stand_quiescent=6u
.include standin.spice
