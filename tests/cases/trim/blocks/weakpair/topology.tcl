# Weak-inversion reference pair with a four-leg trim

block weakpair
ports vdd vss iref vcm nsrc psrc trim0 trim1 trim2 trim3 trim0b trim1b trim2b trim3b
supply vdd
ground vss
reference iref 300e-9

# The cascodes and pin inverters are left out, so their levels are pins. The trim
# branch reaches a coarse step, so that the study judges the balance.
pin vdd 3.3
pin vss 0.0
pin vcm 1.1
pin nsrc 0.6
pin psrc 2.7
pin trim0 0.0
pin trim1 0.0
pin trim2 0.0
pin trim3 3.3
pin trim0b 3.3
pin trim1b 3.3
pin trim2b 3.3
pin trim3b 0.0

branch trimdiv start 8 values {1 2 4 5 6 8 10 12 16 20}

# NMOS mirror of iref
device MN0 nfet d iref g iref s vss b vss role mirror current 1 vds 1.2 vsb 0
device MN1 nfet d nsrc g iref s vss b vss role sink current 1 vds 0.6 vsb 0
device MN2 nfet d p0 g iref s vss b vss role mirror current 1 vds 2.0 vsb 0
device MN3 nfet d t g iref s vss b vss role mirror current 0.25 vds 1.65 vsb 0

# PMOS mirror, its diode with the pedestal
device MP0 pfet d p0 g p0 s vdd b vdd role mirror current {1 + 0.25 / trimdiv} vds 1.2 vsb 0
device MP1 pfet d psrc g p0 s vdd b vdd role mirror current {1 + 0.25 / trimdiv} vds 0.6 vsb 0

# trim branch, legs and pedestal
device MPT pfet d t g t s vdd b vdd role mirror current 0.25 vds 1.2 vsb 0
device MPT2 pfet d tn g t s vdd b vdd role mirror current {0.25 / trimdiv} vds 2.4 vsb 0
device MNT nfet d tn g tn s vss b vss role mirror current {0.25 / trimdiv} vds 0.7 vsb 0
device ML1 nfet d l0 g tn s vss b vss role mirror current {0.25 / trimdiv / 8} vds 1.2 vsb 0
device ML2 nfet d l1 g tn s vss b vss role mirror current {0.25 / trimdiv / 4} vds 1.1 vsb 0
device ML4 nfet d l2 g tn s vss b vss role mirror current {0.25 / trimdiv / 2} vds 1.1 vsb 0
device ML8 nfet d l3 g tn s vss b vss role mirror current {0.25 / trimdiv} vds 0.6 vsb 0
device MLP nfet d p0 g tn s vss b vss role mirror current {0.25 / trimdiv} vds 2.0 vsb 0

# leg steering
device MT0 nfet d l0 g trim0 s nsrc b vss role switch current 0 vds 0.05 vsb 0.8
device MT1 nfet d l1 g trim1 s nsrc b vss role switch current 0 vds 0.05 vsb 0.8
device MT2 nfet d l2 g trim2 s nsrc b vss role switch current 0 vds 0.05 vsb 0.8
device MT3 nfet d l3 g trim3 s nsrc b vss role switch current 0 vds 0.05 vsb 0.8
device MD0 nfet d l0 g trim0b s vcm b vss role switch current 0 vds 0.05 vsb 1.2
device MD1 nfet d l1 g trim1b s vcm b vss role switch current 0 vds 0.05 vsb 1.2
device MD2 nfet d l2 g trim2b s vcm b vss role switch current 0 vds 0.05 vsb 1.2
device MD3 nfet d l3 g trim3b s vcm b vss role switch current 0 vds 0.05 vsb 1.2

group nmir MN0 MN1 MN2 MN3
group pmir MP0 MP1
group ptrim MPT MPT2
group ntrim MNT ML1 ML2 ML4 ML8 MLP

choose nmir gmid {16} L {8} wf {1}
choose pmir gmid {14} L {8} wf {1}
choose ptrim gmid {8} L {20} wf {1} stack {8}
choose ntrim gmid {16} L {20} wf {1} stack {8}

switch MT0 ron 1e6 L {0.5} wf {1}
switch MT1 ron 1e6 L {0.5} wf {1}
switch MT2 ron 1e6 L {0.5} wf {1}
switch MT3 ron 1e6 L {0.5} wf {1}
switch MD0 ron 1e6 L {0.5} wf {1}
switch MD1 ron 1e6 L {0.5} wf {1}
switch MD2 ron 1e6 L {0.5} wf {1}
switch MD3 ron 1e6 L {0.5} wf {1}

flow MN1 {mirror(MN0)}
flow MN2 {mirror(MN0)}
flow MN3 {mirror(MN0)}
flow MPT {id(MN3)}
flow MPT2 {mirror(MPT)}
flow MNT {id(MPT2)}
flow ML1 {mirror(MNT)}
flow ML2 {mirror(MNT)}
flow ML4 {mirror(MNT)}
flow ML8 {mirror(MNT)}
flow MLP {mirror(MNT)}
flow MP0 {id(MN2) + id(MLP)}
flow MP1 {mirror(MP0)}

node iref {vgs(MN0)}
node p0 {v(vdd) - vgs(MP0)}
node t {v(vdd) - vgs(MPT)}
node tn {vgs(MNT)}
node l0 {v(vcm)}
node l1 {v(vcm)}
node l2 {v(vcm)}
node l3 {v(nsrc)}

figure idd_ua {(id(MP0) + id(MP1) + id(MPT) + id(MPT2) + fig(reference)) * 1e6}

trim plus MP1 minus MN1 legs {ML1 ML2 ML4 ML8} pedestal MLP on {MT0 MT1 MT2 MT3} dump {MD0 MD1 MD2 MD3} pins {trim0 trim1 trim2 trim3} branch trimdiv nominal 8 samples 200 seed 100001

row nfet MN0 MN1 MN2 MN3
row nfet MNT ML1 ML2 ML4 ML8 MLP
row nfet MT0 MT1 MT2 MT3 MD0 MD1 MD2 MD3
row pfet MPT MPT2
row pfet MP0 MP1
