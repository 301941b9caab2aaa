* dsm_ota start-up from a supply ramp, unity feedback, 5 pF load

.param vcm=1.1 vmid=1.65 tramp=1u phase=0

* supplies and bias, ramped from zero
Vdd vdd 0 pwl(0 0 {tramp} {vdd})
Vss vss 0 0
Ibias vdd ibias pwl(0 0 {tramp} 0.5u)

* amplifier and load
Xdut vdd vss ibias inp inn out chop dsm_ota
Cload out vss 5p

* chopper phase, ramped with the supply
Vchop chop vss pwl(0 0 {tramp} {phase*vdd})

* input ramped to vcm, unity feedback shifted to vmid
Vinp inp vss pwl(0 0 {tramp} {vcm})
Vshift out inn {vmid-vcm}

.control
set num_threads=1

* Start the worst at failing values and let the first run replace them,
* so that the figures fail if no run is made.
let err_worst = 1e30
let drive_worst = -1e30
let run_count = 0

* start up at every ramp time in both chopper phases
foreach ramp 1e-6 1e-5 1e-4
  foreach phase 0 1
    alterparam tramp = $ramp
    alterparam phase = $phase
    reset
    let stop_time = $ramp + 60e-6
    tran 100n $&stop_time 0 100n uic
    let drive = v(xdut.vbnc) - v(xdut.fl)

    * Start every measure at a failing value, so that a measure that fails
    * cannot leave a passing figure behind.
    let run_out = -1e30
    let run_drive = -1e30
    meas tran run_out find v(out) at=$&stop_time
    meas tran run_drive find drive at=$&stop_time
    let run_err = abs(run_out - 1.65)*1e3
    echo "ramp $ramp s, phase $phase: out $&run_out V, drive $&run_drive V"

    * keep the worst run
    if run_count = 0
      let err_worst = run_err
      let drive_worst = run_drive
    end
    if run_err > err_worst
      let err_worst = run_err
    end
    if run_drive < drive_worst
      let drive_worst = run_drive
    end
    let run_count = run_count + 1
  end
end

echo "start_err_mv = $&err_worst"
echo "start_drive_v = $&drive_worst"
.endc

.end
