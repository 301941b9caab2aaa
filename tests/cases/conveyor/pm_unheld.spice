* loop of 6 dB whose follower offset of 60 mV leaves iin 20 mV from vcm
.param stand_gain=2 stand_p1=100 stand_p2=200k stand_rout=1 stand_cnode=0 stand_sign=1 stand_shift=0.06
.include loop.spice
