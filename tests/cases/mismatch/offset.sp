* one nominal finger, drain current step for a 1 mV gate offset

* model section tt, temperature and the bias vgs, written by the test
.include header.spice

* gate and drain at vgs, the offset in series with the gate
vdrain d 0 {vgs}
vgate gs 0 {vgs}
voffset g gs 0
xhand d g 0 0 sky130_fd_pr__nfet_g5v0d10v5 l=2 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
set num_threads=1
set numdgt=12
save @m.xhand.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xhand.msky130_fd_pr__nfet_g5v0d10v5[gm]
dc voffset 0 1m 1m

* relative current step and the model's gm/ID before the step
let current = @m.xhand.msky130_fd_pr__nfet_g5v0d10v5[id]
let transconductance = @m.xhand.msky130_fd_pr__nfet_g5v0d10v5[gm]
let step = current[1] / current[0] - 1
let gm_id = transconductance[0] / current[0]
print step
print gm_id
.endc

.end
