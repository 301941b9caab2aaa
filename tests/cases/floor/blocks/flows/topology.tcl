# flows test block: differences, sums and mirrors

block flows
ports vdd vss ibias outa outb outc outd oute vcas
supply vdd
ground vss
reference ibias 1e-6

pin vdd 3.3
pin vss 0.0
pin outa 1.2
pin outb 1.2
pin outc 1.2
pin outd 1.2
pin oute 1.2
pin vcas 1.5

# mirror outputs of the reference
device MN1 nfet d ibias g ibias s vss b vss role mirror current 1 vds 0.8 vsb 0
device MN2 nfet d outa g ibias s vss b vss role sink current 2 vds 1.2 vsb 0
device MN3 nfet d outb g ibias s vss b vss role sink current 1 vds 1.2 vsb 0
device MN5 nfet d outc g ibias s vss b vss role sink current 1 vds 1.2 vsb 0

# formula flows
device MN4 nfet d outd g vcas s vss b vss role cascode current 1 vds 1.2 vsb 0
device MN6 nfet d outd g vcas s vss b vss role cascode current 2 vds 1.2 vsb 0
device MN7 nfet d oute g vcas s vss b vss role cascode current 1 vds 1.2 vsb 0
device MN8 nfet d oute g vcas s vss b vss role cascode current 1 vds 1.2 vsb 0

group sink MN1 MN2 MN3 MN5
group casc MN4 MN6 MN7 MN8
choose sink gmid {8} L {2} wf {2}
choose casc gmid {10} L {2} wf {1}

flow MN2 {mirror(MN1)}
flow MN3 {mirror(MN1)}
flow MN5 {mirror(MN1)}

# MN4 and MN8 subtract a current, MN6 adds two, and MN7 subtracts a
# constant, which is no current that it reads
flow MN4 {id(MN2) - id(MN3)}
flow MN6 {id(MN1) + id(MN5)}
flow MN7 {id(MN2) - 1e-6}
flow MN8 {id(MN1) + id(MN5) - id(MN3)}

node ibias {vgs(MN1)}
row nfet MN1 MN2 MN3 MN5 MN4 MN6 MN7 MN8
