# dsm_iref reference sources with trim

block dsm_iref
ports vdd vss iref x vcm sup sdn trim0 trim1 trim2 trim3
supply vdd
ground vss
reference iref 300e-9

# The prediction takes both sources steered into vcm at the trim code 8,
# with the virtual ground x at the vcm level.
pin vdd 3.3
pin vss 0.0
pin x 1.1
pin vcm 1.1
pin sup 0.0
pin sdn 0.0
pin trim0 0.0
pin trim1 0.0
pin trim2 0.0
pin trim3 3.3

# The trim branch carries a quarter of iref over trimdiv, and its diode
# MNT is eight leg units, so one code step is 1 / (32 * trimdiv) of I_REF.
# The trim study sets trimdiv, never the search.
branch trimdiv start 8 values {4 5 6 8 10 12 16 20}

# NMOS mirror of iref, stacks of long units
device MN0 nfet d iref g iref s vss b vss role mirror current 1 vds 1.2 vsb 0
device MN1 nfet d nsrc g iref s vss b vss role sink current 1 vds 0.6 vsb 0
device MN2 nfet d p0 g iref s vss b vss role mirror current 1 vds 2.0 vsb 0
device MNB nfet d vbpc g iref s vss b vss role mirror current 0.5 vds 1.65 vsb 0
device MN3 nfet d t g iref s vss b vss role mirror current 0.25 vds 1.65 vsb 0

# PMOS mirror for I_REF+, its diode also takes the trim pedestal. MPB
# carries half of MP0's current, so the mirror's ratios stay whole at every
# trimdiv, and it feeds MBN enough current to reach its gate voltage.
device MP0 pfet d p0 g p0 s vdd b vdd role mirror current {1 + 0.25 / trimdiv} vds 1.3 vsb 0
device MP1 pfet d psrc g p0 s vdd b vdd role mirror current {1 + 0.25 / trimdiv} vds 0.6 vsb 0
device MPB pfet d vbnc g p0 s vdd b vdd role mirror current {0.5 + 0.125 / trimdiv} vds 1.65 vsb 0

# output cascodes
device MNC1 nfet d nout g vbnc s nsrc b vss role cascode current {1 + 0.25 / trimdiv} vds 0.4 vsb 0.4
device MPC1 pfet d pout g vbpc s psrc b vdd role cascode current {1 + 0.25 / trimdiv} vds 1.65 vsb 0.4

# cascode bias diodes
device MBN nfet d vbnc g vbnc s vss b vss role bias current {0.5 + 0.125 / trimdiv} vds 1.65 vsb 0
device MBP pfet d vbpc g vbpc s vdd b vdd role bias current 0.5 vds 1.65 vsb 0

# scaled-down trim branch
device MPT pfet d t g t s vdd b vdd role mirror current 0.25 vds 1.3 vsb 0
device MPT2 pfet d tn g t s vdd b vdd role mirror current {0.25 / trimdiv} vds 2.4 vsb 0
device MNT nfet d tn g tn s vss b vss role mirror current {0.25 / trimdiv} vds 0.7 vsb 0

# binary legs into I_REF- and the pedestal of eight units into I_REF+
device ML1 nfet d l0 g tn s vss b vss role mirror current {0.25 / trimdiv / 8} vds 1.2 vsb 0
device ML2 nfet d l1 g tn s vss b vss role mirror current {0.25 / trimdiv / 4} vds 1.1 vsb 0
device ML4 nfet d l2 g tn s vss b vss role mirror current {0.25 / trimdiv / 2} vds 1.1 vsb 0
device ML8 nfet d l3 g tn s vss b vss role mirror current {0.25 / trimdiv} vds 0.6 vsb 0
device MLP nfet d p0 g tn s vss b vss role mirror current {0.25 / trimdiv} vds 2.0 vsb 0

# leg steering, into I_REF- when the bit is high and into vdd when it is low
# A leg that is off keeps flowing from vdd, so its mirror stays settled and
# vcm carries only the two sources' own currents.
device MT0 nfet d l0 g trim0 s nsrc b vss role switch current 0 vds 0.05 vsb 0.8
device MT1 nfet d l1 g trim1 s nsrc b vss role switch current 0 vds 0.05 vsb 0.8
device MT2 nfet d l2 g trim2 s nsrc b vss role switch current 0 vds 0.05 vsb 0.8
device MT3 nfet d l3 g trim3 s nsrc b vss role switch current 0 vds 0.05 vsb 0.8
device MD0 nfet d l0 g trim0b s vdd b vss role switch current 0 vds 0.05 vsb 2.2
device MD1 nfet d l1 g trim1b s vdd b vss role switch current 0 vds 0.05 vsb 2.2
device MD2 nfet d l2 g trim2b s vdd b vss role switch current 0 vds 0.05 vsb 2.2
device MD3 nfet d l3 g trim3b s vdd b vss role switch current 0 vds 0.05 vsb 2.2

# output steering into the virtual ground or into vcm
device MSU nfet d pout g sup s x b vss role switch current 0 vds 0.05 vsb 1.2
device MSUB nfet d pout g supb s vcm b vss role switch current 0 vds 0.05 vsb 1.2
device MSD nfet d nout g sdn s x b vss role switch current 0 vds 0.05 vsb 1.2
device MSDB nfet d nout g sdnb s vcm b vss role switch current 0 vds 0.05 vsb 1.2

# pin inverters
device MIUN nfet d supb g sup s vss b vss role switch current 0 vds 0.05 vsb 0
device MIUP pfet d supb g sup s vdd b vdd role switch current 0 vds 0.05 vsb 0
device MIDN nfet d sdnb g sdn s vss b vss role switch current 0 vds 0.05 vsb 0
device MIDP pfet d sdnb g sdn s vdd b vdd role switch current 0 vds 0.05 vsb 0
device MI0N nfet d trim0b g trim0 s vss b vss role switch current 0 vds 0.05 vsb 0
device MI0P pfet d trim0b g trim0 s vdd b vdd role switch current 0 vds 0.05 vsb 0
device MI1N nfet d trim1b g trim1 s vss b vss role switch current 0 vds 0.05 vsb 0
device MI1P pfet d trim1b g trim1 s vdd b vdd role switch current 0 vds 0.05 vsb 0
device MI2N nfet d trim2b g trim2 s vss b vss role switch current 0 vds 0.05 vsb 0
device MI2P pfet d trim2b g trim2 s vdd b vdd role switch current 0 vds 0.05 vsb 0
device MI3N nfet d trim3b g trim3 s vss b vss role switch current 0 vds 0.05 vsb 0
device MI3P pfet d trim3b g trim3 s vdd b vdd role switch current 0 vds 0.05 vsb 0

# matched groups
group nmir MN0 MN1 MN2 MNB MN3
group pmir MP0 MP1 MPB
group ptrim MPT MPT2
group ntrim MNT ML1 ML2 ML4 ML8 MLP

# The mirrors run near gm/ID = 5 as stacks of 20 um units, so that their
# current error is a small multiple of the threshold draw and changes
# little with temperature. The search takes the least footprint and never
# sees the trim study, so the mirrors are given stacks of four alone.
# Stacks of two left 1.01% at ff_cold in the study, and stacks of eight
# took four times the gate area for a worst balance of 0.51%.
choose nmir gmid {5} L {20} wf {2 1} stack {4}
choose pmir gmid {5} L {20} wf {2 1} stack {4}
choose ptrim gmid {5 4 6 8} L {20} wf {1 2} stack {4 8 2 1}
choose ntrim gmid {10 8 12 14 16} L {20 8} wf {1 2} stack {8 4 2 1}
choose MNC1 gmid {12 10 14} L {2 1 4} wf {2 1 4}
choose MPC1 gmid {12 10 14} L {2 1 4} wf {2 1 4}

# The trim legs pass a few nA, so their switches only need to stay closed.
# A dump switch needs no more than its leg's few nA from vdd, and at
# 125 C the junctions of a wide one leaked 1.1 nA out of I_REF- whenever
# its leg was steered in.
switch MT0 ron 1e6 L {0.5} wf {1}
switch MT1 ron 1e6 L {0.5} wf {1}
switch MT2 ron 1e6 L {0.5} wf {1}
switch MT3 ron 1e6 L {0.5} wf {1}
switch MD0 ron 100e6 L {0.5} wf {1}
switch MD1 ron 100e6 L {0.5} wf {1}
switch MD2 ron 100e6 L {0.5} wf {1}
switch MD3 ron 100e6 L {0.5} wf {1}
switch MSU ron 100e3 L {0.5} wf {1 2}
switch MSUB ron 100e3 L {0.5} wf {1 2}
switch MSD ron 100e3 L {0.5} wf {1 2}
switch MSDB ron 100e3 L {0.5} wf {1 2}
switch MIUN ron 50e3 L {0.5} wf {1}
switch MIUP ron 50e3 L {0.5} wf {1}
switch MIDN ron 50e3 L {0.5} wf {1}
switch MIDP ron 50e3 L {0.5} wf {1}
switch MI0N ron 50e3 L {0.5} wf {1}
switch MI0P ron 50e3 L {0.5} wf {1}
switch MI1N ron 50e3 L {0.5} wf {1}
switch MI1P ron 50e3 L {0.5} wf {1}
switch MI2N ron 50e3 L {0.5} wf {1}
switch MI2P ron 50e3 L {0.5} wf {1}
switch MI3N ron 50e3 L {0.5} wf {1}
switch MI3P ron 50e3 L {0.5} wf {1}

# Each cascode gate sits 0.6 V above its cascode's source level, so the
# stacks below keep their headroom at every corner.
bias MBN vgs {vgs(MNC1) + 0.6} L {20} wf {1 2} stack {1 2 4 8}
bias MBP vgs {vgs(MPC1) + 0.6} L {20} wf {1 2} stack {1 2 4 8}

# currents at a corner
flow MN1 {mirror(MN0)}
flow MN2 {mirror(MN0)}
flow MNB {mirror(MN0)}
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
flow MPB {mirror(MP0)}
flow MNC1 {id(MN1) + id(ML8)}
flow MPC1 {id(MP1)}
flow MBN {id(MPB)}
flow MBP {id(MNB)}

# node voltages, in order
node supb {v(vdd)}
node sdnb {v(vdd)}
node trim0b {v(vdd)}
node trim1b {v(vdd)}
node trim2b {v(vdd)}
node trim3b {v(vss)}
node iref {vgs(MN0)}
node p0 {v(vdd) - vgs(MP0)}
node t {v(vdd) - vgs(MPT)}
node tn {vgs(MNT)}
node vbnc {vgs(MBN)}
node vbpc {v(vdd) - vgs(MBP)}
node nsrc {v(vbnc) - vgs(MNC1)}
node psrc {v(vbpc) + vgs(MPC1)}
node nout {v(vcm)}
node pout {v(vcm)}
node l0 {v(vdd) - 1.2}
node l1 {v(vdd) - 1.2}
node l2 {v(vdd) - 1.2}
node l3 {v(nsrc)}

# supply current, reference input included
figure idd_ua {(id(MP0) + id(MP1) + id(MPB) + id(MBP) + id(MPT) + id(MPT2) + fig(reference)) * 1e6}

# the four trim legs, their pedestal and their switches
trim plus MP1 minus MN1 legs {ML1 ML2 ML4 ML8} pedestal MLP on {MT0 MT1 MT2 MT3} dump {MD0 MD1 MD2 MD3} pins {trim0 trim1 trim2 trim3} branch trimdiv nominal 8 samples 200 seed 100001

# layout rows, bottom to top, the mirror stacks interdigitated with dummies
# and the small devices of each type in one row, which the writer folds
row nfet MN0 MN1 MN2 MNB MN3
row nfet MNT ML1 ML2 ML4 ML8 MLP
row nfet MBN MNC1 MT0 MT1 MT2 MT3 MD0 MD1 MD2 MD3 MSU MSUB MSD MSDB MIUN MIDN MI0N MI1N MI2N MI3N
row pfet MIUP MIDP MI0P MI1P MI2P MI3P MBP MPC1
row pfet MPT MPT2
row pfet MP0 MP1 MPB

# a square cell, the smallest placement within 2 to 1 of it
aspect 1

# matched mirror stacks
interdigitate MN0 MN1 MN2 MNB MN3
interdigitate MP0 MP1 MPB
interdigitate MNT ML1 ML2 ML4 ML8 MLP
interdigitate MPT MPT2
