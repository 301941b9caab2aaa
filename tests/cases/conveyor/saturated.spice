* stand-in that holds iin within 200 nA only
* Past 10 mV the holding current steps to 1 uA, so that a current between
* 200 nA and 1 uA has no operating point.

.subckt dsm_conveyor vdd vss ibias iin sense out vcm
Rbias ibias vss 1meg
Vhold iin held 0
Bhold held vcm i = abs(v(held,vcm)) < 10m ? v(held,vcm)/50k : (v(held,vcm) > 0 ? 1u : -1u)
Fout vdd out vhold 1
.ends dsm_conveyor
