* dsm_comparator operating point and preamplifier gain for check-predict

* corner, temperature, supply, netlist and device list, written per run
.include header.spice

.param vcm=1.1 vmid=1.65

* supplies and bias
Vdd vdd 0 {vdd}
Vss vss 0 0
Ibias vdd ibias 0.5u

* balanced input at the integrator's levels, with the AC drive on out
Vout out vss dc {vmid} ac 1
Vx x vss {vcm}
Vmid vmid vss {vmid}
Vcm vcm vss {vcm}
Vclk clk vss 0

Xdut vdd vss ibias out x vmid vcm clk cmp dsm_comparator
Ccmp cmp vss {cload}

* The output latch has a balanced state with both outputs half way and a
* crowbar current, which an operating point can find even with a nodeset.
* The reset phase is therefore a short transient from a held high decision,
* and its devices are read at the last time point.
.ic v(xdut.q)={vdd} v(xdut.qb)=0

.control
set num_threads=1

* reset phase: clk low, every switch and gate open or closed with no current
* The reset switch joins the latch nodes, which then rest at the balanced
* level from which they regenerate, so the latch devices are read here too.
tran 0.1n 20n
let check_idd_ua = -i(vdd)[length(i(vdd))-1]*1e6
echo "figure name idd_ua value $&check_idd_ua"
foreach device $devices
  let q_id = @m.xdut.{$device}[id]
  let q_gm = @m.xdut.{$device}[gm]
  let q_gmb = @m.xdut.{$device}[gmbs]
  let q_gds = @m.xdut.{$device}[gds]
  let q_vgs = @m.xdut.{$device}[vgs]
  let q_vds = @m.xdut.{$device}[vds]
  let q_vsb = -@m.xdut.{$device}[vbs]
  let q_vdsat = @m.xdut.{$device}[vdsat]
  let q_m = @m.xdut.{$device}[m]
  echo "op held $device id $&q_id gm $&q_gm gmb $&q_gmb gds $&q_gds vgs $&q_vgs vds $&q_vds vsb $&q_vsb vdsat $&q_vdsat m $&q_m"
  echo "op device $device id $&q_id gm $&q_gm gmb $&q_gmb gds $&q_gds vgs $&q_vgs vds $&q_vds vsb $&q_vsb vdsat $&q_vdsat m $&q_m"
  unlet q_id q_gm q_gmb q_gds q_vgs q_vds q_vsb q_vdsat q_m
end
let check_cmp = v(cmp)[length(v(cmp))-1]
echo "cmp held at $&check_cmp V"
let check_dm = v(xdut.dm)[length(v(cmp))-1]
let check_dp = v(xdut.dp)[length(v(cmp))-1]
echo "latch nodes at $&check_dm and $&check_dp V"

* preamplifier gain from out to the latch inputs, with clk low, where the
* preamplifier resets are open
op
ac dec 20 1e3 1e9
let chain = v(xdut.o3p) - v(xdut.o3m)
let check_gain_db = -1e30
meas ac check_gain_db find vdb(chain) at=1e3
echo "figure name gain_db value $&check_gain_db"

echo "check done"
.endc

.end
