* dsm_conveyor regulation loop phase margin, with the electrode and with iin open

.param vcm=1.1

* supplies and bias
Vdd vdd 0 {vdd}
Vss vss 0 0
Ibias vdd ibias 0.5u

* conveyor with out held at vcm
Xdut vdd vss ibias iin sense out vcm dsm_conveyor
Vvcm vcm vss {vcm}
Vout out vcm 0

* loop broken at the sense gate
* The loop gain combines a voltage and a current injection at the break,
* because with iin open the sense gate's impedance is only about 27 times
* the iin node's at the crossing, which a voltage injection alone reads
* 2 to 3 deg high.
Vinj sense iin dc 0 ac 1
Iinj vss iin dc 0 ac 0

* electrode model, re at vcm
* R_S is raised to 1 Tohm for the case with iin open.
Rs iin we 10k
Cwe we re 400p
Rct we re 4.4meg
Vre re vss {vcm}

.control
set num_threads=1

* start from failing values
* Every case's plot is destroyed once it is read, so that a case whose
* analysis fails cannot read the plot of the case before.
compose case_rs values 10k 1e12
let case_pm_deg = vector(2)*0 + 1e30
let case_ugf_khz = vector(2)*0 + 1e30
let case_dc_db = vector(2)*0 + 1e30
let case_held = vector(2)*0
let k = 0

foreach case electrode open
  let resistance = case_rs[k]
  alter rs = $&resistance

  * hold check
  * A loop that lost its operating point can leave iin far from vcm while
  * the AC analysis still runs, so such a case gives no margin.
  op
  let hold_mv = (v(iin) - v(vcm))*1e3
  let case_held[k] = abs(hold_mv) lt 10
  echo "$case: iin sits $&hold_mv mV from vcm"
  destroy all

  * voltage injection
  alter vinj acmag = 1
  alter iinj acmag = 0
  ac dec 40 1 1e9
  set voltage_plot = $curplot
  let tv = -v(iin)/v(sense)

  * current injection
  alter vinj acmag = 0
  alter iinj acmag = 1
  ac dec 40 1 1e9
  let ix = -i(vinj)

  * loop gain L from both injections, phase unwrapped from 1 Hz
  * With Ti = (1 - ix)/ix, L = (Tv Ti - 1)/(Tv + Ti + 2) is written over a
  * common ix, because a gate that draws no current at all gives ix = 0,
  * where L is Tv.
  let loop = ({$voltage_plot}.tv*(1 - ix) - ix)/({$voltage_plot}.tv*ix + 1 + ix)
  let loop_db = db(loop)
  let loop_deg = 180/pi*cph(loop)
  let start_db = loop_db[0]
  let start_deg = loop_deg[0]
  let least_db = vecmin(loop_db)
  let case_dc_db[k] = start_db

  * skip a case whose analysis left no plot
  if case_dc_db[k] > 1e29
    echo "$case: the AC analysis left no results"
  else
    * find the first fall of |L| through 1
    * The crossing is sought only where one exists, because a failed measure
    * prints an error. A phase beyond 90 deg at 1 Hz is taken for a loop of
    * the wrong sign, whose phase starts near 180 deg and would read as a
    * wide margin. A loop with two poles below 1 Hz is refused alike.
    if case_held[k] > 0.5 & start_db > 0 & least_db < 0 & abs(start_deg) < 90
      meas ac case_ugf_hz when loop_db=0 fall=1 >> measures.txt
      meas ac case_lag_deg find loop_deg at=case_ugf_hz >> measures.txt
      let case_pm_deg[k] = 180 + case_lag_deg
      let case_ugf_khz[k] = case_ugf_hz/1e3
      echo "$case: |L| at 1 Hz $&start_db dB, phase $&start_deg deg, unity at $&case_ugf_hz Hz"
    else
      echo "$case: no margin, |L| at 1 Hz $&start_db dB, phase $&start_deg deg, least |L| $&least_db dB"
    end
  end
  destroy all
  alter vinj acmag = 1
  alter iinj acmag = 0
  let k = k + 1
end

* print each case that crossed
let k = 0
foreach case electrode open
  if case_pm_deg[k] < 1e29 & case_ugf_khz[k] < 1e29
    let pm_value = case_pm_deg[k]
    let ugf_value = case_ugf_khz[k]
    echo "pm_{$case}_deg = $&pm_value"
    echo "ugf_{$case}_khz = $&ugf_value"
  end
  let k = k + 1
end

* print the worse margin and the lesser DC loop gain
if case_pm_deg[0] < 1e29 & case_pm_deg[1] < 1e29
  let pm_worst = case_pm_deg[0]
  if case_pm_deg[1] < pm_worst
    let pm_worst = case_pm_deg[1]
  end
  echo "pm_deg = $&pm_worst"
else
  echo "phase margin not printed: a case gave no margin"
end
if case_dc_db[0] < 1e29 & case_dc_db[1] < 1e29
  let dc_least = case_dc_db[0]
  if case_dc_db[1] < dc_least
    let dc_least = case_dc_db[1]
  end
  echo "dc_loop_db = $&dc_least"
end
.endc

.end
