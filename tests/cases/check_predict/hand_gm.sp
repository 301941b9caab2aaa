* one unit of dsm_ota's M1 at M1's terminal voltages, gm by finite difference

* corner, temperature, supply and netlist of the check run
.include header.spice

.param vcm=1.1 vmid=1.65

* amplifier at the integrator operating point
Vdd vdd 0 {vdd}
Vss vss 0 0
Ibias vdd ibias 0.5u
Xdut vdd vss ibias inp inn out chop dsm_ota
Vchop chop vss 0
Cload out vss 5p
Vinp inp vss {vcm}
Vshift out inn {vmid-vcm}

* copy the terminal voltages of M1 without loading them
Edrain copy_d 0 xdut.fl 0 1
Esource copy_s 0 xdut.tail 0 1
Egate copy_g 0 inp 0 1
Vstep unit_g copy_g 0
Vsense copy_d unit_d 0

* one finger of M1, with m left at 1
Xunit unit_d unit_g copy_s vdd sky130_fd_pr__pfet_g5v0d10v5 L=1 W=10 nf=1 m=1

.control
set num_threads=1
let current_up = 0
let current_down = 0

* step the gate 1 mV either side
alter vstep dc = 1m
op
let current_up = i(vsense)
alter vstep dc = -1m
op
let current_down = i(vsense)

let unit_gm = abs(current_up - current_down) / 2m
echo "hand unit_gm $&unit_gm"
.endc

.end
