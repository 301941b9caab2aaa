* dsm_comparator loads with a garbled width on ML2P
.subckt dsm_comparator vdd vss ibias out x vmid vcm clk cmp
XML1M o1m o1m vss vss sky130_fd_pr__nfet_g5v0d10v5 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
XML1P o1p o1p vss vss sky130_fd_pr__nfet_g5v0d10v5 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
XML2M o2m o2m vss vss sky130_fd_pr__nfet_g5v0d10v5 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
XML2P o2p o2p vss vss sky130_fd_pr__nfet_g5v0d10v5 L=2 W=1u5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
XML3M o3m o3m vss vss sky130_fd_pr__nfet_g5v0d10v5 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
XML3P o3p o3p vss vss sky130_fd_pr__nfet_g5v0d10v5 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
.ends dsm_comparator
