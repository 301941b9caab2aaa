* dsm_ota folding-node pole
.include header.spice

.param vcm=1.1 vmid=1.65

* supplies and bias
Vdd vdd 0 {vdd}
Vss vss 0 0
Ibias vdd ibias 0.5u
Xdut vdd vss ibias inp inn out chop dsm_ota

* chopper in phase 0, as the prediction takes it
Vchop chop vss 0
Vinp inp vss {vcm}

* output held at vmid by a slow loop and grounded for AC by a large capacitor
Ebuffer buffered vss out vss 1
Vshift buffered shifted {vmid-vcm}
Rfeed shifted inn 1e9
Cfeed inn vss 1
Cout out vss 1

* test current into the folding node
Itest vss xdut.fr dc 0 ac 1u

.control
set num_threads=1
* Take the pole from the single-pole roll-off at 100 MHz, above the doublet
* that the cascode bias node adds near 10 MHz and would pull a -3 dB point
* down.
ac dec 100 1e3 1e10
let zdb = vdb(xdut.fr)
meas ac zlow find zdb at=1e3
meas ac zhigh find zdb at=1e8
let drop = zlow - zhigh
let pole_mhz = 100/sqrt(10^(drop/10) - 1)
echo "pole_mhz = $&pole_mhz"
.endc

.end
