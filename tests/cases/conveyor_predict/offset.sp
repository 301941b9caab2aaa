* dsm_conveyor output offset at zero electrode current

.param vcm=1.1

* supplies and bias
Vdd vdd 0 {vdd}
Vss vss 0 0
Ibias vdd ibias 0.5u

* conveyor as in the channel, sense joined to iin, iin left open
Xdut vdd vss ibias iin iin out vcm dsm_conveyor

* reference and out held at vcm
* i(vout) is the current that leaves out, as in conveyor_transfer.sp.
Vvcm vcm vss {vcm}
Vout out vcm 0

.control
set num_threads=1

* solve the operating point and print the offset
op
let offset_na = i(vout)*1e9
echo "offset_na = $&offset_na"
.endc

.end
