# two-device test block with a held net

block pairtest
ports vdd vss ibias out
supply vdd
ground vss
reference ibias 1e-6
pin vdd 3.3
pin vss 0

device MN1 nfet d ibias g ibias s vss b vss role mirror current 1 vds 0.8 vsb 0
device MN2 nfet d out g ibias s vss b vss role sink current 4 vds 1.2 vsb 0
group sink MN1 MN2
choose sink gmid {10 8} L {1 2} wf {2}

node ibias {vgs(MN1)}
node out {v(vdd) - 1.0}
figure current_ua {id(MN2) * 1e6}
row nfet MN1 MN2
hold out 0.5
