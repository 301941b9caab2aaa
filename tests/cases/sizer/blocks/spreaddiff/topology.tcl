# NMOS difference spread test block

block spreaddiff
ports vdd vss ibias outa outb outc outd vcas
supply vdd
ground vss
reference ibias 1e-6
pin vdd 3.3
pin vss 0
pin outa 1.2
pin outb 1.2
pin outc 1.2
pin outd 1.2
pin vcas 1.5

device MN1 nfet d ibias g ibias s vss b vss role mirror current 1 vds 0.8 vsb 0
device MN2 nfet d outa g ibias s vss b vss role sink current 2 vds 1.2 vsb 0
device MN3 nfet d outb g ibias s vss b vss role sink current 1 vds 1.2 vsb 0
device MN5 nfet d outc g ibias s vss b vss role sink current 1 vds 1.2 vsb 0
device MN4 nfet d outd g vcas s vss b vss role cascode current 1 vds 1.2 vsb 0
device MN6 nfet d outd g vcas s vss b vss role cascode current 1 vds 1.2 vsb 0
group sink MN1 MN2 MN3 MN5
choose sink gmid {10 8 12} L {2 1} wf {2}
choose MN4 gmid {12 10} L {4 2} wf {1}
choose MN6 gmid {12 10} L {4 2} wf {1}
flow MN2 {mirror(MN1)}
flow MN3 {mirror(MN1)}
flow MN5 {mirror(MN1)}

# MN4 takes the difference of two unequal outputs, so MN1's draw stays in
# part. MN6 adds the reference to the difference of two equal outputs, in
# which MN1's draw cancels.
flow MN4 {id(MN2) - id(MN3)}
flow MN6 {id(MN1) + id(MN5) - id(MN3)}

node ibias {vgs(MN1)}
figure current_ua {id(MN4) * 1e6}
row nfet MN1 MN2 MN3 MN5 MN4 MN6
