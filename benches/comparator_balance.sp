* dsm_comparator offset and stage currents at the preamplifiers' balance

* load sizes of ML1M, ML2M and ML3M, as in netlist/dsm_comparator.spice
.param load1_l=8 load1_w=1 load1_nf=1 load1_m=1
.param load2_l=8 load2_w=1 load2_nf=1 load2_m=1
.param load3_l=4 load3_w=1 load3_nf=1 load3_m=1

* designed load current of each stage, as the size records of
* build/dsm_comparator/predicted.txt give it
.param nominal1=1.5u nominal2=1u nominal3=1u

* replica fingers for each load finger
.param replica=1000

.param vcm=1.1 vmid=1.65 xshift=7.5m

* servo reach
* A balance found beyond servo_range, short of the 250 mV limit, counts as
* none, so that a chain pinned at the limit never reads as an offset.
.param servo_gain=1000 servo_limit=0.25 servo_range=0.2 least_gain=10
.csparam replica={replica} servo_range={servo_range} least_gain={least_gain}
.csparam nominal1={nominal1} nominal2={nominal2} nominal3={nominal3}

* supplies and bias
Vdd vdd 0 {vdd}
Vss vss 0 0
Ibias vdd ibias 0.5u

* comparator held in reset
Xdut vdd vss ibias out x vmid vcm clk cmp dsm_comparator
Cload cmp vss 10f
Vclk clk vss 0

* reference inputs, x shifted by I_REF
Vvcm vcm vss {vcm}
Vvmid vmid vss {vmid}
Vx x vss {vcm+xshift}

* servo on the decision input
* A higher out raises o3p against o3m, so the servo subtracts the amplified
* o3p - o3m. The tanh bounds the input at servo_limit and keeps the loop
* smooth for the operating point. Vprobe injects the AC drive inside the
* loop, from which the chain's own gain at the balance is read.
Vshift shifted vmid {xshift}
Bservo servoed shifted v = {-servo_limit}*tanh({servo_gain/servo_limit}*(v(xdut.o3p)-v(xdut.o3m)))
Vprobe out servoed dc 0 ac 1

* side load currents
* Each replica is a diode of its stage's load, with replica times its
* fingers, so that its own threshold draw is small. It reads the node
* voltage, so the load's own threshold draw is not seen.
Erep1m rep1m_drive vss xdut.o1m vss 1
Vrep1m rep1m_drive rep1m 0
Xrep1m rep1m rep1m vss vss sky130_fd_pr__nfet_g5v0d10v5 l={load1_l} w={load1_w} nf={load1_nf}
+ mult={replica*load1_m} m={replica*load1_m}
Erep1p rep1p_drive vss xdut.o1p vss 1
Vrep1p rep1p_drive rep1p 0
Xrep1p rep1p rep1p vss vss sky130_fd_pr__nfet_g5v0d10v5 l={load1_l} w={load1_w} nf={load1_nf}
+ mult={replica*load1_m} m={replica*load1_m}
Erep2m rep2m_drive vss xdut.o2m vss 1
Vrep2m rep2m_drive rep2m 0
Xrep2m rep2m rep2m vss vss sky130_fd_pr__nfet_g5v0d10v5 l={load2_l} w={load2_w} nf={load2_nf}
+ mult={replica*load2_m} m={replica*load2_m}
Erep2p rep2p_drive vss xdut.o2p vss 1
Vrep2p rep2p_drive rep2p 0
Xrep2p rep2p rep2p vss vss sky130_fd_pr__nfet_g5v0d10v5 l={load2_l} w={load2_w} nf={load2_nf}
+ mult={replica*load2_m} m={replica*load2_m}
Erep3m rep3m_drive vss xdut.o3m vss 1
Vrep3m rep3m_drive rep3m 0
Xrep3m rep3m rep3m vss vss sky130_fd_pr__nfet_g5v0d10v5 l={load3_l} w={load3_w} nf={load3_nf}
+ mult={replica*load3_m} m={replica*load3_m}
Erep3p rep3p_drive vss xdut.o3p vss 1
Vrep3p rep3p_drive rep3p 0
Xrep3p rep3p rep3p vss vss sky130_fd_pr__nfet_g5v0d10v5 l={load3_l} w={load3_w} nf={load3_nf}
+ mult={replica*load3_m} m={replica*load3_m}

* solve with ngspice's default Sparse solver
* On the cell drawn with folded rows, KLU's operating point left the servo
* at its limit, or found none, in 44 of 120 samples, and hung in its
* transient fallback in one. Sparse solves those samples with a balance of a
* few mV, in about 2 to 5 s a run.
.options keepopinfo

.control
set num_threads=1

* start from failing values
* The vectors are made before the analysis, so that they outlive its plots,
* and a failed analysis leaves these values, from which nothing is printed.
let solved = 0
let vd = 1
let chain_gain = 0
let side_m = vector(3)*0
let side_p = vector(3)*0
let share = vector(3)*0

* solve the balance
ac lin 1 1 1
let chain_gain = real(v(xdut.o3p) - v(xdut.o3m))/real(v(out) - v(vmid))

* read the operating point
setplot previous
let solved = length(v(out))
let vd = v(out) - v(vmid) - v(x) + v(vcm)
let offset_mv = vd*1e3
let residual_uv = (v(xdut.o3p) - v(xdut.o3m))*1e6
echo "balance: vd $&offset_mv mV, o3p - o3m $&residual_uv uV, chain gain $&chain_gain"

* read the side currents
let side_m[0] = i(vrep1m)/replica
let side_p[0] = i(vrep1p)/replica
let side_m[1] = i(vrep2m)/replica
let side_p[1] = i(vrep2p)/replica
let side_m[2] = i(vrep3m)/replica
let side_p[2] = i(vrep3p)/replica

* share of each stage
* Each stage's least side is taken over its designed load current, so a
* share catches one side starving against the other and both sides
* starving together. The servo holds o3p at o3m, so the third stage's two
* sides read alike.
let nominal = vector(3)
let nominal[0] = nominal1
let nominal[1] = nominal2
let nominal[2] = nominal3
let stage = 0
repeat 3
  let least = side_m[stage]
  if side_p[stage] < least
    let least = side_p[stage]
  end
  let share[stage] = least/nominal[stage]
  let number = stage + 1
  let m_ua = side_m[stage]*1e6
  let p_ua = side_p[stage]*1e6
  echo "stage $&number: m side $&m_ua uA, p side $&p_ua uA"
  let stage = stage + 1
end

* pick the least stage
let alive_least = share[0]
if share[1] < alive_least
  let alive_least = share[1]
end
if share[2] < alive_least
  let alive_least = share[2]
end
let share1 = share[0]
let share2 = share[1]
let share3 = share[2]

* check the balance
* A stage that is dead on both sides can leave the servo resting inside its
* range on the later stages' own imbalance. With a chain of the other
* polarity the loop's feedback turns positive, and the operating point can
* still land on its unstable balance. A chain gain below least_gain,
* negative included, therefore voids the balance.
let balanced = 1
if solved < 1
  let balanced = 0
  echo "offset and shares not printed: the balance was not solved"
end
let range_mv = servo_range*1e3
if abs(vd) > servo_range
  let balanced = 0
  echo "offset and shares not printed: the servo ended beyond $&range_mv mV, so the chain did not balance"
end
if chain_gain < least_gain
  let balanced = 0
  echo "offset and shares not printed: the chain gain at the balance is below $&least_gain"
end

* print the figures of a balanced chain
if balanced
  echo "offset_mv = $&offset_mv"
  echo "alive_share1 = $&share1"
  echo "alive_share2 = $&share2"
  echo "alive_share3 = $&share3"
  echo "alive_share = $&alive_least"
end
.endc

.end
