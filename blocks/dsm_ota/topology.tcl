# dsm_ota folded-cascode OTA

block dsm_ota
ports vdd vss ibias inp inn out chop
supply vdd
ground vss
reference ibias 0.5e-6

# pins held by the integrator loop
pin vdd 3.3
pin vss 0.0
pin inp 1.1
pin inn 1.1
pin out 1.65

# The prediction takes chop phase 0, where chop is low. Phase 1 mirrors it.
pin chop 0.0

# branch currents in multiples of ibias, chosen by the search
# The tail takes whole multiples of ibias, the cascodes halves and the bias
# legs quarters, so every mirror ratio stays a whole number of bias units.
branch tail start 11 values {6 7 8 9 10 11 12 13 14 15 16 18 20 22 24 26 28 30 32 36 40 44 48 52 56 60 64 72 80 88 96}
branch casc start 2 values {1 1.5 2 2.5 3 3.5 4 4.5 5 6 7 8 9 10 12 14 16}
branch bias start 0.5 values {0.25 0.5}

# input pair and its tail
device M1 pfet d d1 g g1 s tail b vdd role input current {tail / 2} vds 1.65 vsb 0.8
device M2 pfet d d2 g g2 s tail b vdd role input current {tail / 2} vds 1.65 vsb 0.8
device MTAIL pfet d tail g vbp s vdd b vdd role tail current {tail} vds 0.8 vsb 0
device MB3 pfet d vbp g vbp s vdd b vdd role mirror current {bias} vds 1.2 vsb 0
device MB4 pfet d vbnc g vbp s vdd b vdd role mirror current {bias} vds 2.4 vsb 0

# folding sinks and the bias mirror fed by ibias
device MS1 nfet d fl g ibias s vss b vss role sink current {tail / 2 + casc} vds 0.4 vsb 0
device MS2 nfet d fr g ibias s vss b vss role sink current {tail / 2 + casc} vds 0.4 vsb 0
device MB1 nfet d ibias g ibias s vss b vss role mirror current 1 vds 0.8 vsb 0
device MB2 nfet d vbp g ibias s vss b vss role mirror current {bias} vds 2.4 vsb 0
device MB6 nfet d vbpc g ibias s vss b vss role mirror current {bias} vds 1.65 vsb 0

# NMOS cascodes
device MC1 nfet d xl g vbnc s fl b vss role cascode current {casc} vds 1.65 vsb 0.4
device MC2 nfet d out g vbnc s fr b vss role cascode current {casc} vds 1.2 vsb 0.4

# wide-swing PMOS cascode mirror
device MP1 pfet d pl g xl s vdd b vdd role load current {casc} vds 0.4 vsb 0
device MP2 pfet d pr g xl s vdd b vdd role load current {casc} vds 0.4 vsb 0
device MPC1 pfet d xl g vbpc s pl b vdd role cascode current {casc} vds 0.8 vsb 0.4
device MPC2 pfet d out g vbpc s pr b vdd role cascode current {casc} vds 1.2 vsb 0.4

# input chopper: inp to g1 and inn to g2 in phase 0, crossed in phase 1
device MSI1 nfet d g1 g chopb s inp b vss role switch current 0 vds 0.05 vsb 1.2
device MSI2 nfet d g2 g chopb s inn b vss role switch current 0 vds 0.05 vsb 1.2
device MSI3 nfet d g2 g chop s inp b vss role switch current 0 vds 0.05 vsb 1.2
device MSI4 nfet d g1 g chop s inn b vss role switch current 0 vds 0.05 vsb 1.2

# folding-node chopper: pair drains to the folding nodes, crossed in phase 1
device MSF1 nfet d d1 g chopb s fl b vss role switch current 0 vds 0.05 vsb 0.4
device MSF2 nfet d d2 g chopb s fr b vss role switch current 0 vds 0.05 vsb 0.4
device MSF3 nfet d d1 g chop s fr b vss role switch current 0 vds 0.05 vsb 0.4
device MSF4 nfet d d2 g chop s fl b vss role switch current 0 vds 0.05 vsb 0.4

# chop inverter
device MIN nfet d chopb g chop s vss b vss role switch current 0 vds 0.05 vsb 0
device MIP pfet d chopb g chop s vdd b vdd role switch current 0 vds 0.05 vsb 0

# cascode bias diodes
device MB5 nfet d vbnc g vbnc s vss b vss role bias current {bias} vds 1.2 vsb 0
device MB7 pfet d vbpc g vbpc s vdd b vdd role bias current {bias} vds 1.65 vsb 0

# matched groups, one L and one finger width each
group pair M1 M2
group ptail MB3 MB4 MTAIL
group nbias MB2 MB6 MB1 MS1 MS2
group ncasc MC1 MC2
group pload MP1 MP2
group pcasc MPC1 MPC2

# choices, preferred value first
choose pair gmid {14 12 16 18 10} L {1 0.75 1.5 2} wf {10 4}
choose ptail gmid {8 6 10 12} L {2 1 4 8} wf {2 1 4}
choose nbias gmid {8 6 10 12} L {2 1.5 4 1 8} wf {2 1 4}
choose ncasc gmid {12 10 14 16} L {1 0.75 1.5 2} wf {2 1 4}
choose pload gmid {8 6 10} L {2 1 4} wf {2 1 4}
choose pcasc gmid {12 10 14} L {1 0.75 1.5 2} wf {2 1 4}

# Switch noise and the pole of a switch with the pair's gate or drain
# capacitance stay small below 10 kohm.
switch MSI1 ron 10e3 L {0.5} wf {1 2 4}
switch MSI2 ron 10e3 L {0.5} wf {1 2 4}
switch MSI3 ron 10e3 L {0.5} wf {1 2 4}
switch MSI4 ron 10e3 L {0.5} wf {1 2 4}
switch MSF1 ron 10e3 L {0.5} wf {1 2 4}
switch MSF2 ron 10e3 L {0.5} wf {1 2 4}
switch MSF3 ron 10e3 L {0.5} wf {1 2 4}
switch MSF4 ron 10e3 L {0.5} wf {1 2 4}
switch MIN ron 20e3 L {0.5} wf {1 2}
switch MIP ron 20e3 L {0.5} wf {1 2}

# Each cascode gate sits one VDS of 0.45 V above its cascode's source level,
# so the sink and the mirror below keep their headroom.
bias MB5 vgs {vgs(MC1) + 0.45} L {8 20 4} wf {1 2} stack {1 2 4 8}
bias MB7 vgs {vgs(MPC1) + 0.45} L {8 20 4} wf {1 2} stack {1 2 4 8}

# currents at a corner: mirror outputs follow their diode's gate voltage,
# and each cascode carries its sink's current less the pair's
flow MB2 {mirror(MB1)}
flow MB6 {mirror(MB1)}
flow MS1 {mirror(MB1)}
flow MS2 {mirror(MB1)}
flow MB3 {id(MB2)}
flow MB4 {mirror(MB3)}
flow MTAIL {mirror(MB3)}
# The loop that holds out at its level balances the two cascode currents, so
# the pair splits the tail to absorb any difference of the two sinks.
flow M1 {(id(MTAIL) + id(MS1) - id(MS2)) / 2}
flow M2 {(id(MTAIL) - id(MS1) + id(MS2)) / 2}
flow MC1 {id(MS1) - id(M1)}
flow MC2 {id(MS2) - id(M2)}
flow MP1 {id(MC1)}
flow MPC1 {id(MC1)}
flow MP2 {id(MC2)}
flow MPC2 {id(MC2)}
flow MB5 {id(MB4)}
flow MB7 {id(MB6)}

# node voltages, in order
node chopb {v(vdd)}
node g1 {v(inp)}
node g2 {v(inn)}
node ibias {vgs(MB1)}
node vbp {v(vdd) - vgs(MB3)}
node vbnc {vgs(MB5)}
node vbpc {v(vdd) - vgs(MB7)}
node tail {v(g1) + vgs(M1)}
node fl {v(vbnc) - vgs(MC1)}
node fr {v(vbnc) - vgs(MC2)}
node d1 {v(fl) + id(M1) * ron(MSF1)}
node d2 {v(fr) + id(M2) * ron(MSF2)}
node pl {v(vbpc) + vgs(MPC1)}
node pr {v(vbpc) + vgs(MPC2)}
node xl {v(vdd) - vgs(MP1)}

# output resistance and gain
# Impact ionization drives a substrate current from each drain to its bulk,
# so its conductance gsub shunts the folding node and the output directly
# instead of being divided by a cascode's gain.
figure rfold {1 / (gds(MS2) + gds(M2) + gsub(MS2) + gsub(M2))}
figure rmirror {1 / (gds(MP2) + gsub(MP2))}
figure gdown {1 / ((gm(MC2) + gmb(MC2)) * ro(MC2) * fig(rfold) + ro(MC2) + fig(rfold)) + gsub(MC2)}
figure gup {1 / ((gm(MPC2) + gmb(MPC2)) * ro(MPC2) * fig(rmirror) + ro(MPC2) + fig(rmirror)) + gsub(MPC2)}
figure gain_db {20 * log10(gm(M1) / (fig(gdown) + fig(gup)))}

# unity-gain frequency with the spec's load
# Every node below counts the extracted wiring of its nets.
figure cout {cond(cload) + cdd(MC2) + cgd(MC2) + cdd(MPC2) + cgd(MPC2) + wire(out)}
figure ugf_mhz {gm(M1) / (2 * pi() * fig(cout)) / 1e6}

# folding and mirror poles
# The closed folding switch joins the pair's drain to the folding node, and
# each switch adds its junction and overlap at both of its ends there.
figure cswitch {2 * (cdd(MSF2) + cgd(MSF2)) + cdd(MSF3) + cgd(MSF3) + cdd(MSF4) + cgd(MSF4)}
figure cfold {cdd(M2) + cgd(M2) + cdd(MS2) + cgd(MS2) + cgg(MC2) - cgd(MC2) + fig(cswitch) + wire(fr) + wire(d2)}
figure fold_pole_mhz {(gm(MC2) + gmb(MC2)) / (2 * pi() * fig(cfold)) / 1e6}
figure cmirror {cgg(MP1) + cgg(MP2) + cdd(MC1) + cgd(MC1) + cdd(MPC1) + cgd(MPC1) + wire(xl)}
figure mirror_pole_mhz {gm(MP1) / (2 * pi() * fig(cmirror)) / 1e6}

# The mirror half of the signal sees a pole and a zero at twice its frequency.
figure pm_deg {90 - 180 / pi() * (atan(fig(ugf_mhz) / fig(fold_pole_mhz)) + atan(fig(ugf_mhz) / fig(mirror_pole_mhz)) - atan(fig(ugf_mhz) / (2 * fig(mirror_pole_mhz))))}

# supply current, bias input included
figure idd_ua {(id(MTAIL) + id(MP1) + id(MP2) + id(MB3) + id(MB4) + id(MB7) + fig(reference)) * 1e6}

require fold_pole {fig(fold_pole_mhz)} >= {3 * fig(ugf_mhz)}

# Each cascode carries the small difference of a sink and a pair half, so a
# few sigma of mirror error starve it or cut it off. Four sigma of threshold
# mismatch must leave it half its current.
require casc_floor {id(MC1) - 4 * sigma(MC1)} >= {0.5 * id(MC1)}

# the input pair drawn ABBA with a dummy at each end
centroid M1 M2

# layout rows, bottom to top, with each matched pair side by side and the
# long bias stacks in rows of their own. Each folding sink has a row of its
# own, which the writer splits into parts, because the sinks carry the most
# fingers of L = 8 um. The short cascode, chopper and load rows share rows
# with their neighbours to keep the cell near square.
row nfet MB5
row nfet MB2 MB6 MB1
row nfet MS1
row nfet MS2
row nfet MC1 MC2 MSI1 MSI2 MSI3 MSI4 MSF1 MSF2 MSF3 MSF4 MIN
row pfet MB3 MB4 MP1 MP2 MPC1 MPC2 MTAIL M1 M2
row pfet MB7 MIP
