* stand-in with a gain error of -0.6%, past the 0.5% limit, and an offset of -3 nA
.param stand_rin=700 stand_gain_positive=-6m stand_gain_negative=-6m stand_offset=-3n stand_quiescent=6u
.include standin.spice
