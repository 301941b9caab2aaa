* loop whose gain of 0.5 never reaches 1
.param stand_gain=0.5 stand_p1=100 stand_p2=200k stand_rout=1 stand_cnode=0 stand_sign=1 stand_shift=0
.include loop.spice
