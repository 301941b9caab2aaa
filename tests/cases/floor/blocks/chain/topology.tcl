# chain two-stage floor test block

block chain
ports vdd vss ibias inp inn
supply vdd
ground vss
reference ibias 1e-6

pin vdd 3.3
pin vss 0.0
pin inp 1.1
pin inn 1.1

# Each tail takes pre, and each second-stage sink takes the share bleed of
# its side.
branch pre start 8 values {8}
branch bleed start 0.75 values {0.25 0.5 0.75}

# bias mirror
device MB1 nfet d ibias g ibias s vss b vss role mirror current 1 vds 0.8 vsb 0
device MB2 nfet d vbp g ibias s vss b vss role mirror current 1 vds 2.4 vsb 0
device MB3 pfet d vbp g vbp s vdd b vdd role mirror current 1 vds 1.2 vsb 0

# tails
device MT1 pfet d t1 g vbp s vdd b vdd role tail current {pre} vds 1.2 vsb 0
device MT2 pfet d t2 g vbp s vdd b vdd role tail current {pre} vds 1.2 vsb 0

# first stage with diode loads
device MA1 pfet d o1m g inp s t1 b vdd role input current {pre / 2} vds 1.2 vsb 1.2
device MA2 pfet d o1p g inn s t1 b vdd role input current {pre / 2} vds 1.2 vsb 1.2
device ML1M nfet d o1m g o1m s vss b vss role load current {pre / 2} vds 0.8 vsb 0
device ML1P nfet d o1p g o1p s vss b vss role load current {pre / 2} vds 0.8 vsb 0

# second stage, each load taking its side less a bleed sink
device MP2M pfet d o2m g o1p s t2 b vdd role input current {pre / 2} vds 1.2 vsb 1.2
device MP2P pfet d o2p g o1m s t2 b vdd role input current {pre / 2} vds 1.2 vsb 1.2
device MK2M nfet d o2m g ibias s vss b vss role sink current {bleed * pre / 2} vds 0.8 vsb 0
device MK2P nfet d o2p g ibias s vss b vss role sink current {bleed * pre / 2} vds 0.8 vsb 0
device ML2M nfet d o2m g o2m s vss b vss role load current {pre / 2 - bleed * pre / 2} vds 0.8 vsb 0
device ML2P nfet d o2p g o2p s vss b vss role load current {pre / 2 - bleed * pre / 2} vds 0.8 vsb 0

group nbias MB1 MB2 MK2M MK2P
group ptail MB3 MT1 MT2
group pair1 MA1 MA2
group pair2 MP2M MP2P
group load1 ML1M ML1P
group load2 ML2M ML2P

choose nbias gmid {8} L {2 4} wf {1 2}
choose ptail gmid {8} L {4 2} wf {1 2}
choose pair1 gmid {14} L {1} wf {2 4}
choose pair2 gmid {14} L {1} wf {2 4}
choose load1 gmid {8} L {1 2 4} wf {1 2}
choose load2 gmid {8} L {1 2 4} wf {1 2}

flow MB2 {mirror(MB1)}
flow MB3 {id(MB2)}
flow MT1 {mirror(MB3)}
flow MT2 {mirror(MB3)}
flow MA1 {id(MT1) / 2}
flow MA2 {id(MT1) / 2}
flow ML1M {id(MA1)}
flow ML1P {id(MA2)}
flow MP2M {id(MT2) / 2}
flow MP2P {id(MT2) / 2}
flow MK2M {mirror(MB1)}
flow MK2P {mirror(MB1)}
flow ML2M {id(MP2M) - id(MK2M)}
flow ML2P {id(MP2P) - id(MK2P)}

node ibias {vgs(MB1)}
node vbp {v(vdd) - vgs(MB3)}
node t1 {v(inp) + vgs(MA1)}
node o1m {vgs(ML1M)}
node o1p {vgs(ML1P)}
node t2 {v(o1p) + vgs(MP2M)}
node o2m {vgs(ML2M)}
node o2p {vgs(ML2P)}

# first-stage gain and input offset, one sigma
figure gain1 {gm(MA1) / (gm(ML1M) + gds(ML1M) + gds(MA1))}
figure offset1 {sqrt(2 * sigma_vt(MA1)**2 + 2 * (gm(ML1M) * sigma_vt(ML1M) / gm(MA1))**2)}
figure idd_ua {(id(MB3) + id(MT1) + id(MT2) + fig(reference)) * 1e6}

# The first stage's offset reaches the second pair amplified.
ahead MP2M MP2P {fig(gain1) * fig(offset1)}

row nfet MB1 MB2 MK2M MK2P
row nfet ML1M ML1P ML2M ML2P
row pfet MA1 MA2 MP2M MP2P
row pfet MB3 MT1 MT2
