* stand-in held at vcm through 1.2 kohm, past the 1 kohm limit
.param stand_rin=1.2k stand_gain_positive=0 stand_gain_negative=0 stand_offset=0 stand_quiescent=6u
.include standin.spice
