# NMOS sink with a branch current and a PMOS diode load

block branchload
ports vdd vss ibias out
supply vdd
ground vss
reference ibias 1e-6
pin vdd 3.3
pin vss 0

branch load start 2 values {0.5 1 2 3 4 5 6 8 10 12 16 20}

device MN1 nfet d ibias g ibias s vss b vss role mirror current 1 vds 0.8 vsb 0
device MN2 nfet d out g ibias s vss b vss role sink current {load} vds 1.65 vsb 0
device MP1 pfet d out g out s vdd b vdd role load current {load} vds 1.65 vsb 0
group sink MN1 MN2
choose sink gmid {16} L {4} wf {1}
choose MP1 gmid {12} L {2} wf {1}
flow MN2 {mirror(MN1)}
flow MP1 {id(MN2)}

node ibias {vgs(MN1)}
node out {v(vdd) - vgs(MP1)}

# slew rate of the load capacitance that the sink discharges
figure slew_vus {id(MN2) / cond(cload) / 1e6}
figure idd_ua {(id(MP1) + fig(reference)) * 1e6}
row nfet MN1 MN2
row pfet MP1
