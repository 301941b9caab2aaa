# mirror with two sinks whose figures read the wiring

block wirepair
ports vdd vss ibias out
supply vdd
ground vss
reference ibias 1e-6
pin vdd 3.3
pin vss 0
pin out 1.2

device MN1 nfet d ibias g ibias s vss b vss role mirror current 1 vds 0.8 vsb 0
device MN2 nfet d out g ibias s vss b vss role sink current 4 vds 1.2 vsb 0
device MN3 nfet d aux g ibias s vss b vss role sink current 2 vds 1.2 vsb 0
group sink MN1 MN2 MN3
choose sink gmid {10 8 12} L {2 1} wf {2}
flow MN2 {mirror(MN1)}
flow MN3 {mirror(MN1)}

node ibias {vgs(MN1)}
node aux {1.0}
figure current_ua {id(MN2) * 1e6}
figure out_ff {wire(out) * 1e15}
figure aux_ff {wire(aux) * 1e15}
row nfet MN1 MN2 MN3
