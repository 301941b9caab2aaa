* loop driving iin through 10 kohm, where the electrode's lag lowers the margin
.param stand_gain=1000 stand_p1=30 stand_p2=100k stand_rout=10k stand_cnode=0 stand_sign=1 stand_shift=0
.include loop.spice
