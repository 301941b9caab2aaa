* dsm_iref stand-in with set currents, trim step and temperature slopes

.subckt dsm_iref vdd vss iref x vcm sup sdn trim0 trim1 trim2 trim3

* reference pin into a resistor, its current sensed
Vsense iref reference 0
Rreference reference vss 1meg

* code of the trim pins
Bcode code vss v = (v(trim0) > v(vdd)/2 ? 1 : 0) + (v(trim1) > v(vdd)/2 ? 2 : 0)
+ + (v(trim2) > v(vdd)/2 ? 4 : 0) + (v(trim3) > v(vdd)/2 ? 8 : 0)

* kit device at 1 uA, whose gate voltage can move I_REF+
Igate vdd gate 1u
Xgate gate gate vss vss sky130_fd_pr__nfet_g5v0d10v5 l=2 w=4 nf=1

* source currents as ratios of the reference
Bplus plus vss v = ({stand_plus} + {stand_gate_slope}*(v(gate) - {stand_gate_level}))
+ *(1 + {stand_plus_slope}*(temper - 27))*(1 + {stand_supply_slope}*(v(vdd) - 3.3))
Bminus minus vss v = ({stand_minus} + {stand_step}*(v(code) - 8))*(1 + {stand_minus_slope}*(temper - 27))

* steering into x or vcm
Bplus_x vdd x i = v(sup) > v(vdd)/2 ? i(vsense)*v(plus) : 0
Bplus_vcm vdd vcm i = v(sup) > v(vdd)/2 ? 0 : i(vsense)*v(plus)
Bminus_x x vss i = v(sdn) > v(vdd)/2 ? i(vsense)*v(minus) : 0
Bminus_vcm vcm vss i = v(sdn) > v(vdd)/2 ? 0 : i(vsense)*v(minus)

* operating point that fails with sup low or trim0 high when asked to
* The logarithm of a negative number stops every method of the op.
Bcheck check vss v = ln(v(vdd)/2 - {stand_fail_sup}*(v(vdd) - v(sup)) - {stand_fail_trim0}*v(trim0))
.ends dsm_iref
