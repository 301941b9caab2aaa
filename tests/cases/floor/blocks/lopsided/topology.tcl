# lopsided pair floor test block

block lopsided
ports vdd vss ibias inp inn
supply vdd
ground vss
reference ibias 1e-6

pin vdd 3.3
pin vss 0.0
pin inp 1.1
pin inn 1.1

# bias mirror and tail
device MB1 nfet d ibias g ibias s vss b vss role mirror current 1 vds 0.8 vsb 0
device MB2 nfet d vbp g ibias s vss b vss role mirror current 1 vds 2.4 vsb 0
device MB3 pfet d vbp g vbp s vdd b vdd role mirror current 1 vds 1.2 vsb 0
device MT pfet d t g vbp s vdd b vdd role tail current 6 vds 1.2 vsb 0

# The positive side carries twice the current of the negative side at one
# gm/ID, so its gm is about twice as large.
device MP1 pfet d d1 g inp s t b vdd role input current 4 vds 1.2 vsb 1.2
device MP2 pfet d d2 g inn s t b vdd role input current 2 vds 1.2 vsb 1.2

# each load takes its side less a sink
device MK1 nfet d d1 g ibias s vss b vss role sink current 2 vds 0.8 vsb 0
device MK2 nfet d d2 g ibias s vss b vss role sink current 1 vds 0.8 vsb 0
device ML1 nfet d d1 g d1 s vss b vss role load current 2 vds 0.8 vsb 0
device ML2 nfet d d2 g d2 s vss b vss role load current 1 vds 0.8 vsb 0

group nbias MB1 MB2 MK1 MK2
group ptail MB3 MT
group pair MP1 MP2
group load ML1 ML2

choose nbias gmid {8} L {4} wf {1}
choose ptail gmid {8} L {4} wf {1}
choose pair gmid {14} L {1} wf {2}
choose load gmid {8} L {2} wf {1}

flow MB2 {mirror(MB1)}
flow MB3 {id(MB2)}
flow MT {mirror(MB3)}
flow MP1 {id(MT) * 2 / 3}
flow MP2 {id(MT) / 3}
flow MK1 {mirror(MB1)}
flow MK2 {mirror(MB1)}
flow ML1 {id(MP1) - id(MK1)}
flow ML2 {id(MP2) - id(MK2)}

node ibias {vgs(MB1)}
node vbp {v(vdd) - vgs(MB3)}
node t {v(inp) + vgs(MP1)}
node d1 {vgs(ML1)}
node d2 {vgs(ML2)}

ahead MP1 MP2 {0.01}

row nfet MB1 MB2 MK1 MK2 ML1 ML2
row pfet MB3 MT MP1 MP2
