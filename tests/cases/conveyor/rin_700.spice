* stand-in held at vcm through 700 ohm
.param stand_rin=700 stand_gain_positive=0 stand_gain_negative=0 stand_offset=0 stand_quiescent=6u
.include standin.spice
