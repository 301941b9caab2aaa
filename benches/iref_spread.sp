* dsm_iref operating point fixture for the mismatch check

* One copy of the reference sources at the trim code 8, I_REF+ steered
* into x and I_REF- into vcm.
.subckt iref_spread_fixture vdd vss
Iref vdd iref 300n
Xdut vdd vss iref x vcm sup sdn trim0 trim1 trim2 trim3 dsm_iref
Vx x vss 1.1
Vcm vcm vss 1.1
Vsup sup vss 3.3
Vsdn sdn vss 0
Vtrim0 trim0 vss 0
Vtrim1 trim1 vss 0
Vtrim2 trim2 vss 0
Vtrim3 trim3 vss 3.3
.ends iref_spread_fixture
