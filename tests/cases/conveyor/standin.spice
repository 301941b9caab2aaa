* dsm_conveyor stand-in with set input resistance, gain errors and offset

.subckt dsm_conveyor vdd vss ibias iin sense out vcm

* bias input and quiescent supply
Rbias ibias vss 1meg
Iquiescent vdd vss {stand_quiescent}

* iin held at vcm through stand_rin
Rhold iin held {stand_rin}
Vhold held vcm 0

* conveyed current, with its own gain error on each sign and the offset
Bout vdd out i = {stand_offset} + i(vhold)*(1 + {stand_gain_positive}*u(i(vhold)) + {stand_gain_negative}*u(-i(vhold)))
.ends dsm_conveyor
