* one kit finger at a table point, substrate conductance from a drain step

* model section, temperature, polarity pol and the finger xhand on d, g, 0 and b,
* written by the test; ngspice runs with -D device=nfet_g5v0d10v5 or pfet_g5v0d10v5
.include header.spice

* bias magnitudes of the point VDS 3.0 VGS 1.5 VSB 0, with the drain step in series
vdrain x step 3.0
vstep step 0 0
vgate gs 0 1.5
vbulk b 0 0

* device polarity
edrain dd 0 x 0 {pol}
egate g 0 gs 0 {pol}
vsense dd d 0

.control
set num_threads=1
save vsense#branch @m.xhand.msky130_fd_pr__{$device}[id]

* drain terminal and channel currents at VDS and 5 mV further out
dc vstep 0 5m 5m
let terminal = abs(vsense#branch)
let channel = abs(@m.xhand.msky130_fd_pr__{$device}[id])

* what the terminal gains beyond the channel is the substrate share
let hand_gsub = ((terminal[1] - channel[1]) - (terminal[0] - channel[0])) / 5m
let hand_total = (terminal[1] - terminal[0]) / 5m
echo "hand gsub $&hand_gsub total $&hand_total"
.endc

.end
