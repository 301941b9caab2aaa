* stand-in under another subcircuit name

.subckt dsm_conveyer vdd vss ibias iin sense out vcm
Rbias ibias vss 1meg
Rhold iin held 700
Vhold held vcm 0
Fout vdd out vhold 1
.ends dsm_conveyer
