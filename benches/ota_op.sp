* dsm_ota supply current, bias input included

.param vcm=1.1 vmid=1.65

* supplies and bias
* The bias source hangs on vdd, so the supply current already contains it.
Vdd vdd 0 {vdd}
Vss vss 0 0
Ibias vdd ibias 0.5u

* amplifier with out held at vmid and both inputs at vcm
Xdut vdd vss ibias inp inn out chop dsm_ota
Vchop chop vss 0
Vinp inp vss {vcm}
Vshift out inn {vmid-vcm}

* solve with KLU
* KLU is several times faster than Sparse in the operating point of the
* extracted cell, with equal figures.
.options klu

.control
set num_threads=1

* both chopper phases, the larger current counts
let idd_worst = -1e30
foreach phase 0 1
  let chop_level = $phase * @vdd[dc]
  alter vchop dc = $&chop_level
  op
  let idd_phase = -i(vdd)*1e6
  echo "phase $phase: idd $&idd_phase uA"
  if idd_phase > idd_worst
    let idd_worst = idd_phase
  end
end
echo "idd_ua = $&idd_worst"
.endc

.end
