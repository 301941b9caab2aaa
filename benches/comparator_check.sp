* dsm_comparator operating points, preamplifier gain and supply for check-predict

* corner, temperature, supply, netlist and device list, written per run
.include header.spice

.param vcm=1.1 vmid=1.65 period=100n edge=0.5n

* supplies and bias
Vdd vdd 0 {vdd}
Vss vss 0 0
Ibias vdd ibias 0.5u

* balanced input with the AC drive on out
* The transient holds the balanced input through the reset phase, then
* alternates 100 mV decisions of each sign so that the latch decides in
* every cycle of the supply average.
Vout out vss dc {vmid} ac 1 pwl(0 {vmid} {0.5*period} {vmid} {0.5*period+edge} {vmid+0.1}
+ {1.5*period} {vmid+0.1} {1.5*period+edge} {vmid-0.1} {2.5*period} {vmid-0.1}
+ {2.5*period+edge} {vmid+0.1} {3.5*period} {vmid+0.1} {3.5*period+edge} {vmid-0.1})
Vx x vss {vcm}
Vmid vmid vss {vmid}
Vcm vcm vss {vcm}
Vclk clk vss dc 0 pulse(0 {vdd} {period} {edge} {edge} {period/2-edge} {period})

Xdut vdd vss ibias out x vmid vcm clk cmp dsm_comparator
Ccmp cmp vss {cload}

* The output latch has a balanced state with both outputs half way and a
* crowbar current, which an operating point can find even with a nodeset.
* The reset phase is therefore a short transient from a held high decision,
* and its devices are read at its last time point.
.ic v(xdut.q)={vdd} v(xdut.qb)=0

* bench-side join of the latch nodes, closed for the regenerating bias alone
Rjoin xdut.dm xdut.dp 1e12

.control
set num_threads=1

* reset phase: clk low, preamplifiers amplifying, latch idle
tran 0.1n 40n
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

* supply current averaged over three decisions, the bias input included
tran 0.1n 450n
let supply_average = 1
meas tran supply_average avg i(vdd) from=150n to=450n
let check_idd_ua = -supply_average*1e6
echo "figure name idd_ua value $&check_idd_ua"

* regenerating bias: clk high with the input balanced
* The operating point finds a decided latch at the hot corners even from
* equal node guesses, so the bench joins the two latch nodes with 1 ohm,
* which carries no current at the balanced solution. The latch devices are
* read there in place of the reset phase's lines. The preamplifier resets
* close at this point, which leaves the latch's inputs joined.
let clk_high = @vdd[dc]
alter vclk dc = $&clk_high
alter rjoin = 1
op
foreach device xmtl.msky130_fd_pr__pfet_g5v0d10v5 xmim.msky130_fd_pr__pfet_g5v0d10v5 xmip.msky130_fd_pr__pfet_g5v0d10v5 xmxm.msky130_fd_pr__nfet_g5v0d10v5 xmxp.msky130_fd_pr__nfet_g5v0d10v5
  let q_id = @m.xdut.{$device}[id]
  let q_gm = @m.xdut.{$device}[gm]
  let q_gmb = @m.xdut.{$device}[gmbs]
  let q_gds = @m.xdut.{$device}[gds]
  let q_vgs = @m.xdut.{$device}[vgs]
  let q_vds = @m.xdut.{$device}[vds]
  let q_vsb = -@m.xdut.{$device}[vbs]
  let q_vdsat = @m.xdut.{$device}[vdsat]
  let q_m = @m.xdut.{$device}[m]
  echo "op device $device id $&q_id gm $&q_gm gmb $&q_gmb gds $&q_gds vgs $&q_vgs vds $&q_vds vsb $&q_vsb vdsat $&q_vdsat m $&q_m"
  unlet q_id q_gm q_gmb q_gds q_vgs q_vds q_vsb q_vdsat q_m
end
let check_dm = v(xdut.dm)
let check_dp = v(xdut.dp)
let check_join = @rjoin[i]
echo "latch nodes at $&check_dm and $&check_dp V, join current $&check_join A"

* preamplifier gain from out to the latch inputs, with clk low, where the
* preamplifier resets are open
alter vclk dc = 0
alter rjoin = 1e12
op
ac dec 20 1e3 1e9
let chain = v(xdut.o3p) - v(xdut.o3m)
let check_gain_db = -1e30
meas ac check_gain_db find vdb(chain) at=1e3
echo "figure name gain_db value $&check_gain_db"

echo "check done"
.endc

.end
