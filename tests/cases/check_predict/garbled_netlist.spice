* a bipolar device that the check cannot probe
.subckt limits vdd vss a b
XMG119 a b vss vss sky130_fd_pr__nfet_g5v0d10v5 L=1 W=2 nf=1 m=1
Q1 a b vss npn
.ends limits
