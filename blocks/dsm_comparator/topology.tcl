# dsm_comparator preamplifiers and latch

block dsm_comparator
ports vdd vss ibias out x vmid vcm clk cmp
supply vdd
ground vss
reference ibias 0.5e-6

# The prediction takes the balanced input at the integrator's levels with
# clk low, where the reset switch holds the latch nodes together at the
# level from which they regenerate.
pin vdd 3.3
pin vss 0.0
pin out 1.65
pin x 1.1
pin vmid 1.65
pin vcm 1.1
pin clk 0.0

# branch currents in multiples of ibias, chosen by the search
# The first stage's two tails take first, every later preamplifier tail
# takes pre, each side of the first stage's load bleeds the share bleed of
# its current into a sink, and the latch tail takes latch while clk is high.
branch first start 6 values {2 3 4 5 6 8}
branch pre start 4 values {2 3 4 5 6 8}
branch bleed start 0.75 values {0.25 0.375 0.5 0.625 0.75}
branch latch start 16 values {4 6 8 10 12 16 20 24 32}

# bias mirror fed by ibias
device MB1 nfet d ibias g ibias s vss b vss role mirror current 1 vds 0.8 vsb 0
device MB2 nfet d vbp g ibias s vss b vss role mirror current 1 vds 2.4 vsb 0
device MB3 pfet d vbp g vbp s vdd b vdd role mirror current 1 vds 1.2 vsb 0

# latch tail bias, a branch of its own
# The latch tail's drain swings by more than a volt at every clock edge,
# and its gate overlap kicked the preamplifier tails' gate line by 40 mV,
# so its current mirror has its own diode.
device MB4 nfet d vbl g ibias s vss b vss role mirror current 1 vds 2.4 vsb 0
device MB5 pfet d vbl g vbl s vdd b vdd role mirror current 1 vds 1.2 vsb 0

# tails
device MT1A pfet d t1a g vbp s vdd b vdd role tail current {first} vds 0.4 vsb 0
device MT1B pfet d t1b g vbp s vdd b vdd role tail current {first} vds 0.8 vsb 0
device MT2 pfet d t2 g vbp s vdd b vdd role tail current {pre} vds 1.2 vsb 0
device MT3 pfet d t3 g vbp s vdd b vdd role tail current {pre} vds 1.2 vsb 0
device MTL pfet d ts g vbl s vdd b vdd role tail current {latch} vds 1.2 vsb 0

# differential-difference first stage: out against vmid, vcm against x
device MA1 pfet d o1m g out s t1a b vdd role input current {first / 2} vds 1.65 vsb 0.4
device MA2 pfet d o1p g vmid s t1a b vdd role input current {first / 2} vds 1.65 vsb 0.4
device MN1 pfet d o1m g vcm s t1b b vdd role input current {first / 2} vds 1.2 vsb 0.8
device MN2 pfet d o1p g x s t1b b vdd role input current {first / 2} vds 1.2 vsb 0.8

# second and third stages
device MP2M pfet d o2m g o1p s t2 b vdd role input current {pre / 2} vds 1.2 vsb 1.2
device MP2P pfet d o2p g o1m s t2 b vdd role input current {pre / 2} vds 1.2 vsb 1.2
device MP3M pfet d o3m g o2p s t3 b vdd role input current {pre / 2} vds 1.2 vsb 1.2
device MP3P pfet d o3p g o2m s t3 b vdd role input current {pre / 2} vds 1.2 vsb 1.2

# load sinks
device MK1M nfet d o1m g ibias s vss b vss role sink current {bleed * first} vds 0.8 vsb 0
device MK1P nfet d o1p g ibias s vss b vss role sink current {bleed * first} vds 0.8 vsb 0

# preamplifier resets
# Once the latch has decided, each stage's outputs are joined until the
# next falling clock edge, so that an overdrive leaves nothing behind and
# every stage starts the clk-low half period balanced. Without them a 0.8 V
# overdrive cut off one side of each stage, its node fell to vss, and the
# next 1 mV decision came out wrong after extraction.
device MZ1 nfet d o1m g zero s o1p b vss role switch current 0 vds 0.05 vsb 1.2
device MZ2 nfet d o2m g zero s o2p b vss role switch current 0 vds 0.05 vsb 1.2
device MZ3 nfet d o3m g zero s o3p b vss role switch current 0 vds 0.05 vsb 1.2

# diode loads, each taking its side's current less the sink's
device ML1M nfet d o1m g o1m s vss b vss role load current {first - bleed * first} vds 0.8 vsb 0
device ML1P nfet d o1p g o1p s vss b vss role load current {first - bleed * first} vds 0.8 vsb 0
device ML2M nfet d o2m g o2m s vss b vss role load current {pre / 2} vds 0.8 vsb 0
device ML2P nfet d o2p g o2p s vss b vss role load current {pre / 2} vds 0.8 vsb 0
device ML3M nfet d o3m g o3m s vss b vss role load current {pre / 2} vds 0.8 vsb 0
device ML3P nfet d o3p g o3p s vss b vss role load current {pre / 2} vds 0.8 vsb 0

# latch tail, switched off while clk is low
device MTS pfet d dt g rst s ts b vdd role switch current 0 vds 0.05 vsb 0

# latch input pair and cross-coupled pair
device MIM pfet d dm g o3p s dt b vdd role input current {latch / 2} vds 1.2 vsb 1.2
device MIP pfet d dp g o3m s dt b vdd role input current {latch / 2} vds 1.2 vsb 1.2
device MXM nfet d dm g dp s vss b vss role latch current {latch / 2} vds 0.8 vsb 0
device MXP nfet d dp g dm s vss b vss role latch current {latch / 2} vds 0.8 vsb 0

# latch reset while clk is low
# Both latch nodes are pulled to vss with the tail switched off, so the
# latch and the gates that it drives draw no current in reset. At the
# rising edge the input pair charges the two nodes apart until the cross
# pair takes over and regenerates.
device MRM nfet d dm g rst s vss b vss role switch current 0 vds 0.05 vsb 0
device MRP nfet d dp g rst s vss b vss role switch current 0 vds 0.05 vsb 0

device MCN nfet d rst g clk s vss b vss role switch current 0 vds 0.05 vsb 0
device MCP pfet d rst g clk s vdd b vdd role switch current 0 vds 0.05 vsb 0

# precharged buffers of the latch nodes
# The winning node only climbs to the tail node, near 2 V, where a static
# inverter would conduct through both devices. Each buffer output is
# therefore precharged high while clk is low and pulled low in evaluation
# by a long NMOS, which barely conducts at the level where both nodes meet
# the cross pair's threshold.
device MIMN nfet d dmb g dm s vss b vss role switch current 0 vds 0.05 vsb 0
device MIMP pfet d dmb g clk s vdd b vdd role switch current 0 vds 0.05 vsb 0
device MIPN nfet d dpb g dp s vss b vss role switch current 0 vds 0.05 vsb 0
device MIPP pfet d dpb g clk s vdd b vdd role switch current 0 vds 0.05 vsb 0

# preamplifier reset, the NAND of the buffer outputs
# The preamplifiers are joined only once the latch has decided, so that the
# latch's input holds while it integrates.
device MZA nfet d zero g dmb s zs b vss role switch current 0 vds 0.05 vsb 0
device MZB nfet d zs g dpb s vss b vss role switch current 0 vds 0.05 vsb 0
device MZC pfet d zero g dmb s vdd b vdd role switch current 0 vds 0.05 vsb 0
device MZD pfet d zero g dpb s vdd b vdd role switch current 0 vds 0.05 vsb 0

# output latch: q is the NAND of dpb and qb, qb the NAND of dmb and q
device MQ1 pfet d q g dpb s vdd b vdd role switch current 0 vds 0.05 vsb 0
device MQ2 pfet d q g qb s vdd b vdd role switch current 0 vds 0.05 vsb 0
device MQ3 nfet d q g dpb s qa b vss role switch current 0 vds 0.05 vsb 0
device MQ4 nfet d qa g qb s vss b vss role switch current 0 vds 0.05 vsb 0
device MQB1 pfet d qb g dmb s vdd b vdd role switch current 0 vds 0.05 vsb 0
device MQB2 pfet d qb g q s vdd b vdd role switch current 0 vds 0.05 vsb 0
device MQB3 nfet d qb g dmb s qba b vss role switch current 0 vds 0.05 vsb 0
device MQB4 nfet d qba g q s vss b vss role switch current 0 vds 0.05 vsb 0

# output inverter
device MON nfet d cmp g qb s vss b vss role switch current 0 vds 0.05 vsb 0
device MOP pfet d cmp g qb s vdd b vdd role switch current 0 vds 0.05 vsb 0

# matched groups, one L and one finger width each
group nbias MB1 MB2 MB4 MK1M MK1P
group ptail MB3 MB5 MT1A MT1B MT2 MT3 MTL
group pair1 MA1 MA2 MN1 MN2
group pair2 MP2M MP2P
group pair3 MP3M MP3P
group load1 ML1M ML1P
group load2 ML2M ML2P
group load3 ML3M ML3P
group lpair MIM MIP
group cross MXM MXP

# choices, preferred value first
choose nbias gmid {8 6 10 12} L {2 4 8} wf {1 2}
choose ptail gmid {8 6 10 12} L {2 4} wf {1 2}
choose pair1 gmid {14 12 16 10} L {1 0.75 2 0.5} wf {4 10 2}
choose pair2 gmid {14 12 16 10} L {1 0.75 0.5 2} wf {4 2 10}
choose pair3 gmid {14 12 16 10} L {1 0.75 0.5 2} wf {4 2 10}
choose load1 gmid {4 3 6 8} L {4 2 8 1} wf {1 2}
choose load2 gmid {3 4 6} L {4 2 8 1} wf {1 2}
choose load3 gmid {3 4 6} L {4 2 8 1} wf {1 2}
choose lpair gmid {12 10 14 8} L {0.5 0.75} wf {2 4 1}
choose cross gmid {10 8 12 6} L {0.5 0.75 1} wf {1 2}

switch MZ1 ron 20e3 L {0.5} wf {1 2}
switch MZ2 ron 20e3 L {0.5} wf {1 2}
switch MZ3 ron 20e3 L {0.5} wf {1 2}
switch MZA ron 20e3 L {0.5} wf {1 2}
switch MZB ron 20e3 L {0.5} wf {1 2}
switch MZC ron 40e3 L {0.5} wf {1 2}
switch MZD ron 40e3 L {0.5} wf {1 2}
switch MTS ron 20e3 L {0.5} wf {1 2}
switch MRM ron 20e3 L {0.5} wf {1 2}
switch MRP ron 20e3 L {0.5} wf {1 2}
switch MCN ron 20e3 L {0.5} wf {1 2}
switch MCP ron 20e3 L {0.5} wf {1 2}
# The long buffer NMOS is sized at full gate drive, where it is several
# times stronger than at the winning node's level near 2 V.
switch MIMN ron 20e3 L {2} wf {1 2}
switch MIMP ron 40e3 L {0.5} wf {1 2}
switch MIPN ron 20e3 L {2} wf {1 2}
switch MIPP ron 40e3 L {0.5} wf {1 2}
switch MQ1 ron 20e3 L {0.5} wf {1 2}
switch MQ2 ron 20e3 L {0.5} wf {1 2}
switch MQ3 ron 20e3 L {0.5} wf {1 2}
switch MQ4 ron 20e3 L {0.5} wf {1 2}
switch MQB1 ron 20e3 L {0.5} wf {1 2}
switch MQB2 ron 20e3 L {0.5} wf {1 2}
switch MQB3 ron 20e3 L {0.5} wf {1 2}
switch MQB4 ron 20e3 L {0.5} wf {1 2}
switch MON ron 10e3 L {0.5} wf {1 2}
switch MOP ron 10e3 L {0.5} wf {1 2}

# currents at a corner
flow MB2 {mirror(MB1)}
flow MB3 {id(MB2)}
flow MB4 {mirror(MB1)}
flow MB5 {id(MB4)}
flow MT1A {mirror(MB3)}
flow MT1B {mirror(MB3)}
flow MT2 {mirror(MB3)}
flow MT3 {mirror(MB3)}
flow MTL {mirror(MB5)}
flow MA1 {id(MT1A) / 2}
flow MA2 {id(MT1A) / 2}
flow MN1 {id(MT1B) / 2}
flow MN2 {id(MT1B) / 2}
flow MP2M {id(MT2) / 2}
flow MP2P {id(MT2) / 2}
flow MP3M {id(MT3) / 2}
flow MP3P {id(MT3) / 2}
flow MK1M {mirror(MB1)}
flow MK1P {mirror(MB1)}
flow ML1M {id(MA1) + id(MN1) - id(MK1M)}
flow ML1P {id(MA2) + id(MN2) - id(MK1P)}
flow ML2M {id(MP2M)}
flow ML2P {id(MP2P)}
flow ML3M {id(MP3M)}
flow ML3P {id(MP3P)}
flow MIM {id(MTL) / 2}
flow MIP {id(MTL) / 2}
flow MXM {id(MIM)}
flow MXP {id(MIP)}

# node voltages, in order
# The preamplifiers and switches are predicted in reset (clk low). The
# latch devices are predicted at their regenerating bias, with clk high and
# both nodes balanced at the cross pair's level, because in reset they
# carry no current.
node rst {v(vdd)}
node ibias {vgs(MB1)}
node vbp {v(vdd) - vgs(MB3)}
node vbl {v(vdd) - vgs(MB5)}
node t1a {v(vmid) + vgs(MA2)}
node t1b {v(vcm) + vgs(MN1)}
node o1m {vgs(ML1M)}
node o1p {vgs(ML1P)}
node t2 {v(o1p) + vgs(MP2M)}
node o2m {vgs(ML2M)}
node o2p {vgs(ML2P)}
node t3 {v(o2p) + vgs(MP3M)}
node o3m {vgs(ML3M)}
node o3p {vgs(ML3P)}
node dt {v(o3p) + vgs(MIM)}
node ts {v(dt)}
node dm {vgs(MXM)}
node dp {vgs(MXP)}
node dmb {v(vdd)}
node dpb {v(vdd)}
node zero {v(vss)}
node zs {v(vss)}
node q {v(vdd)}
node qb {v(vss)}
node qa {v(vss)}
node qba {v(vss)}
node cmp {v(vdd)}

# switch levels in reset
# The output latch holds a high decision. The node inside each NAND stack
# floats below the supply, so its upper device is taken as open.
hold dm 0.0
hold dp 0.0
hold ts 3.3
hold dmb 3.3
hold dpb 3.3
hold zero 0.0
hold zs 0.0
hold q 3.3
hold qb 0.0
hold qa 3.3
hold qba 0.0
hold cmp 3.3

# preamplifier gains and poles
# Every node counts the extracted wiring of its own net, ground and
# coupling together.
figure gload1 {gm(ML1M) + gds(ML1M) + gds(MK1M) + gds(MA1) + gds(MN1)}
figure gload2 {gm(ML2M) + gds(ML2M) + gds(MP2M)}
figure gload3 {gm(ML3M) + gds(ML3M) + gds(MP3M)}
figure gain1 {(gm(MA1) + gm(MN1)) / (2 * fig(gload1))}
figure gain2 {gm(MP2M) / fig(gload2)}
figure gain3 {gm(MP3M) / fig(gload3)}
figure gain_db {20 * log10(fig(gain1) * fig(gain2) * fig(gain3))}
figure cnode1 {cgg(ML1M) + cdd(ML1M) + cdd(MK1M) + cgd(MK1M) + cdd(MA1) + cgd(MA1) + cdd(MN1) + cgd(MN1) + cgg(MP2P) + wire(o1m)}
figure cnode2 {cgg(ML2M) + cdd(ML2M) + cdd(MP2M) + cgd(MP2M) + cgg(MP3P) + wire(o2m)}
figure cnode3 {cgg(ML3M) + cdd(ML3M) + cdd(MP3M) + cgd(MP3M) + cgg(MIM) + wire(o3m)}
figure tau1 {fig(cnode1) / fig(gload1)}
figure tau2 {fig(cnode2) / fig(gload2)}
figure tau3 {fig(cnode3) / fig(gload3)}
figure pole1_mhz {1 / (2 * pi() * fig(tau1)) / 1e6}
figure pole2_mhz {1 / (2 * pi() * fig(tau2)) / 1e6}
figure pole3_mhz {1 / (2 * pi() * fig(tau3)) / 1e6}

# share of the final gain that each stage reaches in the clk-low half
# period, from its reset to the deciding edge
figure settle {(1 - exp(-cond(tsettle) / fig(tau1))) * (1 - exp(-cond(tsettle) / fig(tau2))) * (1 - exp(-cond(tsettle) / fig(tau3)))}

# latch input and latch nodes
# A falling decision is won by dm and a rising one by dp, whose wiring
# differs, so each node has its own capacitance.
figure vlatch {1e-3 * fig(gain1) * fig(gain2) * fig(gain3) * fig(settle)}
figure dlatch {min(gm(MIM) * fig(vlatch), id(MTL))}
figure clatch {cdd(MXM) + cgd(MXM) + cgg(MXP) + cdd(MRM) + cgd(MRM) + cdd(MIM) + cgd(MIM) + cgg(MIMN) + wire(dm)}
figure clatch_dp {cdd(MXP) + cgd(MXP) + cgg(MXM) + cdd(MRP) + cgd(MRP) + cdd(MIP) + cgd(MIP) + cgg(MIPN) + wire(dp)}
figure tau_latch_ns {fig(clatch) / gm(MXM) * 1e9}

# reset line
figure crst {cdd(MCN) + cgd(MCN) + cdd(MCP) + cgd(MCP) + cgg(MTS) + cgg(MRM) + cgg(MRP) + wire(rst)}
figure tclock {log(2) * rdrive(MCN) * fig(crst)}

# common climb of both latch nodes to the cross pair's threshold
# While clk is low the tail holds ts at vdd. At the edge that charge
# drains through the input pair into dt and both latch nodes with the time
# constant tshare, in parallel with the tail current, and it lifts the
# nodes several times faster than the tail alone. The climb ends where the
# two charges together reach qclimb. Two Newton steps from the initial
# rate solve that balance to within 3%.
figure cnode_ts {wire(ts) + cdd(MTL) + cgd(MTL) + cdd(MTS) + cgd(MTS)}
figure cnode_dt {wire(dt) + cdd(MTS) + cdd(MIM) + cdd(MIP) + cgg(MIM) - cgd(MIM) + cgg(MIP) - cgd(MIP)}
figure qclimb {(fig(clatch) + fig(clatch_dp)) * vth(MXM) + fig(cnode_dt) * (vgs(MIM) - vth(MIM))}
figure qtail {fig(cnode_ts) * (v(vdd) - v(ts))}
figure tshare {(fig(cnode_ts) + fig(cnode_dt)) / (gm(MIM) + gm(MIP))}
figure tint_start {fig(qclimb) / (id(MTL) + fig(qtail) / fig(tshare))}
figure tint_first {fig(tint_start) - (id(MTL) * fig(tint_start) + fig(qtail) * (1 - exp(-fig(tint_start) / fig(tshare))) - fig(qclimb)) / (id(MTL) + fig(qtail) / fig(tshare) * exp(-fig(tint_start) / fig(tshare)))}
figure tint {fig(tint_first) - (id(MTL) * fig(tint_first) + fig(qtail) * (1 - exp(-fig(tint_first) / fig(tshare))) - fig(qclimb)) / (id(MTL) + fig(qtail) / fig(tshare) * exp(-fig(tint_first) / fig(tshare)))}

# winner ramp until its buffer output reaches half the supply
# The winner keeps one slope through regeneration, on half the tail current
# and half the imbalance. The precharged buffer has no switching level. Its
# long NMOS conducts from its own threshold with a square-law current, whose
# factor follows from rdrive at full gate drive, and the buffer output
# crosses half the supply when the integrated current has removed half of
# its charge.
figure iwin {id(MIM) + fig(dlatch) / 2}
figure slope_dm {fig(iwin) / fig(clatch)}
figure slope_dp {fig(iwin) / fig(clatch_dp)}
figure cbuffer {cdd(MIMN) + cgd(MIMN) + cdd(MIMP) + cgd(MIMP) + cgg(MQB1) + cgg(MQB3) + cgg(MZA) + cgg(MZC) + wire(dmb)}
figure cbuffer_dp {cdd(MIPN) + cgd(MIPN) + cdd(MIPP) + cgd(MIPP) + cgg(MQ1) + cgg(MQ3) + cgg(MZB) + cgg(MZD) + wire(dpb)}
figure tbuffer_neg {(3 * fig(cbuffer) * v(vdd) * rdrive(MIMN) * (v(vdd) - vth(MIMN)) / fig(slope_dm)**2)**(1.0 / 3)}
figure tbuffer_pos {(3 * fig(cbuffer_dp) * v(vdd) * rdrive(MIPN) * (v(vdd) - vth(MIPN)) / fig(slope_dp)**2)**(1.0 / 3)}
figure tslew_neg {fig(tbuffer_neg) - (vth(MXP) - vth(MIMN)) / fig(slope_dm)}
figure tslew_pos {fig(tbuffer_pos) - (vth(MXM) - vth(MIPN)) / fig(slope_dp)}

# output latch and inverter
# A rising decision takes dpb down, q up, qb down through its NAND stack and
# cmp up. A falling one takes dmb down, qb up and cmp down. Each gate takes
# the square-law Sakurai-Newton delay, a share of its input's full-swing
# transition set by the threshold of the device that turns on, plus its
# load charged at that device's saturation current. The buffer output's
# transition is two thirds of tbuffer, and every later input's is its load
# charged at the saturation current of the gate before.
figure czero {cdd(MZA) + cdd(MZC) + cdd(MZD) + cgg(MZ1) + cgg(MZ2) + cgg(MZ3) + wire(zero)}
figure cq {cdd(MQ1) + cgd(MQ1) + cdd(MQ2) + cgd(MQ2) + cdd(MQ3) + cgd(MQ3) + cgg(MQB2) + cgg(MQB4) + wire(q)}
figure cqb {cdd(MQB1) + cgd(MQB1) + cdd(MQB2) + cgd(MQB2) + cdd(MQB3) + cgd(MQB3) + cgg(MQ2) + cgg(MQ4) + cgg(MON) + cgg(MOP) + wire(qb)}
figure ccmp {cond(cload) + cdd(MON) + cgd(MON) + cdd(MOP) + cgd(MOP) + wire(cmp)}
figure tq_rise {(0.5 - (1 - vth(MQ1) / v(vdd)) / 3) * fig(tbuffer_pos) / 1.5 + fig(cq) * v(vdd) * rdrive(MQ1) / (v(vdd) - vth(MQ1))}
figure tqb_fall {(0.5 - (1 - vth(MQB4) / v(vdd)) / 3) * 2 * fig(cq) * v(vdd) * rdrive(MQ1) / (v(vdd) - vth(MQ1)) + fig(cqb) * v(vdd) * (rdrive(MQB3) + rdrive(MQB4)) / (v(vdd) - vth(MQB4))}
figure tcmp_rise {(0.5 - (1 - vth(MOP) / v(vdd)) / 3) * 2 * fig(cqb) * v(vdd) * (rdrive(MQB3) + rdrive(MQB4)) / (v(vdd) - vth(MQB4)) + fig(ccmp) * v(vdd) * rdrive(MOP) / (v(vdd) - vth(MOP))}
figure tqb_rise {(0.5 - (1 - vth(MQB1) / v(vdd)) / 3) * fig(tbuffer_neg) / 1.5 + fig(cqb) * v(vdd) * rdrive(MQB1) / (v(vdd) - vth(MQB1))}
figure tcmp_fall {(0.5 - (1 - vth(MON) / v(vdd)) / 3) * 2 * fig(cqb) * v(vdd) * rdrive(MQB1) / (v(vdd) - vth(MQB1)) + fig(ccmp) * v(vdd) * rdrive(MON) / (v(vdd) - vth(MON))}
figure tgates_pos {fig(tq_rise) + fig(tqb_fall) + fig(tcmp_rise)}
figure tgates_neg {fig(tqb_rise) + fig(tcmp_fall)}

# decision time from the rising clock edge to cmp at vdd/2
figure decide_pos_ns {(fig(tclock) + fig(tint) + fig(tslew_pos) + fig(tgates_pos)) * 1e9}
figure decide_neg_ns {(fig(tclock) + fig(tint) + fig(tslew_neg) + fig(tgates_neg)) * 1e9}

# input-referred offset, one sigma, from each device's own threshold draw
# Pair devices shift the input by their threshold, and a load or sink by its
# current error over the pair's gm. Tails and the bias mirror move both
# sides alike. Each later stage divides by the gain ahead of it.
figure offset1 {sqrt(sigma_vt(MA1)**2 + sigma_vt(MA2)**2 + sigma_vt(MN1)**2 + sigma_vt(MN2)**2 + 2 * (gm(MK1M) * sigma_vt(MK1M) / gm(MA1))**2 + 2 * (gm(ML1M) * sigma_vt(ML1M) / gm(MA1))**2)}
figure offset2 {sqrt(2 * sigma_vt(MP2M)**2 + 2 * (gm(ML2M) * sigma_vt(ML2M) / gm(MP2M))**2) / fig(gain1)}
figure offset3 {sqrt(2 * sigma_vt(MP3M)**2 + 2 * (gm(ML3M) * sigma_vt(ML3M) / gm(MP3M))**2) / (fig(gain1) * fig(gain2))}
figure offsetl {sqrt(2 * sigma_vt(MIM)**2 + 2 * (gm(MXM) * sigma_vt(MXM) / gm(MIM))**2) / (fig(gain1) * fig(gain2) * fig(gain3))}
figure offset_mv {1e3 * sqrt(fig(offset1)**2 + fig(offset2)**2 + fig(offset3)**2 + fig(offsetl)**2)}

# supply current, bias input included
# The latch's tail flows only while clk is high. Every cycle also charges
# the reset line, one buffer output and the preamplifier reset line.
figure fclock {10e6}
figure idynamic {fig(fclock) * v(vdd) * (fig(crst) + fig(cbuffer) + fig(czero))}
figure idd_ua {(id(MB3) + id(MB5) + id(MT1A) + id(MT1B) + id(MT2) + id(MT3) + id(MTL) / 2 + fig(reference) + fig(idynamic)) * 1e6}

# The preamplifiers must steer most of the latch's tail current for 1 mV,
# because the clock edges kick the two latch nodes, whose wiring differs,
# by tens of mV. At 30 dB the extracted cell decided +1 mV low.
require preamp_gain {fig(gain_db)} >= {30}

# An offset shifts the integrator level at which every count stops, which
# the carried residue cancels from one conversion to the next. Ten mV a
# sigma keep four sigma within 2.5% of the 1.6 V output range.
require offset {10} >= {fig(offset_mv)}

# offset of the stages ahead at the second and third pairs, one sigma
ahead MP2M MP2P {fig(offset1) * fig(gain1)}
ahead MP3M MP3P {sqrt(fig(offset1)**2 + fig(offset2)**2) * fig(gain1) * fig(gain2)}

# The average supply current keeps 4 uA of the 25 uA bound for the
# extracted wiring.
require supply {21} >= {fig(idd_ua)}

# The winning latch node rises towards the latch's tail node, which must
# lie well above the buffers' threshold near half the supply.
require latch_swing {v(dt)} >= {v(vdd) / 2 + 0.3}

# Each stage settles to most of its gain in the clk-low half period.
require settling {fig(settle)} >= {0.75}

# preamplifier pairs common-centroid with a dummy at each end
centroid MA1 MA2
centroid MN1 MN2
centroid MP2M MP2P
centroid MP3M MP3P
centroid MIM MIP

# layout rows, bottom to top, with each latch node's devices placed as the
# mirror image of the other's
# The latch's switched PMOS row and the gate row sit below the latch pair,
# so that the pair's row lies next to the third stage's. With the pair next
# to its tail switch, and tracks then stacked in name order, the tail nodes
# ts and dt ran beside o3p and o3m and kicked them apart by tens of mV at
# every rising clock edge.
row nfet MB1 MB2 MB4 MK1M MK1P
row nfet ML1M ML1P ML2M ML2P ML3M ML3P
row nfet MZ1 MZ2 MZ3 MZA MZB
row nfet MCN MQ3 MQ4 MQB3 MQB4 MON
row nfet MIMN MRM MXM MXP MRP MIPN
row pfet MIMP MTS MIPP
row pfet MCP MZC MZD MQ1 MQ2 MQB1 MQB2 MOP
row pfet MIM MIP
row pfet MP3M MP3P
row pfet MP2M MP2P
row pfet MN1 MN2
row pfet MA1 MA2
row pfet MT2 MT3 MTL
row pfet MB3 MB5 MT1A MT1B
