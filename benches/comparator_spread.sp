* dsm_comparator operating point fixture for the mismatch check

* One copy of the comparator with a balanced input at the integrator's
* levels and clk high, so that the latch's tail, which is switched off
* while clk is low, carries its current. Each copy's latch decides on its
* own mismatch, which leaves the compared tails, sink and mirror in
* saturation either way.
.subckt comparator_spread_fixture vdd vss
Ibias vdd ibias 0.5u
Xdut vdd vss ibias out x vmid vcm clk cmp dsm_comparator
Vout out vss 1.65
Vx x vss 1.1
Vmid vmid vss 1.65
Vcm vcm vss 1.1
Vclk clk vss 3.3
.ends comparator_spread_fixture
