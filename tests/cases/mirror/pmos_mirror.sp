* PMOS mirror with unequal finger widths
.include header.sp
vdd vdd 0 3.3
iref ref 0 0.5u
vout out 0 2.5
xdiode ref ref vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=1 W=2 nf=1 m=1
xout out ref vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=1 W=10 nf=1 m=2
.control
op
let iout = i(vout)
print iout
let vsg = 3.3 - v(ref)
print vsg
.endc
.end
