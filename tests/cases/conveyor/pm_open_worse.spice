* loop driving 10.6 pF on iin through 10 kohm, whose pole the electrode's R_S raises
.param stand_gain=1000 stand_p1=1k stand_p2=10meg stand_rout=10k stand_cnode=10.6p stand_sign=1 stand_shift=0
.include loop.spice
