* dsm_comparator input-referred offset, 10 MHz clock

.param vcm=1.1 vmid=1.65 xshift=7.5m
.param period=100n edge=0.5n
.csparam period={period}

* supplies and bias
Vdd vdd 0 {vdd}
Vss vss 0 0
Ibias vdd ibias 0.5u

* comparator and the sequencer's input
Xdut vdd vss ibias out x vmid vcm clk cmp dsm_comparator
Cload cmp vss 10f

* clock, reset while low
Vclk clk vss pulse(0 {vdd} {period/2} {edge} {edge} {period/2-edge} {period})

* reference inputs, x shifted by I_REF
Vvcm vcm vss {vcm}
Vvmid vmid vss {vmid}
Vx x vss {vcm+xshift}

* decision voltage, held for a whole run
Vshift shifted vmid {xshift}
Vdecide out shifted 0

.control
set num_threads=1
let half = @vdd[dc]/2

* time each run
* Read the second decision of every run, because the output latch takes an
* arbitrary state at the operating point.
let stop_time = 2.5*period
let read_time = stop_time - 1n

* set up the interval
* Span 100 mV on each side of zero, well beyond the spread of the mismatch
* samples, because a sample outside the interval prints no offset. Make the
* vectors that the runs update here, because a vector made after a run
* belongs to that run's plot and is lost at the next run.
let low_end = -100m
let high_end = 100m
let run_vd = 0
let run_mv = 0
let step = 0

* check both ends of the interval
let ends_right = 1
foreach sign -1 1
  let run_vd = $sign*high_end
  let run_mv = run_vd*1e3
  alter vdecide dc = $&run_vd
  tran 0.1n $&stop_time 0 0.1n
  let run_level = half
  meas tran run_level find v(cmp) at=$&read_time
  echo "interval end: vd $&run_mv mV, cmp $&run_level V"
  if (run_level - half)*($sign) <= 0
    let ends_right = 0
  end
end

* bisect the interval
if ends_right
  repeat 14
    let step = step + 1
    let run_vd = (low_end + high_end)/2
    let run_mv = run_vd*1e3
    alter vdecide dc = $&run_vd
    tran 0.1n $&stop_time 0 0.1n
    let run_level = half
    meas tran run_level find v(cmp) at=$&read_time
    if run_level > half
      let high_end = run_vd
      echo "step $&step: vd $&run_mv mV decides high"
    else
      let low_end = run_vd
      echo "step $&step: vd $&run_mv mV decides low"
    end
  end
  let offset_mv = (low_end + high_end)/2*1e3
  let resolution_mv = (high_end - low_end)*1e3
  echo "offset_mv = $&offset_mv"
  echo "resolution_mv = $&resolution_mv"
else
  echo "offset not printed: a decision at an end of the interval went the wrong way"
end
.endc

.end
