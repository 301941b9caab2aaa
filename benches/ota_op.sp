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

* Keep ngspice's default Sparse solver. On the cell drawn with the ground
* column beside the pairs' columns, KLU's operating point failed at every
* corner and fell back to a transient (9.235 uA at tt against 9.178 uA
* from Sparse), while Sparse solves it in about 11 s a run.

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
