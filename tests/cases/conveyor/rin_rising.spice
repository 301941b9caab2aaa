* stand-in whose input impedance rises with frequency
* The 111.4 mH in series with 700 ohm reads 990 ohm at 1 kHz, as a
* regulation loop whose gain falls with frequency would.
.param stand_rin=700 stand_inductance=111.4m

.subckt dsm_conveyor vdd vss ibias iin sense out vcm
Rbias ibias vss 1meg
Iquiescent vdd vss 6u
Rhold iin series {stand_rin}
Lhold series held {stand_inductance}
Vhold held vcm 0
Fout vdd out vhold 1
.ends dsm_conveyor
