* dsm_comparator operating point fixture for the mismatch check

* One copy of the comparator with a balanced input at the integrator's
* levels and clk low, so that the latch's tail current flows through the
* reset switches and no copy's latch can settle to either side.
.subckt comparator_spread_fixture vdd vss
Ibias vdd ibias 0.5u
Xdut vdd vss ibias out x vmid vcm clk cmp dsm_comparator
Vout out vss 1.65
Vx x vss 1.1
Vmid vmid vss 1.65
Vcm vcm vss 1.1
Vclk clk vss 0
.ends comparator_spread_fixture
