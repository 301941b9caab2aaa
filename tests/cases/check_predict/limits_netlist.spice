* devices for the limit cases of check-predict
.subckt limits vdd vss a b
XMG119 a b vss vss sky130_fd_pr__nfet_g5v0d10v5 L=1 W=2 nf=1 m=1
XMG081 a b vss vss sky130_fd_pr__nfet_g5v0d10v5 L=1 W=2 nf=1 m=1
XMG121 a b vss vss sky130_fd_pr__nfet_g5v0d10v5 L=1 W=2 nf=1 m=1
XMG079 a b vss vss sky130_fd_pr__nfet_g5v0d10v5 L=1 W=2 nf=1 m=1
XMH101 a b vss vss sky130_fd_pr__nfet_g5v0d10v5 L=1 W=2 nf=1 m=1
XMH099 a b vss vss sky130_fd_pr__nfet_g5v0d10v5 L=1 W=2 nf=1 m=1
XMP101 b a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=1 W=2 nf=1 m=3
XMP099 b a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=1 W=2 nf=1 m=3
.ends limits
