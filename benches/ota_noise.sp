* dsm_ota input-referred noise density at 1 kHz

.param vcm=1.1 vmid=1.65

* supplies and bias
Vdd vdd 0 {vdd}
Vss vss 0 0
Ibias vdd ibias 0.5u

* amplifier in chop phase 0, output held at vmid by a slow loop
Xdut vdd vss ibias inp inn out chop dsm_ota
Vchop chop vss 0
Cload out vss 5p
Vinp inp vss dc {vcm} ac 1
Ebuffer buffered vss out vss 1
Vshift buffered shifted {vmid-vcm}
Rfeed shifted inn 1e9
Cfeed inn vss 1

* Keep ngspice's default Sparse solver, because ngspice 45 refuses a noise
* analysis under KLU.

* A noise analysis holds the chopper still, so the post script takes the
* chopped density at 1 kHz as the sum of every contribution but flicker
* noise, which chopping moves up to the chop frequency. Each contribution is
* written out in V^2/Hz for it.
.control
set num_threads=1
set sqrnoise
set width=100000
noise v(out) vinp lin 1 1k 1k 1
setplot noise1
print all > noise_contributions.txt
.endc

.end
