* dsm_comparator stand-in without the stage node o2p

.param stand_offset=5m stand_gain=100 stand_sense=1 stand_tau=10n
.param stand_i1m=2u stand_i1p=2u stand_i2m=1u stand_i3=1u

.subckt dsm_comparator vdd vss ibias out x vmid vcm clk cmp

* decision input less the offset
Bdecision d vss v = v(out) - v(vmid) - v(x) + v(vcm) - {stand_offset}
Rbias ibias vss 1meg

* first and second stages, the second without its p side
I1m vdd o1m {stand_i1m}
I1p vdd o1p {stand_i1p}
XL1M o1m o1m vss vss sky130_fd_pr__nfet_g5v0d10v5 l={stand_load1_l} w={stand_load1_w} nf={stand_load1_nf} mult={stand_load1_m} m={stand_load1_m}
XL1P o1p o1p vss vss sky130_fd_pr__nfet_g5v0d10v5 l={stand_load1_l} w={stand_load1_w} nf={stand_load1_nf} mult={stand_load1_m} m={stand_load1_m}
I2m vdd o2m {stand_i2m}
XL2M o2m o2m vss vss sky130_fd_pr__nfet_g5v0d10v5 l={stand_load2_l} w={stand_load2_w} nf={stand_load2_nf} mult={stand_load2_m} m={stand_load2_m}

* third stage, a 1 V swing about a load copy at stand_i3
I3 vdd o3 {stand_i3}
XL3 o3 o3 vss vss sky130_fd_pr__nfet_g5v0d10v5 l={stand_load3_l} w={stand_load3_w} nf={stand_load3_nf} mult={stand_load3_m} m={stand_load3_m}
Bo3p o3p vss v = v(o3) + 0.5*tanh({stand_gain}*v(d))
Bo3m o3m vss v = v(o3) - 0.5*tanh({stand_gain}*v(d))

* decision taken at the rising clk edge
* The master follows the input's sign while clk is low and the slave takes
* it at the edge. The delay network then makes cmp cross vdd/2 after
* stand_tau*ln(2), with the bench's 10 fF counted in the capacitance.
Bsign sign vss v = {vdd/2}*(1 + {stand_sense}*tanh(v(d)/10u))
Bclock_bar clock_bar vss v = {vdd} - v(clk)
Smaster sign master clock_bar vss hold
Cmaster master vss 1p
Emaster master_buffered vss master vss 1
Sslave master_buffered slave clk vss hold
Cslave slave vss 1p
Eslave slave_buffered vss slave vss 1
Rdelay slave_buffered cmp 10k
Cdelay cmp vss {stand_tau/10k - 10f}
.model hold sw vt={vdd/2} vh=0 ron=1 roff=1e12
.ends dsm_comparator
