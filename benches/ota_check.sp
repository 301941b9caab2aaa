* dsm_ota operating point and open-loop AC for check-predict

* corner, temperature, supply, netlist and device list, written per run
.include header.spice

.param vcm=1.1 vmid=1.65

* supplies and bias
Vdd vdd 0 {vdd}
Vss vss 0 0
Ibias vdd ibias 0.5u

* amplifier and load
Xdut vdd vss ibias inp inn out chop dsm_ota

* chopper in phase 0, as the prediction takes it
Vchop chop vss 0
Cload out vss {cload}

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

* measure gain and unity-gain frequency
ac dec 40 0.01 1e9
meas ac check_gain_db find vdb(out) at=0.1
meas ac check_ugf_hz when vdb(out)=0 cross=1
let check_ugf_mhz = check_ugf_hz/1e6
echo "figure name gain_db value $&check_gain_db"
echo "figure name ugf_mhz value $&check_ugf_mhz"
echo "check done"
.endc

.end
