* stiff loop with 60 dB at DC and poles at 100 Hz and 145 kHz, a margin of 59.4 deg
.param stand_gain=1000 stand_p1=100 stand_p2=145k stand_rout=1 stand_cnode=0 stand_sign=1 stand_shift=0
.include loop.spice
