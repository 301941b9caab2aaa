* dsm_ota open-loop gain, unity-gain frequency and phase margin, 5 pF load

.param vcm=1.1 vmid=1.65

* supplies and bias
Vdd vdd 0 {vdd}
Vss vss 0 0
Ibias vdd ibias 0.5u

* amplifier and load
Xdut vdd vss ibias inp inn out chop dsm_ota

* chopper phase, held static for the AC analysis
Vchop chop vss 0
Cload out vss 5p

* input at vcm with the AC drive
Vinp inp vss dc {vcm} ac 1

* DC feedback from out to inn
* The 0.55 V shift holds out at vmid with both inputs at vcm, and the
* 1 Gohm, 1 F filter puts this loop's crossing below 1 uHz, so the sweep
* sees the open-loop gain. A unity buffer drives the filter, because the
* 1 Gohm alone would load the output as much as the OTA's own resistance.
Ebuffer buffered vss out vss 1
Vshift buffered shifted {vmid-vcm}
Rfeed shifted inn 1e9
Cfeed inn vss 1

* Keep ngspice's default Sparse solver. On the cell drawn with the ground
* column beside the pairs' columns, KLU's operating point failed at every
* corner and fell back to a transient that left the chopped phase pinned
* (gain -97 dB at tt), while Sparse solves it in about 16 s a run.
.options keepopinfo

.control
set num_threads=1

let gain_worst = 1e30
let ugf_worst = 1e30
let pm_worst = 1e30
let idd_worst = -1e30

* measure every chopper phase and keep the worst
* The measures of each phase go to a file in the run folder, so that only
* the worst of the phases is printed under a figure name.
foreach phase 0 1
  let chop_level = $phase * @vdd[dc]
  alter vchop dc = $&chop_level
  ac dec 40 0.01 1e9

  * read the supply current of the analysis's own operating point
  * keepopinfo leaves that point in a plot just before the AC plot, so no
  * second operating point is solved. A vector belongs to its plot, so the
  * value crosses back as text, which starts at a failing value in case the
  * plot lacks the current.
  set idd_text = 1e30
  setplot previous
  let op_idd_ua = -i(vdd)*1e6
  set idd_text = "$&op_idd_ua"
  setplot next
  let phase_idd_ua = $idd_text

  let lag = 180/pi*cph(v(out))

  * Start every measure at a failing value, so that a measure that fails
  * cannot leave a passing figure behind.
  let phase_gain_db = -1e30
  let phase_ugf_hz = -1e30
  let phase_lag_deg = -1e30
  meas ac phase_gain_db find vdb(out) at=0.1 >> measures.txt
  meas ac phase_ugf_hz when vdb(out)=0 cross=1 >> measures.txt
  meas ac phase_lag_deg find lag at=$&phase_ugf_hz >> measures.txt
  let phase_pm_deg = 180 + phase_lag_deg
  echo "phase $phase: gain $&phase_gain_db dB, ugf $&phase_ugf_hz Hz, pm $&phase_pm_deg deg, idd $&phase_idd_ua uA"
  if phase_gain_db < gain_worst
    let gain_worst = phase_gain_db
  end
  if phase_ugf_hz < ugf_worst
    let ugf_worst = phase_ugf_hz
  end
  if phase_pm_deg < pm_worst
    let pm_worst = phase_pm_deg
  end
  if phase_idd_ua > idd_worst
    let idd_worst = phase_idd_ua
  end
end

let ugf_worst_mhz = ugf_worst/1e6
echo "gain_db = $&gain_worst"
echo "ugf_mhz = $&ugf_worst_mhz"
echo "pm_deg = $&pm_worst"
echo "idd_ua = $&idd_worst"
.endc

.end
