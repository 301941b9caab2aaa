* dsm_conveyor operating point for check-predict

* corner, temperature, supply, netlist and device list, written per run
.include header.spice

* supplies and bias
Vdd vdd 0 {vdd}
Vss vss 0 0
Ibias vdd ibias 0.5u

* no electrode current, sense joined to iin and out held at vcm, as the
* prediction takes it
Xdut vdd vss ibias iin iin out vcm dsm_conveyor
Vcm vcm vss 1.1
Vout out vss 1.1

.control
set num_threads=1

* print every device at the operating point, and the supply current
* The kit device reports id, gm, gmbs and gds summed over its m units.
op
let check_idd_ua = -i(vdd)*1e6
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
  echo "op device $device id $&q_id gm $&q_gm gmb $&q_gmb gds $&q_gds vgs $&q_vgs vds $&q_vds vsb $&q_vsb vdsat $&q_vdsat m $&q_m"
  unlet q_id q_gm q_gmb q_gds q_vgs q_vds q_vsb q_vdsat q_m
end
echo "check done"
.endc

.end
