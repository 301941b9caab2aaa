* wirepair, written by hand, with Cw4 on a node of no net
.subckt wirepair vdd vss ibias out
X0 ibias__a_10_20t0 ibias__a_10_20t1 vss__label1xt0 vss__label1xt1 sky130_fd_pr__nfet_g5v0d10v5 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=2
X1 out__label3xt0 ibias__a_10_20t2 mn2_n1__a_30_20t0 vss__label1xt2 sky130_fd_pr__nfet_g5v0d10v5 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=2
X2 mn2_n1 ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=2
X3 AUX__a_50_20t0 IBIAS vss vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=2
Cw0 out__label3xt0 vss__label1xt0 4e-15
Cw1 out__label3xn1 vdd 1e-15
Cw2 out__label3xt0 ibias__a_10_20t0 5e-16
Cw3 out__label3xt0 out__label3xn1 9e-15
Cw4 out bogus__a_50_20n0 2.5e-16
Cw5 mn2_n1__a_30_20t0 out 2e-15
Cw6 mn2_n1 vss 3e-15
Cw7 vdd vss__label1xn4 6e-15
Cw8 ibias__a_10_20t1 vss 7.5e-16
Cw9 aux vss 1e-14
Rw0 out out__label3xt0 12.5
Rw1 out__label3xt0 out__label3xn1 3.25
.ends wirepair
