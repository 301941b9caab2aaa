* dsm_ota supply current, bias input included

.param vcm=1.1 vmid=1.65

* supplies and bias
* The bias source hangs on vdd, so the supply current already contains it.
Vdd vdd 0 {vdd}
Vss vss 0 0
Ibias vdd ibias 0.5u

* amplifier with out held at vmid and both inputs at vcm
Xdut vdd vss ibias inp inn out dsm_ota
Vinp inp vss {vcm}
Vshift out inn {vmid-vcm}

.control
set num_threads=1
op
let idd = -i(vdd)*1e6
echo "idd_ua = $&idd"
.endc

.end
