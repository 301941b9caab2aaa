* dsm_comparator preamplifier balance by a swept decision input

.param vcm=1.1 vmid=1.65 xshift=7.5m

* supplies and bias
Vdd vdd 0 {vdd}
Vss vss 0 0
Ibias vdd ibias 0.5u

* comparator held in reset
Xdut vdd vss ibias out x vmid vcm clk cmp dsm_comparator
Cload cmp vss 10f
Vclk clk vss 0

* reference inputs, x shifted by I_REF
Vvcm vcm vss {vcm}
Vvmid vmid vss {vmid}
Vx x vss {vcm+xshift}

* decision voltage on top of the x shift
Vshift shifted vmid {xshift}
Vdecide out shifted 0

.control
set num_threads=1
let coarse = 1
let fine_from = 0
let fine_to = 0
let crossing = 1

* sweep 20 mV each way in 1 mV steps
dc vdecide -20m 20m 1m
let o3_difference = v(xdut.o3p) - v(xdut.o3m)
meas dc coarse when o3_difference=0 cross=1

* sweep 1 mV each way of the coarse crossing in 10 uV steps
let fine_from = coarse - 1m
let fine_to = coarse + 1m
dc vdecide $&fine_from $&fine_to 10u

* find where o3p crosses o3m
let o3_difference = v(xdut.o3p) - v(xdut.o3m)
meas dc crossing when o3_difference=0 cross=1
let swept_mv = crossing*1e3
echo "swept_mv = $&swept_mv"
.endc

.end
