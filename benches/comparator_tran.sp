* dsm_comparator decision time and supply current, 10 MHz clock

.param vcm=1.1 vmid=1.65 xshift=7.5m
.param period=100n edge=0.5n large=0.8 small=1m
.csparam period={period}

* supplies and bias
Vdd vdd 0 {vdd}
Vss vss 0 0
Ibias vdd ibias 0.5u

* comparator and the sequencer's input
* Keep the load at exactly 10 fF, the cload with which the sizer predicts
* the decision time.
Xdut vdd vss ibias out x vmid vcm clk cmp dsm_comparator
Cload cmp vss 10f

* clock, reset while low
Vclk clk vss pulse(0 {vdd} {period/2} {edge} {edge} {period/2-edge} {period})

* reference inputs
* x sits 7.5 mV above vcm, the shift that I_REF causes at the integrator's
* inverting input, so that both input pairs carry a difference.
Vvcm vcm vss {vcm}
Vvmid vmid vss {vmid}
Vx x vss {vcm+xshift}

* decision voltage on top of the x shift
* Each 1 mV decision follows a 0.8 V decision of the opposite sign, to
* include the preamplifiers' recovery. The input leaves a 0.8 V level
* 10 ns after the edge that decides it, once cmp has settled, and leaves a
* 1 mV level at the falling edge, so that no step lands on a decision in
* progress.
Vshift shifted vmid {xshift}
Vdecide out shifted pwl(0 {-large} {0.5*period+10n} {-large} {0.5*period+10n+edge} {small}
+ {2*period} {small} {2*period+edge} {large} {2.5*period+10n} {large}
+ {2.5*period+10n+edge} {-small})

* Keep ngspice's default Sparse solver. KLU runs this transient of the
* extracted cell many times slower, though it is faster in the operating
* points and AC analyses of the OTA benches.
.control
set num_threads=1
let half = @vdd[dc]/2

* run four decisions
* The extracted cell carries tens of thousands of resistors, so the step is
* left to the truncation error up to 0.5 ns, and the run ends at the fourth
* period's falling edge.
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
* deciding one. A flip before the deciding edge then gives a negative time,
* and a decision after the following edge is not found. The edge starts at
* the window's end and the crossing at its start, so that a measure that
* finds nothing leaves no positive delay.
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
* Leave out the first decision, because the output latch can start from a
* metastable operating point that draws extra current. Ibias is fed from
* vdd, which puts its 0.5 uA in the supply current.
let supply_from = 1.5*period
let supply_to = 4.5*period
let supply_average = 1
meas tran supply_average avg i(vdd) from=$&supply_from to=$&supply_to
let idd_ua = -supply_average*1e6
echo "idd_ua = $&idd_ua"
.endc

.end
