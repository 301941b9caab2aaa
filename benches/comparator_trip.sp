* dsm_comparator 1 mV decisions about the sample's own trip point, 10 MHz clock

.param vcm=1.1 vmid=1.65 xshift=7.5m
.param period=100n edge=0.5n large=0.8 small=1m

* servo reach
* A balance found beyond servo_range, short of the 250 mV limit, counts as
* none, so that a chain pinned at the limit never reads as an offset.
.param servo_gain=1000 servo_limit=0.25 servo_range=0.2 least_gain=10

* trip point, set from the balance
.param trip=0
.csparam period={period} servo_range={servo_range} least_gain={least_gain}

* supplies and bias
Vdd vdd 0 {vdd}
Vss vss 0 0
Ibias vdd ibias 0.5u

* comparator and the sequencer's input
* Keep the load at exactly 10 fF, the cload with which the sizer predicts
* the decision time.
Xdut vdd vss ibias out x vmid vcm clk cmp dsm_comparator
Cload cmp vss 10f

* clock, reset while low and in the operating point
Vclk clk vss pulse(0 {vdd} {period/2} {edge} {edge} {period/2-edge} {period})

* reference inputs, x shifted by I_REF
Vvcm vcm vss {vcm}
Vvmid vmid vss {vmid}
Vx x vss {vcm+xshift}

* servo and decision voltage in series on the decision input
* A higher out raises o3p against o3m, so the servo subtracts the amplified
* o3p - o3m, bounded by the tanh at servo_limit. Vdecide gives its dc 0 and
* its AC drive to the servo's operating point and its waveform, shifted by
* the trip point, to the transient. Each 1 mV decision follows a 0.8 V
* decision of the opposite sign, so the preamplifiers' recovery is
* included. A 0.8 V level ends 10 ns after the edge that decides it and a
* 1 mV level at a falling edge, so no step lands on a decision in progress.
Vshift shifted vmid {xshift}
Bservo servoed shifted v = {-servo_limit}*tanh({servo_gain/servo_limit}*(v(xdut.o3p)-v(xdut.o3m)))
Vdecide out servoed dc 0 ac 1 pwl(0 {trip-large} {0.5*period+10n} {trip-large}
+ {0.5*period+10n+edge} {trip+small} {2*period} {trip+small} {2*period+edge} {trip+large}
+ {2.5*period+10n} {trip+large} {2.5*period+10n+edge} {trip-small})

.options keepopinfo

* Keep ngspice's default Sparse solver. KLU runs this transient of the
* extracted cell many times slower.
.control
set num_threads=1
let half = @vdd[dc]/2

* start from failing values
* The vectors are made before the analysis, so that they outlive its plots,
* and a failed analysis leaves these values, from which nothing is printed.
let solved = 0
let vd = 1
let chain_gain = 0

* solve the balance with clk low
ac lin 1 1 1
let chain_gain = real(v(xdut.o3p) - v(xdut.o3m))/real(v(out) - v(vmid))
setplot previous
let solved = length(v(out))
let vd = v(out) - v(vmid) - v(x) + v(vcm)
let offset_mv = vd*1e3
echo "balance: vd $&offset_mv mV, chain gain $&chain_gain"

* check the balance
* A stage that is dead on both sides can leave the servo resting inside its
* range on the later stages' own imbalance. With a chain of the other
* polarity the loop's feedback turns positive, and the operating point can
* still land on its unstable balance. A chain gain below least_gain,
* negative included, therefore voids the balance.
let balanced = 1
if solved < 1
  let balanced = 0
  echo "trip point not found: the balance was not solved"
end
let range_mv = servo_range*1e3
if abs(vd) > servo_range
  let balanced = 0
  echo "trip point not found: the servo ended beyond $&range_mv mV, so the chain did not balance"
end
if chain_gain < least_gain
  let balanced = 0
  echo "trip point not found: the chain gain at the balance is below $&least_gain"
end

* decide about the trip point
if balanced
  echo "offset_mv = $&offset_mv"

  * switch the servo off and shift the waveform by the trip point
  * The sample keeps its mismatch across alterparam and reset.
  alterparam servo_gain=0
  alterparam trip=$&vd
  reset

  * run four decisions
  * The extracted cell carries tens of thousands of resistors, so the step
  * is left to the truncation error up to 0.5 ns, and the run ends at the
  * fourth period's falling edge.
  let stop_time = 4.5*period
  tran 0.5n $&stop_time

  * check every held decision
  let states_right = 1
  let cycle = 0
  foreach sign -1 1 1 -1
    let cycle = cycle + 1
    let sample_time = (cycle + 0.5)*period - 1n
    let held_level = half
    meas tran held_level find v(cmp) at=$&sample_time
    echo "cycle $&cycle, input sign $sign: cmp $&held_level V at the end"
    if (held_level - half)*($sign) <= 0
      let states_right = 0
    end
  end

  * measure the +1 mV decision
  * Each window runs from the input step to the rising edge after the
  * deciding one. A flip before the deciding edge then gives a negative
  * time, and a decision after the following edge is not found. The edge
  * starts at the window's end and the crossing at its start, so that a
  * measure that finds nothing leaves no positive delay.
  let pos_from = 0.5*period + 12n
  let pos_to = 2.5*period
  let pos_edge = pos_to
  let pos_cross = pos_from
  meas tran pos_edge when v(clk)=$&half rise=1 from=$&pos_from to=$&pos_to
  meas tran pos_cross when v(cmp)=$&half rise=1 from=$&pos_from to=$&pos_to
  let pos_delay_ns = (pos_cross - pos_edge)*1e9

  * measure the -1 mV decision
  let neg_from = 2.5*period + 12n
  let neg_to = 4.5*period
  let neg_edge = neg_to
  let neg_cross = neg_from
  meas tran neg_edge when v(clk)=$&half rise=1 from=$&neg_from to=$&neg_to
  meas tran neg_cross when v(cmp)=$&half fall=1 from=$&neg_from to=$&neg_to
  let neg_delay_ns = (neg_cross - neg_edge)*1e9

  * print the checked decision times
  if states_right and pos_delay_ns > 0 and neg_delay_ns > 0
    echo "decide_pos_ns = $&pos_delay_ns"
    echo "decide_neg_ns = $&neg_delay_ns"
  else
    echo "decision times not printed: a decision went the wrong way or came too late"
  end

  * average the supply current
  * Leave out the first decision, because the output latch can start from
  * a metastable operating point that draws extra current. Ibias is fed
  * from vdd, which puts its 0.5 uA in the supply current.
  let supply_from = 1.5*period
  let supply_to = 4.5*period
  let supply_average = 1
  meas tran supply_average avg i(vdd) from=$&supply_from to=$&supply_to
  let idd_ua = -supply_average*1e6
  echo "idd_ua = $&idd_ua"
end
.endc

.end
