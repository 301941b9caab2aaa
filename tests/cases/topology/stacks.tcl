# four-device test block of two matched groups and a bias diode

block stacktest
ports vdd vss ibias out1 out2 out3
supply vdd
ground vss
reference ibias 1e-6
pin vdd 3.3
pin vss 0

device MN1 nfet d ibias g ibias s vss b vss role mirror current 1 vds 0.8 vsb 0
device MN2 nfet d out1 g ibias s vss b vss role mirror current 1 vds 1.2 vsb 0
device MN3 nfet d out2 g ibias s vss b vss role mirror current 2 vds 1.2 vsb 0
device MN4 nfet d out3 g ibias s vss b vss role mirror current 2 vds 1.2 vsb 0
device MN5 nfet d vbias g vbias s vss b vss role bias current 1 vds 0.8 vsb 0
group mirror MN1 MN2
group sink MN3 MN4
choose mirror gmid {8} L {4} wf {2} stack {2}
choose sink gmid {8} L {4} wf {2} stack {2}
bias MN5 vgs {0.9} L {1} wf {1}

node ibias {vgs(MN1)}
node vbias {vgs(MN5)}
node out1 {v(vdd) - 1.0}
node out2 {v(vdd) - 1.0}
node out3 {v(vdd) - 1.0}
figure current_ua {id(MN2) * 1e6}
row nfet MN1 MN2
