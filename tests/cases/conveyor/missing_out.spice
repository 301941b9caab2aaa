* stand-in without the out port

.subckt dsm_conveyor vdd vss ibias iin sense vcm
Rbias ibias vss 1meg
Rhold iin vcm 700
.ends dsm_conveyor
