* dsm_ota placeholder sizes for layout and bench work
.subckt dsm_ota vdd vss ibias inp inn out chop
XMTAIL tail vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=2 W=2 nf=1 m=22
XM1 fl inp tail vdd sky130_fd_pr__pfet_g5v0d10v5 L=1 W=10 nf=1 m=7
XM2 fr inn tail vdd sky130_fd_pr__pfet_g5v0d10v5 L=1 W=10 nf=1 m=7
XMS1 fl ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 L=2 W=2 nf=1 m=15
XMS2 fr ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 L=2 W=2 nf=1 m=15
XMC1 xl vbnc fl vss sky130_fd_pr__nfet_g5v0d10v5 L=1 W=2 nf=1 m=2
XMC2 out vbnc fr vss sky130_fd_pr__nfet_g5v0d10v5 L=1 W=2 nf=1 m=2
XMP1 pl xl vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=2 W=2 nf=1 m=2
XMP2 pr xl vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=2 W=2 nf=1 m=2
XMPC1 xl vbpc pl vdd sky130_fd_pr__pfet_g5v0d10v5 L=1 W=2 nf=1 m=2
XMPC2 out vbpc pr vdd sky130_fd_pr__pfet_g5v0d10v5 L=1 W=2 nf=1 m=2
XMB1 ibias ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 L=2 W=2 nf=1 m=2
XMB2 vbp ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 L=2 W=2 nf=1 m=1
XMB6 vbpc ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 L=2 W=2 nf=1 m=1
XMB3 vbp vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=2 W=2 nf=1 m=1
XMB4 vbnc vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=2 W=2 nf=1 m=1
XMB5 vbnc vbnc vss vss sky130_fd_pr__nfet_g5v0d10v5 L=8 W=1 nf=1 m=1
XMB7 vbpc vbpc vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=8 W=1 nf=1 m=1
.ends
