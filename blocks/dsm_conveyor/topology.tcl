# dsm_conveyor regulated common-gate current conveyor

block dsm_conveyor
ports vdd vss ibias iin sense out vcm
supply vdd
ground vss
reference ibias 0.5e-6

# pins at the levels that the channel holds
# sense is the regulation amplifier's gate, which the channel joins to iin
# at the electrode, and out sits at the integrator's virtual ground or vcm.
pin vdd 3.3
pin vss 0.0
pin iin 1.1
pin sense 1.1
pin out 1.1
pin vcm 1.1

# The cell was sized with this allowance, drawn and extracted, and its
# extracted iin carries 142 fF, so the re-size with its drawn wiring is due.
wiring flat 20e-15

# standing currents in multiples of ibias, chosen by the search
# sink flows from iin through MCN and spill from out through MCP, and each
# must stay above the 300 nA full scale of either sign. Both step in the
# source leg's 0.2 ibias, so every mirror ratio stays a whole number of leg
# units and the standing currents cancel by their finger counts.
branch sink start 1 values {0.8 1 1.2 1.4 1.6}
branch spill start 0.8 values {0.8 1 1.2 1.4}

# bias diode and its mirror outputs
device MB0 nfet d ibias g ibias s vss b vss role mirror current 1 vds 0.8 vsb 0
device MSK1 nfet d iin g ibias s vss b vss role sink current {sink} vds 1.2 vsb 0
device MSK2 nfet d out g ibias s vss b vss role sink current {spill} vds 1.2 vsb 0
device MNP nfet d vbp g ibias s vss b vss role mirror current 0.2 vds 1.65 vsb 0

# source of sink plus spill into d
device MPD pfet d vbp g vbp s vdd b vdd role mirror current 0.2 vds 1.2 vsb 0
device MSRC pfet d d g vbp s vdd b vdd role mirror current {sink + spill} vds 0.8 vsb 0
device MPT pfet d vbt g vbp s vdd b vdd role mirror current 0.2 vds 2.4 vsb 0

# amplifier tail and its own diode
# The tail sits near 0.2 V at ss_cold, one gate voltage of the input pair
# below vcm, so it mirrors a diode in weak inversion instead of the strong
# inversion stacks, which leaves it a saturation voltage near 0.1 V. It is
# held at 0.3 ibias, because a larger tail took the amplifier's bandwidth
# past what the loop with iin open allows and its node below that headroom.
device MBT nfet d vbt g vbt s vss b vss role mirror current 0.2 vds 0.8 vsb 0
device MTL nfet d tail g vbt s vss b vss role tail current 0.3 vds 0.2 vsb 0

# regulation amplifier, sense inverting and g1 its output
device MIN1 nfet d mir g vcm s tail b vss role input current 0.15 vds 1.65 vsb 0.4
device MIN2 nfet d g1 g sense s tail b vss role input current 0.15 vds 1.65 vsb 0.4
device MLD1 pfet d mir g mir s vdd b vdd role load current 0.15 vds 1.2 vsb 0
device MLD2 pfet d g1 g mir s vdd b vdd role load current 0.15 vds 1.2 vsb 0

# common-gate pair
# MCN's source holds iin, and MCP's gate at vcm sets d one gate voltage
# above it, which leaves MCN and MSRC their headroom.
device MCN nfet d d g g1 s iin b vss role cascode current {sink} vds 1.2 vsb 1.2
device MCP pfet d out g vcm s d b vdd role cascode current {spill} vds 1.2 vsb 1.2

# compensation at g1
# MCC is a gate capacitor, an NMOS with its drain, source and body at vss
# under g1, so its channel is inverted at every corner. It is declared as a
# switch, sized from the low-VDS rows for an on-resistance, because the
# sizer has no capacitor statement. With iin open MCN's gate follows its
# source, so only a capacitance to ground holds the amplifier's bandwidth.
device MCC nfet d vss g g1 s vss b vss role switch current 0 vds 0.05 vsb 0

# matched groups
group nmir MB0 MSK1 MSK2 MNP
group pmir MPD MSRC MPT
group ntail MBT MTL
group pair MIN1 MIN2
group pload MLD1 MLD2

# choices, preferred value first
# The mirrors run in strong inversion as stacks of 20 um units, so that the
# standing currents' difference, which the channel integrates as electrode
# current, is a small multiple of the threshold draw.
choose nmir gmid {5 4 6 8} L {20} wf {2 1} stack {8 4 2}
choose pmir gmid {5 4 6 8} L {20} wf {2 1} stack {8 4 2}
choose ntail gmid {16 18 14} L {4 8 2} wf {2 4 1}
choose pair gmid {20 18 16} L {2 1 4} wf {10 4 2}
choose pload gmid {12 10 14} L {4 2 8} wf {2 1}
choose MCN gmid {20 16 18} L {1 2 4} wf {10 4 2}
choose MCP gmid {16 14 18 20} L {1 2 4} wf {10 4 2}

switch MCC ron 100e3 L {8} wf {4}

# currents at a corner
flow MSK1 {mirror(MB0)}
flow MSK2 {mirror(MB0)}
flow MNP {mirror(MB0)}
flow MPT {mirror(MPD)}
flow MBT {id(MPT)}
flow MTL {mirror(MBT)}
flow MPD {id(MNP)}
flow MSRC {mirror(MPD)}
flow MIN1 {id(MTL) / 2}
flow MIN2 {id(MTL) / 2}
flow MLD1 {id(MIN1)}
flow MLD2 {id(MIN2)}
flow MCN {id(MSK1)}
flow MCP {id(MSRC) - id(MSK1)}

# node voltages, in order
node ibias {vgs(MB0)}
node vbp {v(vdd) - vgs(MPD)}
node vbt {vgs(MBT)}
node d {v(vcm) + vgs(MCP)}
node g1 {v(iin) + vgs(MCN)}
node tail {v(vcm) - vgs(MIN1)}
node mir {v(vdd) - vgs(MLD1)}

# electrode model of the loop bench
figure rs {10e3}
figure cwe {400e-12}

# regulation amplifier and follower
# MCN follows g1 onto iin with its body effect, and the mirror half of the
# amplifier's signal sees a pole and a zero at twice its frequency.
figure gfollow {gm(MCN) + gmb(MCN)}
figure gamp {gds(MIN2) + gds(MLD2)}
figure gain1 {gm(MIN2) / fig(gamp)}
figure cg1 {cgg(MCC) + cgg(MCN) + cdd(MIN2) + cgd(MIN2) + cdd(MLD2) + cgd(MLD2) + wire(g1)}
figure cmir {cgg(MLD1) + cgg(MLD2) + cdd(MIN1) + cgd(MIN1) + cdd(MLD1) + wire(mir)}
figure ciin {cgg(MCN) - cgd(MCN) + cdd(MCN) + cdd(MSK1) + cgd(MSK1) + cgg(MIN2) + wire(iin)}
figure pole1_hz {fig(gamp) / (2 * pi() * fig(cg1))}
figure gbw_hz {gm(MIN2) / (2 * pi() * fig(cg1))}
figure mirror_hz {gm(MLD1) / (2 * pi() * fig(cmir))}
figure follow_hz {fig(gfollow) / (2 * pi() * fig(ciin))}

# input resistance at 1 kHz
figure rin_ohm {1 / (fig(gfollow) * (1 + fig(gain1) / hypot(1, 1e3 / fig(pole1_hz))))}

# loop with iin open
# The follower passes gm over gm + gmb of g1 onto iin, so the loop crosses
# at that share of the amplifier's gain-bandwidth. MCN's gate then follows
# its source, so its gate capacitance but the overlap to d is taken out of
# g1's by that share.
figure cg1_open {fig(cg1) - (cgg(MCN) - cgd(MCN)) * gm(MCN) / fig(gfollow)}
figure ugf_open_hz {gm(MIN2) / (2 * pi() * fig(cg1_open)) * gm(MCN) / fig(gfollow)}
figure pm_open_deg {90 - 180 / pi() * (atan(fig(ugf_open_hz) / fig(mirror_hz)) - atan(fig(ugf_open_hz) / (2 * fig(mirror_hz))) + atan(fig(ugf_open_hz) / fig(follow_hz)))}

# loop with the electrode
# Above the 40 kHz zero of rs and cwe only gm rs / (1 + gfollow rs) of g1
# reaches iin. The crossing solves gbw |F(f)| = f by two fixed-point steps
# from that share, where F is the follower into rs in series with cwe.
figure share_e {gm(MCN) * fig(rs) / (1 + fig(gfollow) * fig(rs))}
figure react0 {1 / (2 * pi() * fig(gbw_hz) * fig(share_e) * fig(cwe))}
figure ugf_e1_hz {fig(gbw_hz) * gm(MCN) * hypot(fig(rs), fig(react0)) / hypot(1 + fig(gfollow) * fig(rs), fig(gfollow) * fig(react0))}
figure react1 {1 / (2 * pi() * fig(ugf_e1_hz) * fig(cwe))}
figure ugf_electrode_hz {fig(gbw_hz) * gm(MCN) * hypot(fig(rs), fig(react1)) / hypot(1 + fig(gfollow) * fig(rs), fig(gfollow) * fig(react1))}
figure react2 {1 / (2 * pi() * fig(ugf_electrode_hz) * fig(cwe))}
figure lag_e_deg {180 / pi() * (atan(fig(react2) / fig(rs)) - atan(fig(gfollow) * fig(react2) / (1 + fig(gfollow) * fig(rs))))}
figure pm_electrode_deg {90 - fig(lag_e_deg) - 180 / pi() * (atan(fig(ugf_electrode_hz) / fig(mirror_hz)) - atan(fig(ugf_electrode_hz) / (2 * fig(mirror_hz))))}
figure pm_deg {min(fig(pm_open_deg), fig(pm_electrode_deg))}

# transfer error at -300 nA
# The only current that moves with the signal is MSRC's, through its output
# conductance, because d follows MCP's gate voltage. MCP runs in weak
# inversion, so d falls by ln(I / (I - 300 nA)) over its gm/ID when the
# electrode current takes 300 nA out of it.
figure transfer_err_pct {100 * gds(MSRC) * log(id(MCP) / (id(MCP) - 300e-9)) / (gm(MCP) / id(MCP)) / 300e-9}

# offset at zero electrode current, one sigma
# The bias diode's draw moves every standing current in proportion, so it
# cancels in sink + spill - source. Each other device's threshold draw moves
# its own share.
figure offset_na {1e9 * sqrt((gm(MSRC) * sigma_vt(MSRC))**2 + (gm(MSRC) * sigma_vt(MPD))**2 + (id(MSRC) * gm(MNP) / id(MNP) * sigma_vt(MNP))**2 + (gm(MSK1) * sigma_vt(MSK1))**2 + (gm(MSK2) * sigma_vt(MSK2))**2)}

# supply current, bias input included
figure idd_ua {(id(MSRC) + id(MPD) + id(MPT) + id(MLD1) + id(MLD2) + fig(reference)) * 1e6}

# rows of signoff/channel.toml with their design margins
# conveyor_rin, at most 1 kohm; conveyor_transfer, at most 0.5%;
# conveyor_pm, at least 60 deg; conveyor_supply, at most 2 uA. The phase
# margins read within 6 deg of conveyor_pm on the sized schematics, in both
# senses, so the bench is the gate and the rule keeps only 2 deg.
require rin {800} >= {fig(rin_ohm)}
require transfer {0.4} >= {fig(transfer_err_pct)}
require phase_margin {fig(pm_deg)} >= {62}
require supply {1.8} >= {fig(idd_ua)}

# Each common-gate device keeps 50 nA at full scale of either sign.
require full_scale_n {id(MCN) - 300e-9} >= {50e-9}
require full_scale_p {id(MCP) - 300e-9} >= {50e-9}

# The offset sigma stays within 1% of full scale, the channel's own
# subtraction taking the rest.
require offset {3} >= {fig(offset_na)}

# matched layout
centroid MIN1 MIN2
centroid MLD1 MLD2
interdigitate MB0 MSK1 MSK2 MNP
interdigitate MPD MSRC MPT

# layout rows, bottom to top
row nfet MB0 MSK1 MSK2 MNP
row nfet MBT MTL MIN1 MIN2 MCN MCC
row pfet MLD1 MLD2 MCP
row pfet MPD MSRC MPT
