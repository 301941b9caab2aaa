* dsm_ota as sized before the mismatch term, for the R13 case
* The netlist that sizer/write.tcl wrote then, with mult added beside m so that a
* mismatch run draws by the whole device, as the netlist writer now does.
.subckt dsm_ota vdd vss ibias inp inn out chop
XM1 d1 g1 tail vdd sky130_fd_pr__pfet_g5v0d10v5 L=1 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=2 m=2
XM2 d2 g2 tail vdd sky130_fd_pr__pfet_g5v0d10v5 L=1 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 mult=2 m=2
XMTAIL tail vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=22 m=22
XMB3 vbp vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1 m=1
XMB4 vbnc vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1 m=1
XMS1 fl ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 L=1.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=15 m=15
XMS2 fr ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 L=1.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=15 m=15
XMB1 ibias ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 L=1.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=2 m=2
XMB2 vbp ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 L=1.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
XMB6 vbpc ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 L=1.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
XMC1 xl vbnc fl vss sky130_fd_pr__nfet_g5v0d10v5 L=0.75 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1
XMC2 out vbnc fr vss sky130_fd_pr__nfet_g5v0d10v5 L=0.75 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1
XMP1 pl xl vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=3 m=3
XMP2 pr xl vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=3 m=3
XMPC1 xl vbpc pl vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.75 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=2 m=2
XMPC2 out vbpc pr vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.75 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=2 m=2
XMSI1 g1 chopb inp vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
XMSI2 g2 chopb inn vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
XMSI3 g2 chop inp vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
XMSI4 g1 chop inn vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
XMSF1 d1 chopb fl vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
XMSF2 d2 chopb fr vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
XMSF3 d1 chop fr vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
XMSF4 d2 chop fl vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
XMIN chopb chop vss vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
XMIP chopb chop vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
XMB5_1 vbnc vbnc MB5_n1 vss sky130_fd_pr__nfet_g5v0d10v5 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=3 m=3
XMB5_2 MB5_n1 vbnc MB5_n2 vss sky130_fd_pr__nfet_g5v0d10v5 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=3 m=3
XMB5_3 MB5_n2 vbnc MB5_n3 vss sky130_fd_pr__nfet_g5v0d10v5 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=3 m=3
XMB5_4 MB5_n3 vbnc MB5_n4 vss sky130_fd_pr__nfet_g5v0d10v5 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=3 m=3
XMB5_5 MB5_n4 vbnc MB5_n5 vss sky130_fd_pr__nfet_g5v0d10v5 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=3 m=3
XMB5_6 MB5_n5 vbnc MB5_n6 vss sky130_fd_pr__nfet_g5v0d10v5 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=3 m=3
XMB5_7 MB5_n6 vbnc MB5_n7 vss sky130_fd_pr__nfet_g5v0d10v5 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=3 m=3
XMB5_8 MB5_n7 vbnc vss vss sky130_fd_pr__nfet_g5v0d10v5 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=3 m=3
XMB7_1 vbpc vbpc MB7_n1 vdd sky130_fd_pr__pfet_g5v0d10v5 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=7 m=7
XMB7_2 MB7_n1 vbpc MB7_n2 vdd sky130_fd_pr__pfet_g5v0d10v5 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=7 m=7
XMB7_3 MB7_n2 vbpc MB7_n3 vdd sky130_fd_pr__pfet_g5v0d10v5 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=7 m=7
XMB7_4 MB7_n3 vbpc MB7_n4 vdd sky130_fd_pr__pfet_g5v0d10v5 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=7 m=7
XMB7_5 MB7_n4 vbpc MB7_n5 vdd sky130_fd_pr__pfet_g5v0d10v5 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=7 m=7
XMB7_6 MB7_n5 vbpc MB7_n6 vdd sky130_fd_pr__pfet_g5v0d10v5 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=7 m=7
XMB7_7 MB7_n6 vbpc MB7_n7 vdd sky130_fd_pr__pfet_g5v0d10v5 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=7 m=7
XMB7_8 MB7_n7 vbpc vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=20 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=7 m=7
.ends dsm_ota
