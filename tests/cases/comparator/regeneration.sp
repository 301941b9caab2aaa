* dsm_comparator latch regeneration time constant at tt

* corner, temperature, supply and netlist, written by the test
.include header.spice
.param vcm=1.1 vmid=1.65

Vdd vdd 0 {vdd}
Vss vss 0 0
Ibias vdd ibias 0.5u
* A 20 uV input leaves the latch a small imbalance, so that most of the
* spread from 0.1 V to 0.4 V is regeneration.
Vout out vss {vmid + 20u}
Vx x vss {vcm}
Vmid vmid vss {vmid}
Vcm vcm vss {vcm}
Vclk clk vss pulse(0 {vdd} 50n 0.5n 0.5n 49.5n 100n)
Xdut vdd vss ibias out x vmid vcm clk cmp dsm_comparator
Ccmp cmp vss 10f

* The prediction counts 40 fF of wiring on each latch node, which the
* schematic lacks, so the deck adds it.
Cwire_m xdut.dm vss 40f
Cwire_p xdut.dp vss 40f

.control
* resolve the first decision
tran 0.01n 80n
let spread = v(xdut.dp) - v(xdut.dm)
meas tran low_time when spread=0.1 rise=1 from=50n
meas tran high_time when spread=0.4 rise=1 from=50n
* time constant of the exponential growth
let tau_ns = (high_time - low_time) / ln(4) * 1e9
echo "tau_ns = $&tau_ns"
.endc
.end
