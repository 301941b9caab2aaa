# dilslope-sizer

dilslope-sizer is a gm/ID sizing tool written in Tcl. It sizes the analog half of one channel of a dual-slope multiplying ADC for an electrochemical impedance array, as described in "CMOS Impedance Spectrum Analyzer with Dual-Slope Multiplying ADC" (Section III.B), on the SKY130 thick-oxide devices sky130_fd_pr__nfet_g5v0d10v5 and sky130_fd_pr__pfet_g5v0d10v5 from a 3.3 V supply.

The tool reads a block's spec and topology, looks up every device in gm/ID tables that ngspice sweeps from the PDK's models, chooses lengths, finger widths and gm/ID so that every spec entry holds with its margin at every signoff corner, and writes the sized netlist, the predicted figures with the table rows behind every width, and a Magic Tcl script that draws the layout.

## Getting started

You need these tools on PATH, with `PDK_ROOT` pointing at a folder that holds sky130A:

| tool | used for |
|---|---|
| tclsh 8.6 and tcllib | the sizer and its tests |
| ngspice | tables, benches and the prediction check |
| Magic | layout from the written scripts |
| netgen | LVS inside signoff |
| KLayout | DRC inside signoff |
| signoff | the project's sign-off |

On a fresh machine, run:

```
make
make test
```

`make` builds every table, size, netlist, layout and view. `make test` runs the own tests, the prediction, mismatch, provenance and layout checks and `signoff run signoff/channel.toml`, prints signoff/pending, and closes with a line `N passed, N failed`. `.ci/run` installs the Debian packages it needs and calls `make test`.

Only a last line of `SIGNOFF PASS` from `signoff run signoff/channel.toml` means that the channel is signed off. `SIGNOFF OPEN` means that every failing item is listed in signoff/pending with its reason.

## Flow

| step | command | output |
|---|---|---|
| tables | `make tables` | build/tables/CORNER/DEVICE.tbl, one ngspice run a device and corner |
| sizing | `make size` | build/BLOCK/predicted.txt and build/BLOCK/sizes.tcl |
| netlist | `make netlist` | build/BLOCK/BLOCK.spice, build/BLOCK/layout.tcl and build/BLOCK/trim.txt |
| layout | `make layout` | build/gds/BLOCK.gds and build/lef/BLOCK.lef |
| views | `make views` | the built views that the committed netlist/ and lef/ must equal |
| prediction check | `make check-predict` | predicted gm, gain and unity-gain frequency against ngspice at every corner |
| mismatch check | `make check-mismatch` | predicted current sigma against fixed-seed ngspice samples |

After a change that moves a size, run `make update-views` and commit netlist/ and lef/, because signoff's rebuilt check holds the committed views equal to the built ones.

## Tables

`make tables` runs tables/sweep.sp once for each device and corner (14 ngspice runs, one thread and one run folder each) and packs the result into build/tables/CORNER/DEVICE.tbl. A table has a plain-text header that names the device, corner, model section, temperature and deck, and a float32 body that the sizer reads by seeking. The axes are VGS from 0 to 3.3 V in 25 mV steps, ten VDS values from 0.01 V to 3.0 V, seven VSB values up to 2.8 V, L from 0.5 µm to 20 µm and finger widths of 1, 2, 4 and 10 µm. PMOS axes are magnitudes. DEVICE.stack.tbl holds stacks of 2, 4 and 8 series units of L = 20 µm (a single unit is the finger table at L = 20 µm), and DEVICE.noise.tbl the drain-current noise densities at 1 kHz.

`make tables` also runs tables/mismatch.sp once for each device and corner. It draws 200 diode-connected devices (W = 4 µm, L = 2 µm, 1 µA each) from the kit's mismatch section with a fixed seed (100001 for the NMOS, 100002 for the PMOS, never signoff's 1 to 40) and writes build/tables/CORNER/DEVICE.mismatch, a plain-text file whose `avt` is the threshold mismatch coefficient in V·µm (the gate-voltage sigma times the square root of the gate area). The 14 files built on this machine give 8.49 to 8.59 mV·µm for the NMOS and 11.03 to 11.11 mV·µm for the PMOS.

Every ngspice run of the project uses the PDK's `set ngbehavior=hsa`, as signoff does. Only in that mode do the models carry impact-ionization substrate current, whose drain-to-bulk conductance (column gsub_w) shunts a cascode's output directly.

## Sizing a block

A block has two files under blocks/BLOCK/. spec.tcl repeats every locked row of the block from signoff/channel.limits.toml with a design margin, and a test refuses an entry whose limit differs from the lock. topology.tcl declares the ports, the devices with their terminals, role, current ratio and sizing bias, the matched groups, the choices of gm/ID, L and finger width, the node voltages and the figures. Then run:

```
tclsh sizer/size.tcl dsm_ota
```

The topology commands are these:

| command | meaning |
|---|---|
| `device NAME nfet\|pfet d D g G s S b B role ROLE current RATIO vds V vsb V` | a device, its current as a ratio of the reference, and the grid VDS and VSB at which it is sized |
| `group NAME DEVICE...` | devices that share one L and one finger width, whose currents become finger counts |
| `choose DEVICE-OR-GROUP gmid {...} L {...} wf {...}` | the choices that the search may make, preferred first |
| `switch DEVICE ron OHMS L {...} wf {...}` | a switch sized from the VDS = 0.05 V rows so that its on-resistance stays below OHMS at every corner |
| `centroid A B` | two devices of one group drawn ABBA with a dummy at each end, so their finger count is even |
| `bias DEVICE vgs EXPR L {...} wf {...} stack {...}` | a diode sized for a gate voltage at the typical corner, optionally as a stack of 20 µm units; of its options, the least gate area within 50 mV of the target is taken, or the nearest gate voltage |
| `flow DEVICE EXPR` | the device's current at a corner, such as `mirror(MB1)` for a mirror output or `id(MS1) - id(M1)` for a cascode |
| `node NET EXPR`, `figure NAME EXPR`, `require NAME LEFT >= RIGHT` | node voltages, block figures and design rules over device quantities such as `gm(M1)`, `gsub(MC2)`, `sigma(MC1)` and `v(vbnc)` |
| `row nfet\|pfet DEVICE...` | a layout row, bottom to top |

The sizer searches the choices at the typical corner, predicts every signoff corner from that corner's tables, and prints each predicted miss. A group's unit is the device of least current, and its finger count is its exact width over the finger width, rounded. A unit whose whole fingers differ from its exact width by more than 25% counts as a shortfall, because a unit drawn as one finger where a fraction of one was asked runs far above the chosen gm/ID.

Matching is part of the prediction. At every corner each biased device gets a current sigma, `sigma(DEVICE)` in amperes. Its threshold sigma is avt over the square root of its gate area (fingers times finger width times L, times the units of a stack), with avt from that corner's mismatch table, and the draws of different devices are independent. A device fed by the reference pin carries it exactly. A mirror output follows its diode's gate voltage, so it takes gm times both threshold draws and its diode's current deviation scaled by the ratio of their gm. Any other flow sums the deviations of the currents that its formula reads, weighted by the formula's slopes. Write a flow as the circuit settles in use: in dsm_ota the loop balances the two cascode currents, so each half of the pair takes half the tail plus half the difference of the two sinks. A `require` then bounds a derived current, such as a cascode that must keep half its current at four sigma:

```
require casc_floor {id(MC1) - 4 * sigma(MC1)} >= {0.5 * id(MC1)}
``` Mirror outputs take their diode's gate voltage at their own VDS, so the systematic error of a mirror is part of the prediction. The search first removes every shortfall below the spec entries' margins, the 150 mV headroom target and the design rules, then takes the least gate area. It writes its outputs only when all of them are complete, so a failed run leaves the previous outputs in place.

Each line of predicted.txt is a record kind followed by key and value pairs:

| kind | contents |
|---|---|
| size | a device's choice, its width and finger count, and the two table rows (VGS `lo` and `hi`) with the `weight` behind its width |
| op | a device's predicted operating point at one corner, with its headroom VDS − VDSAT and its current sigma |
| node | a node voltage at one corner |
| figure | a block figure at one corner |
| require | a design rule of the topology at one corner, such as the folding pole at three times the unity-gain frequency |
| spec | a spec entry at one corner with its verdict |

## The OTA

dsm_ota is a single-ended folded cascode with a PMOS input pair, NMOS cascodes and a wide-swing PMOS cascode mirror, biased from the ibias pin (0.5 µA). An input chopper and a chopper between the pair's drains and the folding nodes are driven by the chop pin through an internal inverter. Size and draw it with `make layout`, and check it with `make check-predict check-mismatch check-provenance check-layout`.

| port | description |
|---|---|
| vdd, vss | 3.3 V supply and ground |
| ibias | bias current into the pin, 0.5 µA |
| inp, inn | inputs, common mode at vcm = 1.1 V; out rises with inp |
| out | output, 1.65 V in the integrator |
| chop | chopper phase, 3.3 V logic |

The benches ota_ac, ota_op and ota_noise run both chop phases where the phase matters and report the worse. ota_noise reports the chopped density at 1 kHz as the sum of every noise contribution but flicker noise, because a noise analysis holds the chopper still. It also prints the unchopped density, and it voids its figure when the negative thermal noise that the kit gives a fully-on switch is more than 1% of the rest.

Signoff runs ota_ac and ota_op on the extracted OTA over 40 fixed-seed mismatch samples at ss_cold, ff_cold and ff_hot, in the project's own rows ota_gain_mismatch, ota_ugf_mismatch, ota_pm_mismatch and ota_supply_mismatch, which hold the locked limits of the four OTA rows in every sample.

benches/ota_startup.sp ramps vdd, ibias and the input level from 0 V over 1, 10 and 100 µs in both chop phases, with the OTA in unity feedback through the 0.55 V shift, and prints the worst distance of out from 1.65 V (start_err_mv) and the least cascode gate drive vbnc − fl (start_drive_v). To run it over mismatch samples on the schematic, with the operating point of each sample beside it:

```
benches/ota_startup_sweep.sh netlist/dsm_ota.spice ff_hot 1 40
```

The sweep classifies each sample as alive, dead (no live operating point) or startup_dead (a live operating point that some start-up does not reach), and exits non-zero when a run fails to simulate. It is a study and not part of `make test`.

## Prediction check

`make check-predict` runs benches/ota_check.sp on the sized netlist at the five signoff corners. It compares gm of every saturated device, and the DC gain (as a ratio of linear gains) and unity-gain frequency, with predicted.txt within 20%, and it requires 100 mV of VDS − VDSAT for every saturated device both in the operating point and in the prediction. It ends with `check-predict: N compared, N failed` and exits non-zero on any failure or unreadable input.

## Mismatch check

`make check-mismatch` places 40 copies of benches/ota_spread.sp, each an OTA with out held at vmid, in one ngspice run with the kit's mismatch section and seed 100101, once at tt and once at ff_cold, where gm/ID and so the sigma are highest. Every copy draws its own thresholds. The check compares the sample sigma of each listed device's drain current (the tail, the sinks, the pair, the cascodes and the tail's bias mirror) with the predicted sigma in predicted.txt, and fails a device whose ratio lies outside 1 ± 0.35, so a prediction off by a factor of 2 either way fails. It ends with `check-mismatch: N compared, N failed` and exits non-zero on any failure or unreadable input.

The sized netlist writes `mult` beside `m` on every instance. The kit divides its threshold draw by the square root of l·w·mult, and ngspice does not pass `m` into `mult`, so without it all fingers of an instance share one draw and a mismatch run of the schematic spreads as if each device were one finger. The extracted netlist has one instance a finger and needs no such parameter.

## Provenance and layout checks

`make check-provenance` re-derives every width from the two table rows and the weight that predicted.txt records, with interpolation code of its own, and requires agreement within 0.5%, equal finger counts, and the netlist's W, L and m. `make check-layout` runs layout/rules/guard_rings.py on every GDS. It requires closed guard rings of tap around every device, tied to vss and vdd, and for dsm_ota the input pair's gate centroids within 5 nm with a dummy at each end.

## Planted faults

Each fault is a patch under tests/faults/ that signoff applies to a copy of the project.

| fault | build | must fail |
|---|---|---|
| cascode_min_l | every cascode drawn at L = 0.5 µm after sizing | spec:ota_gain |
| reversed_interpolation | the gm/ID inversion interpolates in reverse | make check-provenance |
| sigma_per_finger | the mismatch term takes the gate area of one finger | make check-mismatch |

## Repository

| folder | contents |
|---|---|
| sizer/ | the Tcl sizer, `tclsh sizer/size.tcl BLOCK` |
| tables/ | the sweep and mismatch decks and their runners |
| blocks/BLOCK/ | spec.tcl and topology.tcl |
| benches/ | signoff benches and own check decks |
| netlist/, lef/ | committed views, generated by `make update-views` |
| signoff/ | channel.toml, the locked channel.limits.toml and the open items in pending |
| layout/rules/ | the guard-ring and common-centroid script |
| doc/ | design_review.rst |
| tests/ | tcltest suites, tests/cases/ (own inputs), tests/faults/ (planted bugs) |
