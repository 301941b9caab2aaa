* dsm_ota operating point for the sizing benchmark

* corner, netlist and load, written per run
.include header.spice

.param vcm=1.1 vmid=1.65

* supplies and bias
Vdd vdd 0 {vdd}
Vss vss 0 0
Ibias vdd ibias 0.5u

* amplifier with out held at vmid and both inputs at vcm
Xdut vdd vss ibias inp inn out chop dsm_ota
Vchop chop vss 0
Vinp inp vss {vcm}
Vshift out inn {vmid-vcm}
Cload out vss {cload}

.control
set num_threads=1
op
let idd_ua = -i(vdd)*1e6
echo "bench idd_ua $&idd_ua"
.endc

.end
