* dsm_comparator latch regeneration time constant at tt

* corner, temperature, supply and netlist, written by the test
.include header.spice
.param vcm=1.1 vmid=1.65

Vdd vdd 0 {vdd}
Vss vss 0 0
Ibias vdd ibias 0.5u
* A 20 uV input leaves the latch a small imbalance, so that most of the
* spread from 0.1 V to 0.4 V is regeneration. The unequal wiring of dm and
* dp may outweigh it, so the spread is taken in either sense.
Vout out vss {vmid + 20u}
Vx x vss {vcm}
Vmid vmid vss {vmid}
Vcm vcm vss {vcm}
Vclk clk vss pulse(0 {vdd} 50n 0.5n 0.5n 49.5n 100n)
Xdut vdd vss ibias out x vmid vcm clk cmp dsm_comparator
Ccmp cmp vss 10f

* The schematic lacks the drawn wiring of the latch nodes, so the deck adds
* it from the block's wiring.txt, with the coupling of dm to dp between the
* two nodes as drawn. The prediction counts each node's total to ground.
Cwire_m xdut.dm vss {wire_dm - couple_latch}
Cwire_p xdut.dp vss {wire_dp - couple_latch}
Ccouple xdut.dm xdut.dp {couple_latch}

.control
* resolve the first decision
tran 0.01n 80n
let spread = abs(v(xdut.dp) - v(xdut.dm))
meas tran low_time when spread=0.1 rise=1 from=50n
meas tran high_time when spread=0.4 rise=1 from=50n
* time constant of the exponential growth
let tau_ns = (high_time - low_time) / ln(4) * 1e9
echo "tau_ns = $&tau_ns"
.endc
.end
