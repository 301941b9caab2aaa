* temperature switch and return inside one run

* kit device at 1 uA
Vdd vdd 0 {vdd}
Igate vdd gate 1u
Xgate gate gate 0 0 sky130_fd_pr__nfet_g5v0d10v5 l=2 w=4 nf=1

.control
set num_threads=1

* start from failing values
let corner_gate = 0
let typical_gate = 0
let back_gate = 0

* read the gate at the corner, at 27 C and at the corner again
set corner_temp = $temp
op
let corner_gate = v(gate)
destroy all
option temp=27
op
let typical_gate = v(gate)
destroy all
option temp=$corner_temp
op
let back_gate = v(gate)
destroy all

* print the readings and the return error
let return_error = back_gate - corner_gate
print corner_gate
print typical_gate
print back_gate
print return_error
.endc

.end
