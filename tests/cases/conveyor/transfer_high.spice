* stand-in with a gain error of +0.3% and an offset of +2 nA
.param stand_rin=700 stand_gain_positive=3m stand_gain_negative=3m stand_offset=2n stand_quiescent=6u
.include standin.spice
