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

## Tests and CI budget

`.ci/run` runs in timed stages: the tables, the rest of the build, the unit tests, each own check and `signoff run`. As each stage ends it prints its wall time and CPU minutes, the user and sys time of all its processes as GNU time reports them, and before its last line it prints a table of every stage with the totals. The whole run must stay under 180 CPU minutes, so that a machine with two cores finishes within CI's 120 minutes.

The last measured run took 126.7 CPU minutes and 28.8 minutes of wall time on eight cores, which other jobs shared (`.ci/run` on a fresh clone of 4728dae with an empty HOME, 732 passed and 0 failed):

| stage | wall (s) | CPU (min) |
|---|---|---|
| tables | 82 | 10.4 |
| build | 92 | 2.5 |
| unit tests | 248 | 4.1 |
| check-predict | 20 | 1.5 |
| check-mismatch | 96 | 2.6 |
| check-provenance | 0 | 0.0 |
| check-layout | 10 | 0.2 |
| check-retarget | 59 | 1.0 |
| signoff run | 1122 | 104.5 |
| check-wiring | 0 | 0.0 |
| total | 1730 | 126.7 |

`signoff run` took 21.9 CPU minutes more than on 89519c1, mostly because ota_ac and ota_op went back to ngspice's Sparse solver (doc/design_review.rst, W10).

dsm_iref added 32 CPU minutes to `signoff run` against the run of be2faaf, most of it the 200 runs of iref_balance and the 200 runs of the trim_sign fault.

The same `.ci/run` on a fresh clone of ac82336, pinned to two cores with taskset, took 26.2 minutes of wall time and 46.7 CPU minutes. Most of `signoff run` is ngspice on the extracted cells, and doc/run_times.rst gives each bench's run time. Note that signoff copies the project with its build folder for every planted fault and runs the fault's build there. Run `make` before `signoff run`, so that every built file is newer than its sources, because a copy whose tables look out of date rebuilds all 28 table runs one at a time.

## Flow

| step | command | output |
|---|---|---|
| tables | `make tables` | build/tables/CORNER/DEVICE.tbl, one ngspice run a device and corner |
| sizing | `make size` | build/BLOCK/predicted.txt and build/BLOCK/sizes.tcl |
| netlist | `make netlist` | build/BLOCK/BLOCK.spice, build/BLOCK/layout.tcl and build/BLOCK/trim.txt |
| layout | `make layout` | build/gds/BLOCK.gds and build/lef/BLOCK.lef |
| views | `make views` | the built views that the committed netlist/ and lef/ must equal |
| prediction check | `make check-predict` | predicted gm, gain, unity-gain frequency and supply current against ngspice at every corner |
| retargeted specs | `make check-retarget` | dsm_ota sized for the specs under tests/cases/retarget, each checked against ngspice at tt |
| mismatch check | `make check-mismatch` | predicted current sigma against fixed-seed ngspice samples |
| provenance check | `make check-provenance` | every width derived again from its table rows |
| layout check | `make check-layout` | guard rings, common-centroid pairs and interdigitated stacks of every GDS |
| layout report | `make layout-report` | build/layout/report.txt and doc/layout/BLOCK.png, the box, gate area and picture of every GDS |
| wiring | `make wiring` | blocks/BLOCK/wiring.txt, each net's wiring capacitance read from the extracted netlists of the last `signoff run` |
| wiring check | `make check-wiring` | each net's wiring in the last `signoff run` against blocks/BLOCK/wiring.txt |

After a change that moves a size, run `make update-views` and commit netlist/ and lef/, because signoff's rebuilt check holds the committed views equal to the built ones.

## Tables

`make tables` runs tables/sweep.sp once for each device and corner (14 ngspice runs, one thread and one run folder each) and packs the result into build/tables/CORNER/DEVICE.tbl. A table has a plain-text header that names the device, corner, model section, temperature and deck, and a float32 body that the sizer reads by seeking. The axes are VGS from 0 to 3.3 V in 25 mV steps, ten VDS values from 0.01 V to 3.0 V, seven VSB values up to 2.8 V, L from 0.5 µm to 20 µm and finger widths of 1, 2, 4 and 10 µm. PMOS axes are magnitudes. DEVICE.stack.tbl holds stacks of 2, 4 and 8 series units of L = 20 µm (a single unit is the finger table at L = 20 µm), and DEVICE.noise.tbl the drain-current noise densities at 1 kHz.

`make tables` also runs tables/mismatch.sp once for each device and corner. It draws 200 diode-connected devices (W = 4 µm, L = 2 µm, 1 µA each) from the kit's mismatch section with a fixed seed (100001 for the NMOS, 100002 for the PMOS, never signoff's 1 to 40) and writes build/tables/CORNER/DEVICE.mismatch, a plain-text file whose `avt` is the threshold mismatch coefficient in V·µm (the gate-voltage sigma times the square root of the gate area). The 14 files built on this machine give 8.49 to 8.59 mV·µm for the NMOS and 11.03 to 11.11 mV·µm for the PMOS.

Every ngspice run of the project uses the PDK's `set ngbehavior=hsa`, as signoff does. Only in that mode do the models carry impact-ionization substrate current, whose drain-to-bulk conductance (column gsub_w) shunts a cascode's output directly.

## Sizing a block

A block has two files under blocks/BLOCK/. spec.tcl repeats every locked row of the block from signoff/channel.limits.toml with a design margin, and a test refuses an entry whose limit differs from the lock. An entry also names the conditions that its figure depends on, such as the load capacitance:

```
entry ota_ugf figure ugf_mhz min 1.0 margin 0.15 when {cload 5e-12}
```

topology.tcl declares the ports, the branch currents that the search chooses, the devices with their terminals, role, current and sizing bias, the matched groups, the choices of gm/ID, L and finger width, the node voltages and the figures. Then run:

```
tclsh sizer/size.tcl dsm_ota
```

The topology commands are these:

| command | meaning |
|---|---|
| `branch NAME start RATIO values {...}` | a branch current that the search chooses, in multiples of the reference, stepped on its sorted grid from the start value |
| `device NAME nfet\|pfet d D g G s S b B role ROLE current EXPR vds V vsb V` | a device, its current as a ratio of the reference or a formula over branches such as `{tail / 2 + casc}`, and the grid VDS and VSB at which it is sized |
| `group NAME DEVICE...` | devices that share one L and one finger width, whose currents become finger counts |
| `choose DEVICE-OR-GROUP gmid {...} L {...} wf {...} stack {...}` | the choices that the search may make, preferred first; with a stack count k above 1 each finger is k series units of the stack table (1 when `stack` is absent) |
| `switch DEVICE ron OHMS L {...} wf {...}` | a switch sized from the VDS = 0.05 V rows so that its on-resistance stays below OHMS at every corner |
| `centroid A B` | two devices of one group drawn ABBA with a dummy at each end, so their finger count is even |
| `interdigitate DEVICE...` | two or more devices of one group, exactly the devices of one row, drawn as interleaved columns of series units (see Interdigitated stacks) |
| `bias DEVICE vgs EXPR L {...} wf {...} stack {...}` | a diode sized for a gate voltage at the typical corner, optionally as a stack of 20 µm units; of its options, the least gate area within 50 mV of the target is taken, or the nearest gate voltage |
| `flow DEVICE EXPR` | the device's current at a corner, such as `mirror(MB1)` for a mirror output or `id(MS1) - id(M1)` for a cascode |
| `node NET EXPR`, `figure NAME EXPR`, `require NAME LEFT >= RIGHT` | node voltages, block figures and design rules over device quantities such as `gm(M1)`, `gsub(MC2)`, `sigma(MC1)`, `v(vbnc)`, spec conditions such as `cond(cload)` and a net's drawn wiring capacitance `wire(o1m)` (see Wiring) |
| `wiring flat FARADS` | one wiring capacitance for every net in place of blocks/BLOCK/wiring.txt, for a block that has not been drawn yet |
| `hold NET VOLTS` | the level of a net while the switches are predicted, for a block whose switches and gates are compared in another phase than its amplifiers |
| `floor SHARE` | the share of its current that every difference flow keeps at four sigma, 0.25 when the statement is absent |
| `ahead POSITIVE NEGATIVE EXPR` | the differential input, in volts at one sigma, that the stages ahead put on a pair inside an amplifier chain, such as `{fig(offset1) * fig(gain1)}` |
| `trim plus P minus M legs {...} pedestal D on {...} dump {...} pins {...} branch B nominal CODE samples N seed S` | the binary trim of a reference pair and the branch that the trim study sets (see The reference sources) |
| `row nfet\|pfet DEVICE...` | a layout row, bottom to top |
| `aspect TARGET` | the layout's width over its height, a positive number, which the writer's placement aims at, 1 when the topology has no statement (see Placement) |

The sizer options are these:

| option | default | meaning |
|---|---|---|
| `--spec FILE` | blocks/BLOCK/spec.tcl | the spec to size for, such as a retargeted one |
| `--limits FILE` | signoff/channel.limits.toml | the rows that the spec must repeat, and the corners |
| `--pending FILE` | signoff/pending | the open items that let a predicted miss through |
| `--out DIR` | build | where BLOCK/predicted.txt and BLOCK/sizes.tcl are written |
| `--passes N` | 8 | the most passes of the search |

### Conditions

A formula reads a condition as `cond(NAME)`. The sizer refuses a spec in which an entry's figure reads a condition that the entry does not name, in which an entry names a condition that its figure never reads (through the figures it reads as well), or in which two entries give one condition two values. A `require` may read any condition that the spec gives. Note that one value a name means that the figures are predicted once, so a spec cannot ask for the unity-gain frequency at one load and the phase margin at another. predicted.txt records every condition, and check-predict passes each one to its deck as a `.param`.

### Wiring

A formula reads the wiring capacitance of a net as `wire(NET)`, in farads, from blocks/BLOCK/wiring.txt. That file is generated by `make wiring` (sizer/write_wiring.tcl) from the extracted netlist that `signoff run signoff/channel.toml` leaves in build/signoff/channel/netlists/, and it is committed with the block. Each net has a line with its capacitance to the supply and ground nets and its total, which adds every coupling to another net, and each pair of coupled nets has a line of its own:

```
net o1m ground 1.82516e-14 total 4.53779e-14
couple o1m o1p 6.53332e-15
```

`wire(NET)` gives the total, so a node is predicted as if every other net were held still. The header names the generator, the netlist and its SHA-256, and the SHA-256 of the GDS that signoff recorded. Capacitors within one net and those on the nodes between the units of a series stack (such as MB5_n1) are left out and counted in the header, because no formula reads those nodes.

The sizer stops with the file and line, and writes nothing, on a garbled line, a net without a value, a net given twice, a net that the block lacks, a block net missing from the file, and a `wire()` of a net that the block lacks. A topology that reads `wire()` without a wiring.txt is refused too, unless it gives `wiring flat FARADS`, which sets every net to one allowance. Use that statement for a block that has not been drawn yet. A `wiring flat` beside a wiring.txt stops the sizer, so the drawn wiring of a block is never left unread.

The wiring moves when the sizes move, so a block is sized, drawn and extracted again until its sizes hold. After `make wiring`, run `make`, and when a size has changed, run `signoff run` and `make wiring` once more. `make check-wiring` runs after `signoff run` in `make test`. It extracts nothing itself, and fails every net whose total differs from wiring.txt by more than 10% either way, every net found on one side only, and a missing netlist or wiring file, because the sizes were then predicted for another layout. It prints a line a net with both values and the change.

tests/wiring_hand.test compares one net with a hand calculation. The net l3 of dsm_iref runs on metal3 tracks, a metal2 column and straps, and the kit's area, fringe and sidewall figures for those layers, read from sky130A.tech, give 192.8 fF for its drawn lengths against 232.3 fF in wiring.txt. The test requires the hand figure over the extracted one to lie between 0.6 and 1.0, because the hand figure leaves out contacts, vias and crossings, so a factor of 2 either way fails.

### Search

The search chooses the branch currents together with gm/ID, L and finger width. It first removes every shortfall below the binding entries' margins, the 150 mV headroom target and the design rules, then takes the least supply current, then the least footprint. The footprint counts every finger as its gate widened by 1 µm in W and in L for its contacts and diffusion, because gate area alone rates 48 fingers of 1 µm as well as 24 of 2 µm, and the longer row makes a wider cell. The supply current is counted as drawn, from every device on the supply net at its group's finger ratio, plus the reference, which enters from the supply as well. Stretch rows are predicted and printed, and the search leaves them out.

Each pass tries every value of each gm/ID, L, finger-width and stack choice. A chosen stack is sized from the stack table, with the unit count in place of L, and a count that the table's grid does not hold stops the sizer with the file and line of its `choose`. The branch that a `trim` statement names is left to the trim study. A trial that does not improve the design is tried once more with each branch one grid step lower, because a higher gm/ID or a longer device is worth its area only when the current can then drop. Each branch then walks its grid in steps of 1, 2, 4 and 8 values while the design improves, and so do all branches stepped together, because one current raised alone can break a rule that ties it to another (a cascode's share of its sink). The search ends after a pass that moves nothing, or after `--passes`.

The search keeps the score of every design that it visits, and a design whose supply current and area cannot beat a best design that already meets every margin is never predicted. It predicts the corners in the order of the best design's worst margins and stops a trial once its shortfall is below the best's. A corner starts from the settled voltages and currents of the design predicted before it, and from the ideal currents when that start does not settle. tests/bench/size_time.sh sizes every block and runs one ngspice .op of each sized netlist with its load in the same job, and prints the ratio of the two times. It reports and never fails on time.

A group's unit is the device of least current in each design, and its finger count is its exact width over the finger width, rounded. A unit whose whole fingers differ from its exact width by more than 25% counts as a shortfall, because a unit drawn as one finger where a fraction of one was asked runs far above the chosen gm/ID. A member whose ratio is not within 2% of a whole number of unit fingers counts as a shortfall too, so choose branch grids that keep every mirror ratio whole (dsm_ota's tail takes whole multiples of ibias, its cascodes halves and its bias legs quarters).

### Misses

Every predicted miss is printed, and the outputs are still written. A miss of a binding row, or of a `require`, then stops the sizer with a non-zero exit status, unless a row `DESIGN:spec:ROW` (or a pattern of it) stands in the pending file. Because the Makefile deletes the outputs of a recipe that fails, `make` stops before it draws the layout of a block that is known to miss, and sizes it again on the next run.

### Matching

Matching is part of the prediction. At every corner each biased device gets a current sigma, `sigma(DEVICE)` in amperes. Its threshold sigma is avt over the square root of its gate area (fingers times finger width times L, times the units of a stack), with avt from that corner's mismatch table, and the draws of different devices are independent. A device fed by the reference pin carries it exactly. A mirror output follows its diode's gate voltage, so it takes gm times both threshold draws and its diode's current deviation scaled by the ratio of their gm. Any other flow sums the deviations of the currents that its formula reads, weighted by the formula's slopes. Write a flow as the circuit settles in use: in dsm_ota the loop balances the two cascode currents, so each half of the pair takes half the tail plus half the difference of the two sinks. A `require` then bounds a derived current, such as a cascode that must keep half its current at four sigma:

```
require casc_floor {id(MC1) - 4 * sigma(MC1)} >= {0.5 * id(MC1)}
```

Every current that is a difference of currents must keep a share of itself at four sigma, at every corner and in every block. A difference flow is a formula flow with a negative slope against a current that it reads, such as a load that takes its side less a bleed sink, or a cascode that takes a sink less a pair half. For a pair inside an amplifier chain, an `ahead` statement gives the offset of the stages ahead, amplified to the pair's input. It moves one device's current by gm times half that voltage and the other's by the same amount the other way, and these deviations reach every difference flow through the same slopes as the threshold draws. The sizer adds a rule `floor_DEVICE`, id − 4 · chain sigma ≥ share · id, for each difference flow, where the chain sigma is the root sum of squares of the device's current sigma and the deviations from the stages ahead. It is predicted, reported and refused like any `require`, and a `require` can read the chain sigma as `chain_sigma(DEVICE)`. In dsm_ota the four floors hold with room, and casc_floor, which asks for half the cascode current, still binds. tests/floor.test covers the rule on small chains.

A switch has two on-resistances. `ron(NAME)` is taken at the node levels, with the `hold` levels in place, and is 1 TΩ for an open switch. `rdrive(NAME)` is taken with the gate driven to the supply, as the switch is sized, so a gate delay can read the device that drives an edge whatever state the prediction holds it in.

Mirror outputs take their diode's gate voltage at their own VDS, so the systematic error of a mirror is part of the prediction. The sizer writes its outputs only when all of them are complete, so a failed run leaves the previous outputs in place.

### Interdigitated stacks

An `interdigitate` statement names two or more devices of one group that are exactly the devices of one row. The layout writer turns each finger of these devices into a stack, a column of its series units with the source end at the bottom, and places the stacks in bands of equal width with a dummy unit at both ends of every row of units. A device takes its slots in mirror pairs through the group's centre, so its gate centroid lies on that centre. A device with an odd count of stacks leaves one stack over, which takes the centre slot or an innermost pair, the devices of fewest stacks first. Each channel between two rows of units is as tall as its own tracks or those of its mirror channel about the centre need, so that mirrored stacks lie exactly opposite. The writer refuses devices of unequal L, finger width or count of series units.

The sizer refuses, with the file and line, a statement of fewer than two devices, a device named twice or already named by an earlier statement, an unknown device, a device in no group or in another group than the first, a statement whose devices are not exactly those of one row, and a row that also holds a `centroid` pair. tests/topology.test covers each of these refusals.

### Placement

The layout writer draws every row across the width of its guard ring, stacks the rows from the bottom and tries several placements. Each try sets one width limit for the rows that give none, and a row longer than its limit is folded into rows of the same type in order, a series chain kept whole where it fits a row of its own. A device that stands in no series chain and is wider than the limit is split into parallel parts of nearly equal finger counts (MS1_r1, MS1_r2, ...), which fill the rows in order like any other device. A common-centroid group longer than the limit is folded into rows that each hold an even number of fingers of both devices in the ABBA order and a dummy at each end, so that both gate centroids coincide in every row. Row j of a folded pair carries the dummies A_dummyLj and A_dummyRj. An interdigitated group takes the fewest bands that fit.

The writer tries nine limits spaced evenly from the widest part that cannot be narrowed (a series chain's widest unit, one finger of a device that can be split, a folded pair's narrowest row) to the longest row. It also tries the whole length of every row, every width at which a split device or a folded pair takes one row fewer, down to 16 rows, and every width at which a group takes one band fewer. A row with its own `max_width` is folded at that width however many rows it takes. It keeps the placement of least bounding-box area among those whose width over height lies within a factor of 2 of the target, a box of exactly 2 to 1 or 1 to 2 of the target included, and of equal areas the aspect nearer the target. The target is 1 unless the topology names another with `aspect TARGET`, so a block is drawn between 1 to 2 and 2 to 1 by default. A call of ::dsz::layout::write with no target in its rows, as in the writer's own tests, tries the nine limits alone and keeps the least area. When no placement comes that close, the writer stops with the file and line of the statement, or with the topology's file when it has none, and the nearest placement:

```
write dsm_iref: layout: blocks/dsm_iref/topology.tcl:205: aspect 8: no placement comes within a factor of 2 of the target, and the nearest is too tall at 3.692 (715.495 um by 193.815 um)
```

Nets run on metal3 tracks, 0.7 µm apart, in the channels between rows, and a net that meets more than one channel takes a metal2 column at the left of the cell, 0.64 µm from the next. The two nets that the devices of a `centroid` pair take on the same terminal are a matched pair, for example the drains outn and outp. In a channel that holds both, the nets of matched pairs come first, nested so that each pair lies mirrored about the middle of the pairs, then an empty track and the other nets, ports first. The columns follow the same order from the cell outwards: the pairs' columns nested about one axis, a column of the ground net vss as long as the pairs' columns, then the single nets. Both nets of a pair then have the same neighbours once each pair is read as one net, and neither lies beside a single net. The ground column shields the pairs from the single nets' columns. With an empty column in its place, the comparator's clk column faced o1p's and took 1.42 fF to o1p against 0.30 fF to o1m, which kicked one side at every clock edge. tests/wiring.test holds clk's coupling to the two nets of every pair of the drawn comparator within 0.5 fF. Nets whose spans lie a track pitch apart or more share a column, pairs with pairs and single nets with single nets. The writer refuses two pairs that match one net to two others.

Note the limits of this symmetry. A net whose partner has no track in a channel is placed there as a single net, which happens where the circuit itself is not symmetric, such as the diode side of a mirror load. Only the nearest neighbours are mirrored, so the outer net of a nested pair faces the row below while its partner faces the empty track, and in the columns the outer net of the outermost pair faces the ground column while its partner faces the next pair or the rows. The tracks of a pair reach their own columns, so they differ in length by the columns between them.

The sizer refuses, with the file and line, an `aspect` statement that does not give exactly one positive number, and a second statement. tests/topology.test covers these refusals and the default target. tests/layout.test covers both ends of the factor of 2, a target that no placement meets, the stack case of tests/cases/layout drawn at targets of 1 and 0.25 in 5 and 19 rows, a 48-finger device split into four parts of 12, a pair folded into rows of two and four fingers just past the width of the longer row, the track order against a check of every pair's neighbours, the nested columns, and the column sharing just past a track pitch. A case with a device split into parts of 7 and 6 fingers and a pair folded into four rows is drawn by Magic, free of DRC errors, equal to its schematic in LVS, and passed by layout/rules/guard_rings.py in every row.

Each line of predicted.txt is a record kind followed by key and value pairs:

| kind | contents |
|---|---|
| branch | a chosen branch current, as a ratio of the reference and in amperes |
| condition | a condition that the spec gives, such as the load capacitance |
| hold | a net level at which the switches are predicted |
| supply | the drawn supply current that the search minimized |
| size | a device's choice, its width and finger count, and the two table rows (VGS `lo` and `hi`) with the `weight` behind its width |
| op | a device's predicted operating point at one corner, with its headroom VDS − VDSAT and its current sigma |
| node | a node voltage at one corner |
| figure | a block figure at one corner |
| require | a design rule of the topology at one corner, such as the folding pole at three times the unity-gain frequency |
| spec | a spec entry at one corner with its verdict |
| trim | the trim study's branch value, step, nominal code, widest error and seed |
| trim_code | one trim code with its bits and its nominal I_REF− over I_REF+ at tt |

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

The search takes the least supply current that meets every entry with its margin, so the margins decide how much slack the signed-off OTA keeps. With a unity-gain margin of 0.15 MHz the sizer chose a tail of 10 times ibias (8.25 µA in all). Its predicted 1.183 MHz at ss_hot came out as 1.106 MHz after extraction (signoff run), and as 1.015 MHz in the worst of 40 mismatch samples there (signoff sim ota_ac --corner ss_hot --samples 40). The margin is therefore 0.25 MHz, and the committed OTA has a tail of 12 times ibias and 9.25 µA in all. Each folding sink carries 48 fingers of 1 µm at L = 8 µm, because the cascode floor needs 384 µm² of gate a sink at ff_cold with the 1 µA cascode that the supply limit leaves, and its unit is a 0.25 µA bias leg of three fingers. Drawn with a row for each sink, the cell grew from 13,804 µm² at a tail of 10 times ibias (signoff figure dsm_ota.area_um2) to a strip of 27,310 µm² at aspect 6.2 (signoff run on c7d70b2). The writer now splits each sink into six parallel parts of 8 fingers (MS1_r1 to MS1_r6) and the tail into three, and folds the rows to an aspect near 1 (see Placement), so the cell is 11,098 µm² (Layout report).

The output, folding and mirror nodes count their drawn wiring from blocks/dsm_ota/wiring.txt (see Wiring). Against ota_ac after extraction, in the signoff run of the commit that carries this table, the predicted unity-gain frequency reads 5% to 8% high and the phase margin 0.6° to 0.8° low:

| corner | unity-gain frequency, predicted | extracted | phase margin, predicted | extracted |
|---|---|---|---|---|
| tt | 1.720 MHz | 1.602 MHz | 81.8° | 82.7° |
| ss_cold | 1.966 MHz | 1.869 MHz | 81.8° | 82.4° |
| ss_hot | 1.384 MHz | 1.298 MHz | 82.1° | 82.6° |
| ff_cold | 2.055 MHz | 1.903 MHz | 81.7° | 82.5° |
| ff_hot | 1.401 MHz | 1.314 MHz | 82.2° | 82.8° |

Signoff runs ota_ac on the extracted OTA over 40 fixed-seed mismatch samples at ss_cold, ff_cold and ff_hot, and ss_hot for the unity-gain frequency, in the project's own rows ota_gain_mismatch, ota_ugf_mismatch, ota_pm_mismatch and ota_supply_mismatch, which hold the locked limits of the four OTA rows in every sample. ota_ac also prints idd_ua, the supply current of the operating point that its own AC analysis solves (ngspice's keepopinfo option keeps that point), so each sample costs one run. The locked row ota_supply is read from ota_op, which holds out at vmid with a source. On the extracted OTA at ff_cold the two benches agree within 0.00001 µA (9.11338 µA against 9.11339 µA, in the runs of doc/run_times.rst).

Every bench keeps ngspice's default Sparse solver. KLU ran ota_ac and ota_op about four times faster on the extracted OTA, with equal figures, until the OTA was drawn with the ground column of the Placement section. KLU then found no operating point at any corner, and its transient fallback left the chopped phase of ota_ac pinned (gain −97 dB at tt), while Sparse solves both phases in about 16 s a run (doc/design_review.rst, W10). ota_noise keeps Sparse, because ngspice 45 refuses a noise analysis under KLU, and so does comparator_tran, because KLU is much slower than Sparse on a transient of the extracted comparator. comparator_balance keeps Sparse too, because on the compact comparator KLU's operating point left the servo at its limit or found none in 44 of 120 samples, all of which Sparse solves (`signoff sim signoff/channel.toml comparator_balance --corner tt,ss_hot,ff_cold --samples 40`, least share 0.648 and offsets from −21.0 mV to +23.6 mV). doc/run_times.rst gives the run time of each bench before and after this choice.

benches/ota_startup.sp ramps vdd, ibias and the input level from 0 V over 1, 10 and 100 µs in both chop phases, with the OTA in unity feedback through the 0.55 V shift, and prints the worst distance of out from 1.65 V (start_err_mv) and the least cascode gate drive vbnc − fl (start_drive_v). To run it over mismatch samples on the schematic, with the operating point of each sample beside it:

```
benches/ota_startup_sweep.sh netlist/dsm_ota.spice ff_hot 1 40
```

The sweep classifies each sample as alive, dead (no live operating point) or startup_dead (a live operating point that some start-up does not reach), and exits non-zero when a run fails to simulate. It is a study and not part of `make test`.

## The comparator

dsm_comparator decides the sign of (out − x) − (vmid − vcm) on each rising edge of clk. Three PMOS-input preamplifiers feed a clocked latch, whose two nodes are buffered into a NAND output latch that holds cmp until the next decision. The first preamplifier is a differential-difference stage, with pair A on out and vmid and pair B on vcm and x, so the shift of the integrator's inverting input x cancels. Its loads are NMOS diodes with a sink that bleeds half of each side's current. The second and third stages have plain diode loads, so no current of theirs is a difference of currents, and the chain gives 30 to 34 dB.

| port | description |
|---|---|
| vdd, vss | 3.3 V supply and ground |
| ibias | bias current into the pin, 0.5 µA |
| out, x | integrator output (0.85 V to 2.45 V) and inverting input (near vcm) |
| vmid, vcm | 1.65 V and 1.1 V |
| clk | 10 MHz clock, 3.3 V logic; the latch is reset while clk is low |
| cmp | decision, high when (out − x) > (vmid − vcm), held until the next rising edge |

While clk is low, the preamplifiers amplify, the latch's tail is switched off and both latch nodes are pulled to vss, so the latch and the gates that it drives draw no current. Each buffer output is precharged high. At the rising edge the PMOS input pair charges the two latch nodes from its own tail, which has a bias branch of its own, and the input's imbalance parts them until the cross-coupled NMOS pair regenerates. The winning node climbs towards the tail node, near 2 V, and its long buffer NMOS pulls the buffer output low, which sets the output latch. The NAND of the two buffer outputs then closes a switch across each preamplifier's outputs, so an overdrive leaves nothing behind, and the switches open again when the latch is reset at the falling edge. The switches close only after the decision, because resets that closed at the rising edge left the latch deciding on its own mismatch (doc/design_review.rst, K2).

The sizer predicts each stage's gain and pole, the input offset from every device's threshold sigma, the latch's time constant, the decision time and the average supply current at every corner, with the drawn wiring of every node from blocks/dsm_comparator/wiring.txt (see Wiring). The decision time adds the delay of the reset line, the common climb of both latch nodes to the cross pair's threshold, the winning node's ramp until its buffer output has fallen to half the supply, and the gate delays of the output latch and inverter. The climb counts the tail current together with the charge that the tail's drain node ts gives up at the edge. The ramp takes the buffer's long NMOS as a square-law device that conducts from its threshold, and each gate delay is the Sakurai-Newton delay of its input's transition and its load. The supply current adds the preamplifier tails, the bias branches, half the latch tail, which flows only while clk is high, and the charge of the reset line, one buffer output and the preamplifier reset line in every cycle. The topology requires 30 dB of preamplifier gain, an offset sigma of 10 mV at most, 21 µA of predicted supply, which leaves 4 µA of the 25 µA row for the extracted wiring, and the floor rule of the sizer (see Matching) on the first stage's loads, with the offset of the stages ahead at the second and third pairs.

`make check-predict` compares the devices, the preamplifier gain and the supply current with benches/comparator_check.sp. The switches and gates are compared in a 40 ns transient with clk low from a held high decision. The supply current is averaged over three clocked decisions of ±100 mV. The latch devices are compared at their regenerating bias, an operating point with clk high and the input balanced, where the bench joins the two latch nodes with 1 Ω, which carries no current there, because the operating point otherwise finds a decided latch at the hot corners. tests/comparator.test compares the predicted regeneration time constant with a transient of the latch at tt, to which the deck adds the extracted wiring of dm and dp from wiring.txt, with their coupling drawn between the two nodes.

### Benches

| bench | what it prints | how |
|---|---|---|
| comparator_tran | decide_pos_ns, decide_neg_ns, idd_ua | four decisions at 10 MHz with x 7.5 mV above vcm: −0.8 V, +1 mV, +0.8 V and −1 mV; no time is printed unless every decision went the right way within its period |
| comparator_balance | offset_mv, alive_share1 to alive_share3, alive_share | one operating point with clk low, with a bench-side servo on the decision input that balances o3p against o3m |
| comparator_trip | offset_mv, decide_pos_ns, decide_neg_ns, idd_ua | the balance of comparator_balance, then, in the same run with the servo off, the four decisions of comparator_tran about the sample's own trip point |
| comparator_offset | offset_mv | a 14-step bisection of the input between −100 mV and +100 mV, 16 transients a sample, a study on the schematic that no row uses |

In comparator_balance, a servo of ±250 mV reach holds the third stage's outputs equal, and the decision input that it settles at is the offset. A balance beyond ±200 mV, or a chain gain at the balance below 10, prints no figure, so a chain pinned at the servo's limit or dead on both sides never reads as an offset. Because device currents can't be read on the extracted cell, each side's load current is measured by a bench-side replica: a diode-connected device of the load's L and finger width with 1000 times its fingers, whose gate and drain follow the side's node. alive_share is the least side current of any stage over that stage's designed load current (1.5 µA in the first stage, 1 µA in the others), so it catches one side starving and both sides starving together. The replicas read only the node voltage, so a load's own threshold draw is not seen. tests/balance.test fails when the replica sizes or the designed currents in the deck differ from the sized netlist and predicted.txt, and checks the deck on stand-in circuits of set offset, gain and side currents.

### Results

The figures after extraction come from `signoff run signoff/channel.toml` on the commit that carries this table, the mismatch rows over signoff's 40 fixed-seed samples.

| row | corners | result |
|---|---|---|
| comparator_rise | five | 21.9 to 28.9 ns (worst ss_cold), predicted 23.3 to 27.6 ns |
| comparator_fall | five | 19.8 to 24.4 ns (worst ss_hot), predicted 22.0 to 26.5 ns |
| comparator_supply | five | 20.0 to 22.6 µA (worst ff_hot), predicted 16.5 to 16.8 µA |
| comparator_alive | tt, ss_hot, ff_cold | least share 0.637 (ff_cold), every sample alive |
| comparator_offset_bound | tt, ss_hot, ff_cold | −23.9 mV to +18.9 mV, sigma 10.2 mV at tt against 8.5 mV predicted |
| comparator_rise_trip, comparator_fall_trip | ff_hot | 28 of 40 samples decide in 20.2 to 29.2 ns and 18.2 to 26.1 ns, none decides trip + 1 mV low, and 12 decide trip − 1 mV high |
| (study) comparator_trip | ss_cold | before the rows were folded, 32 of 40 samples decided in 15.8 to 22.7 ns and 14.1 to 19.0 ns, 8 decided trip + 1 mV low (`signoff sim ... comparator_trip --corner ss_cold --samples 40` on be2faaf) |
| (study) comparator_balance | ss_cold, ff_hot | before the rows were folded, every sample was alive, least share 0.71 and 0.78, offset −25.2 mV to +20.7 mV (`signoff sim ... comparator_balance --corner C --samples 40` on be2faaf) |

On the schematic at tt (`signoff sim signoff/channel.toml comparator_offset --schematic --corner tt --samples 40`), every sample is alive and the bisection gives offsets from −16.5 mV to +21.9 mV, a sigma of 9.86 mV. For the first ten of these samples, comparator_balance and the bisection agree within 0.69 mV, inside 1 mV plus the latch's predicted share of 0.36 mV. comparator_trip decides every one of the 40 samples at tt, ss_hot and ff_hot on the schematic.

The committed comparator was sized with the wiring of its own extraction (see Wiring). The search then took 14.5 µA for its branches, with a latch tail of 6 fingers, and the cell is 7,496 µm². Its predicted decision time is within 20% of comparator_tran after extraction at every corner:

| corner | rising, predicted | rising, extracted | falling, predicted | falling, extracted |
|---|---|---|---|---|
| tt | 24.4 ns | 25.2 ns | 23.2 ns | 21.6 ns |
| ss_cold | 27.6 ns | 28.9 ns | 26.5 ns | 22.4 ns |
| ss_hot | 26.2 ns | 24.6 ns | 24.7 ns | 24.4 ns |
| ff_cold | 23.2 ns | 25.8 ns | 22.2 ns | 19.8 ns |
| ff_hot | 23.3 ns | 21.9 ns | 22.0 ns | 21.5 ns |

The predicted supply current, 16.7 µA at tt, reads 20% below comparator_tran's 20.9 µA there. The prediction charges the reset line, one buffer output and the preamplifier reset line in each cycle, and which other charges make up the rest has not been measured. The topology's rule of 21 µA predicted, which leaves 4 µA of the 25 µA row for what the prediction lacks, covers it.

The trip-point rows stay in signoff/pending. After extraction, the first stage settles more slowly than the later ones, so at the deciding edge the later stages' own offsets are not yet cancelled by the first stage's output, and the clocked trip point of some samples lies more than 1 mV from the balance. doc/design_review.rst (K12) records the layouts and sizings that were tried.

## The reference sources

dsm_iref holds the integrator's two reference currents. I_REF+ is a cascoded PMOS source and I_REF− a cascoded NMOS sink, both mirrored from the reference that enters iref, and each is steered either into the virtual ground or into vcm. I_REF− has four binary trim legs, and each code step adds one trim step to it.

| port | description |
|---|---|
| vdd, vss | 3.3 V supply and ground |
| iref | reference current into the pin, 300 nA |
| x | integrator's virtual ground, 1.1 V |
| vcm | 1.1 V |
| sup | I_REF+ into x when high, into vcm when low |
| sdn | I_REF− out of x when high, out of vcm when low |
| trim0 to trim3 | trim code, 3.3 V logic, code 8 at the nominal balance |

The sizer writes build/dsm_iref/trim.txt with every code's bits and nominal ratio in comment lines and one card, such as `.param trim_step_pct = 0.158049 trim_nominal = 8`. A code is taken from the error e = (I_REF+ − I_REF−) / 300 nA × 100, measured at code 8 at 27 °C, as clamp(trim_nominal + round(e / trim_step_pct), 0, 15), with halves rounded away from zero. A positive e means that I_REF− is short and asks for a higher code.

After power-up, I_REF+ and I_REF− take milliseconds to settle, because the trim branch charges its stacks of 20 µm units from a few nanoamperes, and until then the pedestal and the trim legs are missing. Wait until both currents have settled before the trim measurement or a conversion.

### Sizing and trim

The mirror devices are stacks of four 20 µm units near gm/ID = 5, so that a source's error, gm/ID times its threshold shift, is small and moves little with temperature. The trim legs ML1, ML2, ML4 and ML8 (1, 2, 4 and 8 units) and the pedestal MLP (8 units) mirror the diode MNT, which the scaled-down branch MN3, MPT and MPT2 feeds. The pedestal adds 8 units to the PMOS diode MP0, so I_REF+ equals I_REF− at code 8. One unit is 1/(32 · trimdiv) of I_REF, and the trim study sets the branch trimdiv, never the search. The topology's `trim` statement names these parts:

```
trim plus MP1 minus MN1 legs {ML1 ML2 ML4 ML8} pedestal MLP on {MT0 MT1 MT2 MT3} dump {MD0 MD1 MD2 MD3} pins {trim0 trim1 trim2 trim3} branch trimdiv nominal 8 samples 200 seed 100001
```

The sizer refuses, with the file and line, a `trim` statement that names an unknown device or branch, or whose legs, on switches and dump switches are not one a pin. Each on switch must join its leg's drain to the minus device's drain with its pin on the gate, and each dump switch must reach the leg's drain with the inverted pin (trimKb) on the gate. The study also refuses legs that are not 1, 2, 4 and 8 units, a pedestal of other than 8 units, and a plus device that does not carry the minus device's current and the pedestal. The netlist and layout writer takes the gates of bit K's on and dump switches from one small procedure, trim_gates, and the study never calls it.

The study runs after the search, on the predictions of every signoff corner. Sample i draws one standard-normal threshold shift for every biased device, in topology order, from Tcl's generator seeded with seed + i − 1, and keeps those draws at every corner, so each sample is one chip. A current of the sample is its predicted nominal current plus the engine's deviation coefficients times the draws, which is the linear model behind `sigma(DEVICE)`. The error e is taken at code 8 at tt and turned into a code by the rule of trim.txt, and that code is evaluated again at every corner. Note that the tables hold ss and ff only at −40 °C and 125 °C, so the 27 °C measurement of every chip is taken at tt.

The codes reach seven steps above code 8 and eight below. The range of 15 steps is therefore twice the widest |e| at code 8 plus one step, so the step must be at least the widest |e| over seven. trimdiv takes the grid value with the finest step that is still that coarse, the block is searched again at that value, and the study runs once more with the new legs and their own draws. The step in trim.txt is the legs' nominal current at tt over 15 steps. At each corner balance_pct is the worst residue of the 200 samples plus half a step, and untrimmed_pct is the sample sigma of e at code 8. Both are written to predicted.txt as figures, so iref_balance and iref_mismatch are judged like any entry. The sizer stops with the figures when balance_pct exceeds the limit less its margin (0.75%) at any corner.

The search takes the least footprint and never sees the study, so the topology gives nmir and pmir stacks of four alone. With stacks of two the study predicted 1.01% at ff_cold, and stacks of eight took four times the gate area for a worst balance of 0.51%. MPB and MBN take half of MP0's current, so the ratios of pmir stay whole at every trimdiv. `make` sizes dsm_iref and writes its netlist, trim.txt and layout script.

| group | devices | stack | fingers | finger width | gm/ID |
|---|---|---|---|---|---|
| nmir | MN0, MN1, MN2, MNB, MN3 | 4 | 4, 4, 4, 2, 1 | 1 µm | 5 |
| pmir | MP0, MP1, MPB | 4 | 6, 6, 3 | 2 µm | 5 |
| ptrim | MPT, MPT2 | 8 | 16, 1 | 1 µm | 8 |
| ntrim | MNT, ML1, ML2, ML4, ML8, MLP | 8 | 8, 1, 2, 4, 8, 8 | 1 µm | 16 |

The widest error at code 8 is 1.128% of 200 samples, which needs a step of at least 0.161%, so trimdiv is 16, with a designed step of 0.195% and a predicted step of 0.198% at tt. The study predicts these figures (`make size` on the commit that carries this table):

| corner | balance_pct | untrimmed_pct |
|---|---|---|
| tt | 0.207 | 0.405 |
| ss_cold | 0.650 | 0.472 |
| ss_hot | 0.647 | 0.327 |
| ff_cold | 0.665 | 0.494 |
| ff_hot | 0.644 | 0.341 |

tests/trim.test sizes a stacked pair and a weak-inversion pair of single devices (12 µm and 14 µm wide at L = 8 µm, gm/ID 16 and 14). The study accepts the first and refuses the second, whose untrimmed sigma is 3.2% at tt and whose balance reaches 4.7% at ff_hot. The test also covers the code rule just past each rounding edge and at both clamps, the worst residue in both orders, the round trip and garbled forms of trim.txt, garbled `trim` statements, off-grid stack counts, the writer's decode, and one sample's error against a hand sum of gm times threshold shift along the mirrors.

### Layout

The topology interdigitates the four mirror groups nmir, pmir, ntrim and ptrim, each in a row of its own, and puts the small devices of each type in one row, which the writer folds at the width of the cell. It asks for a square cell:

```
row nfet MN0 MN1 MN2 MNB MN3
row nfet MNT ML1 ML2 ML4 ML8 MLP
row nfet MBN MNC1 MT0 MT1 MT2 MT3 MD0 MD1 MD2 MD3 MSU MSUB MSD MSDB MIUN MIDN MI0N MI1N MI2N MI3N
row pfet MIUP MIDP MI0P MI1P MI2P MI3P MBP MPC1
row pfet MPT MPT2
row pfet MP0 MP1 MPB

interdigitate MN0 MN1 MN2 MNB MN3
interdigitate MP0 MP1 MPB
interdigitate MNT ML1 ML2 ML4 ML8 MLP
interdigitate MPT MPT2

aspect 1
```

`make` draws ntrim's 31 stacks of eight 20 µm units in three bands of eleven columns, and the other groups in one band each, so ptrim's 17 stacks and two dummies (405.4 µm) set the width. The smallest placement within 2 to 1 of the target is 1.41 to 1, and the single-band placement, which the writer names as the nearest when the topology asks for `aspect 8`, is 3.69 to 1 (715.5 µm by 193.8 µm) and 2.2% larger. `make check-layout` finds the gate centroid of every device of these groups on its group's centre (0.00 nm off, within the 5 nm limit), and `signoff run signoff/channel.toml --only drc,lvs,pex` passes drc, lvs and pex for all three cells. The figures below are those of layout/report.py on build/gds/dsm_iref.gds after `make`: on 89519c1 (nine rows, one band each), on c7d70b2 (aspect 1, tracks 0.8 µm apart, whose signoff run gave dsm_iref.area_um2 = 151,331), and on the commit that carries this table (tracks 0.7 µm and columns 0.64 µm apart, whose signoff run gives dsm_iref.area_um2 = 135,669).

| layout | box (µm) | area (µm²) | aspect | gate, netlist (µm²) | gate, drawn with dummies (µm²) |
|---|---|---|---|---|---|
| 89519c1 | 725.255 × 231.340 | 167,780 | 3.135 | 11,558 | 12,678 |
| aspect 1, c7d70b2 | 452.620 × 334.345 | 151,331 | 1.354 | 11,558 | 13,638 |
| now | 437.580 × 310.045 | 135,669 | 1.411 | 11,558 | 13,638 |

The cell is still ten times its gate area, and the writer's plan shows where the area goes (a probe of ::dsz::layout::Plan on the sizes of the commit that carries this table). The rows with their rings take 110 µm of the 310 µm height, and the space between them, mostly routing channels, takes the other 200 µm (about 81,000 µm² over the rows' 408 µm), because a row of 20 µm units is 2.4 µm tall while the channel above it carries a metal3 track, 0.7 µm apart, for the node between units of every device in the group. The 55 side columns at the left, one metal2 column for every net that meets more than one channel, 0.64 µm apart, take 29.6 µm of the width (about 9,200 µm²), and most of them join the nodes between units of ntrim's devices across its three bands. The writer never places two rows side by side, so the space beside rows shorter than ptrim's stays empty.

### Benches

| bench | what it prints | how |
|---|---|---|
| iref_trim | balance_pct, untrimmed_pct, code | three operating points of one sample in one ngspice run: code 8 at the corner, code 8 at 27 °C and 3.3 V, and the code from the rule back at the corner |

Both sources are steered into vcm, which a bench source holds at 1.1 V, so that source carries I_REF+ less I_REF−. x is held at 1.1 V by a source of its own. A leg that is off flows from vdd, so vcm carries only the two sources. The trim pins and sup and sdn are driven to 0 V or to the supply. untrimmed_pct is the signed e at code 8 at the corner's temperature, and balance_pct is |I_REF+ − I_REF−| / 300 nA × 100 at the applied code and the corner's temperature. The bench never searches codes. The kit draws a sample's mismatch once, when ngspice reads the deck, so all three phases see the same sample.

The deck includes `$ROOT/build/dsm_iref/trim.txt`. signoff replaces $ROOT with the project's root and reads the file into the deck, so a missing trim.txt stops the bench before any run. The control script keeps the corner's temperature, which signoff sets with `.temp`, switches to 27 °C with `option temp=27` and back with `option temp` and the kept value. A kit device read after the switch equals a run at 27 °C, and read after the return it equals its first reading bit for bit.

No figure is printed when trim.txt gives no positive step or no whole nominal code from 0 to 15, when any of the three operating points fails, or when the code is not a whole number from 0 to 15. The phases stop at the first one that fails. Note that ngspice leaves an empty plot after a failed op, so the bench counts a reading only from a plot that holds the current of the vcm source, and destroys every plot once it is read.

tests/iref_trim.test runs the bench on behavioural stand-ins with set currents, trim step and slopes over temperature and supply, and compares the printed code and figures with hand values. It covers the rounding edges at 0.49 and 0.51 steps either way, clamping at 7.4, 7.6, −8.4 and −8.6 steps, a code taken at 3.3 V when the corner's supply is 3.0 V, the temperature switch on a kit device, a missing or garbled trim.txt and failed operating points. Its runs write the kit's tt section out, as signoff does, because a `.lib` card makes ngspice read the whole library and adds about 4 s to every run.

### Results

signoff extracts dsm_iref with its wiring capacitance alone (`parasitics = "c"` in signoff/channel.toml), because its figures are DC currents of at most 300 nA, whose drops over the wiring are microvolts. The RC netlist of the drawn cell holds 376,000 lines, and its three operating points took 14 minutes of wall time while other runs shared the machine, against about 2 s with capacitance alone. Both give the same balance without mismatch at ff_hot, 0.0230 nA with capacitance alone and 0.0211 nA with RC (`signoff sim ... iref_trim --corner ff_hot --samples 0` on 7bc7e94, the RC run with the cell's parasitics set to rc in a scratch copy of the configuration).

The figures after extraction come from `signoff run signoff/channel.toml` on the commit that carries this table, over signoff's 40 fixed-seed samples at each corner:

| corner | worst balance_pct | untrimmed_pct, sigma and mean | codes |
|---|---|---|---|
| tt | 0.107 | 0.535, −0.227 | 3 to 13 |
| ss_cold | 0.349 | 0.616, −0.421 | 2 to 13 |
| ss_hot | 0.353 | 0.439, −0.133 | 2 to 13 |
| ff_cold | 0.428 | 0.642, −0.352 | 3 to 14 |
| ff_hot | 0.276 | 0.457, −0.085 | 3 to 14 |

iref_balance (at most 1%) holds in all 200 samples, and iref_mismatch, the untrimmed sigma at tt, is 0.535% against its 1% stretch bound. The kit draws each sample's thresholds in the order of the netlist's devices, so a new extraction draws other samples: the run on c7d70b2, before the rows were folded, gave a worst balance of 0.304% (ss_cold) and an untrimmed sigma of 0.380% at tt, and the run on 7bc7e94, before the layout took aspect 1, 0.339% (ff_cold) and 0.441%. The study predicts an untrimmed sigma of 0.405% at tt, inside the spread of these three draws, and the schematic's 0.44% and make check-mismatch's 15% to 23% on the stacks' own currents read above it, because the study takes the area rule for the stacks (signoff/pending, miss:stack_sigma). Its worst balance over 200 samples, 0.65%, reads about twice the worst of the 40 samples. On the schematic, the same 40 samples give a worst balance of 0.39% at ss_cold and untrimmed sigmas of 0.36% to 0.53% (`signoff sim signoff/channel.toml iref_trim --schematic --corner C --samples 40` on 7bc7e94).

## The current conveyor

dsm_conveyor holds the working electrode iin at vcm in every phase and passes the electrode current, ±300 nA full scale of either sign, to out, which the channel steers to the integrator's virtual ground or to vcm. The signal passes two common-gate devices and no mirror, so its gain is one by Kirchhoff's law. The sink MSK1 draws a standing current from iin, and the NMOS common gate MCN carries that current less the electrode's from d. The source MSRC feeds d with the sum of both standing currents, and the PMOS common gate MCP passes the rest to out, where the sink MSK2 takes its own standing current back. What leaves out is the electrode current plus the difference of the three standing currents, which the channel subtracts as its count at zero electrode current.

| port | description |
|---|---|
| vdd, vss | 3.3 V supply and ground |
| ibias | bias current into the pin, 0.5 µA |
| iin | working electrode, held at vcm |
| sense | gate of the regulation amplifier, joined to iin at the electrode |
| out | output current, at the integrator's virtual ground or at vcm (1.1 V) |
| vcm | 1.1 V reference |

The regulation amplifier compares sense with vcm and drives MCN's gate g1 near 2.2 V, so that MCN's source holds iin. Its NMOS pair sits with its tail 0.19 V above ground at ss_cold, so the tail mirrors a diode of its own in weak inversion, fed from the PMOS source mirror, and not the strong-inversion stacks. MCP's gate is at vcm, which puts d one gate voltage above it, near 2.4 V. sense is a separate pin so that the loop can be opened at a gate in the benches. MCC, an NMOS gate capacitor under g1, sets the amplifier's bandwidth. It is declared as a switch in the topology, because the sizer has no capacitor statement, and its size comes from the low-VDS rows.

After power-up, iin sits near 0 V until the bias stacks, which charge from 0.1 µA, have come up, and this takes longer than a conversion. Start converting only after iin has reached vcm.

The sizer chooses the standing currents in steps of 0.1 µA, the current of the source mirror's leg, so the source's fingers equal the two sinks' and the standing currents cancel by their finger counts. The amplifier's tail is held at 0.15 µA. The mirrors are stacks of eight 20 µm units at gm/ID = 4, because their threshold draws set the offset. The predicted figures are these, at every corner, with the electrode model of conveyor_pm (R_S = 10 kΩ, C_WE = 400 pF) as constants of the topology:

| figure | formula |
|---|---|
| rin_ohm | 1 / ((gm + gmb) of MCN × (1 + the amplifier's gain at 1 kHz)) |
| pm_open_deg | the amplifier's gain-bandwidth with MCN's bootstrapped gate taken out of g1, the mirror pole and its zero, and the follower pole at iin |
| pm_electrode_deg | the crossing where the follower into R_S and C_WE passes gm R_S / (1 + (gm + gmb) R_S) of g1, found in two fixed-point steps, with the electrode's phase there |
| transfer_err_pct | MSRC's output conductance times d's fall at −300 nA, ln(I / (I − 300 nA)) over MCP's gm/ID |
| offset_na | the root sum of each standing current's own threshold draw, the bias diode's cancelling |
| idd_ua | the source, the source mirror's legs, the amplifier and the bias input |

The topology holds 800 Ω, 0.4%, 62° and 1.8 µA against the rows' 1 kΩ, 0.5%, 60° and 2 µA, 50 nA through each common-gate device at full scale, and an offset sigma of 3 nA. The phase-margin prediction reads within about 6° of conveyor_pm on the sized schematics, in both senses, so the rule keeps a margin of 2° and the bench is the gate.

### Benches

| bench | what it prints | how |
|---|---|---|
| conveyor_rin | rin_ohm, rin_100hz_ohm, rin_10khz_ohm | an AC current into iin on 0 A, out held at vcm |
| conveyor_transfer | err_p30_pct to err_m300_pct, transfer_err_pct, offset_na, idd_ua | one operating point at each of 0, ±30, ±100 and ±300 nA; the output at 0 nA is taken out of each, and printed as offset_na |
| conveyor_pm | pm_electrode_deg, pm_open_deg, ugf_electrode_khz, ugf_open_khz, pm_deg, dc_loop_db | the loop opened at the sense gate, with the electrode model at iin and with R_S at 1 TΩ, the worse margin printed |

conveyor_pm combines a voltage and a current injection at the break into the loop gain, because with iin open the sense gate's impedance is only about 27 times the iin node's at the crossing, where a voltage injection alone read 2° to 3° high. A case whose operating point leaves iin more than 10 mV from vcm, whose loop never crosses unity, or whose phase at 1 Hz shows a loop of the wrong sign prints no margin. tests/conveyor_benches.test runs each deck on stand-ins of known resistance, gain error, offset and loop gain, and tests/conveyor.test compares the predicted input resistance, transfer error and offset sigma with simulations of the sized netlist.

### Results

The figures after extraction come from `signoff run signoff/channel.toml` on the commit that adds the block, with the cell extracted with its wiring capacitance alone (`parasitics = "c"`), because its RC netlist of 11 MB took over 7 CPU minutes for one run of conveyor_transfer.

| row | corners | result | predicted |
|---|---|---|---|
| conveyor_rin | five | 284 to 585 Ω (worst ff_hot) | 240 to 471 Ω |
| conveyor_transfer | five | 0.058% to 0.061% (worst ss_cold), each at −300 nA | 0.083% to 0.091% |
| conveyor_pm | five | 60.4° (tt) to 61.1°, with iin open; 67.0° to 77.9° with the electrode | 69.6° to 71.0° open, 65.0° to 77.3° electrode |
| conveyor_supply | five | 1.639 to 1.649 µA (worst ff_hot) | 1.640 to 1.649 µA |
| conveyor_offset (stretch) | tt, 40 samples | sigma 3.26 nA, above the 3 nA stretch bound | 2.20 nA |

The phase margin with iin open fell from 69.2° on the schematic to 60.4° after extraction, because the drawn iin carries 142 fF of wiring against the 20 fF allowance that the cell was sized with, which lowers the follower's pole at iin. Over 40 mismatch samples (`signoff sim signoff/channel.toml conveyor_pm --corner ss_hot,ff_cold --samples 40`), that margin falls below 60° in 3 samples at ss_hot and 11 at ff_cold, the least 58.5°, while the electrode case keeps 65.7° or more. The re-size with the drawn wiring (see Wiring) is not done yet, and until it is, dsm_conveyor stays in signoff/pending and out of `make wiring` and `make check-wiring`. Without mismatch, the output at zero electrode current is −0.34 nA to −2.29 nA at the five corners. The cell takes 82,428 µm², most of it the 13,650 µm² of gate in the mirror stacks, whose area the offset sets.

## Prediction check

`make check-predict` runs each block's check deck (benches/ota_check.sp, benches/comparator_check.sp, benches/iref_check.sp) on the sized netlist at the five signoff corners, with the load and any other condition that predicted.txt records. It compares gm of every saturated device and of every latch device, the drain current of every unit of a biased stack (whose gm is not the stack's), the on-resistance of every closed switch whose gate sits at a rail, and the DC gain (as a ratio of linear gains), unity-gain frequency and supply current, with predicted.txt within 20%, and it requires 100 mV of VDS − VDSAT for every saturated device both in the operating point and in the prediction. It ends with `check-predict: N compared, N failed` and exits non-zero on any failure or unreadable input.

## Retargeted specs

Each folder under tests/cases/retarget holds a spec.tcl and the limits.toml that it repeats. `make check-retarget` sizes dsm_ota for each of them from the committed topology, writes the netlist and runs the prediction check at tt with `-corners tt`. wide asks for 2.0 MHz into 10 pF with 40 µA of supply, and lean for 7.5 µA of supply with the unity-gain limit lowered to 0.8 MHz.

## Mismatch check

`make check-mismatch` places 40 copies of benches/ota_spread.sp, each an OTA with out held at vmid, in one ngspice run with the kit's mismatch section and seed 100101, once at tt and once at ff_cold, where gm/ID and so the sigma are highest. Every copy draws its own thresholds. The check compares the sample sigma of each listed device's drain current (the tail, the sinks, the pair, the cascodes and the tail's bias mirror) with the predicted sigma in predicted.txt, and fails a device whose ratio lies outside 1 ± 0.35, so a prediction off by a factor of 2 either way fails. It ends with `check-mismatch: N compared, N failed` and exits non-zero on any failure or unreadable input. dsm_iref is checked the same way, with benches/iref_spread.sp and seed 100301, on the first unit of its stacks MN1, MN2, MP0, MP1, MPB and MNT, whose simulated sigma reads 15% to 23% above the predicted (signoff/pending, miss:stack_sigma). dsm_conveyor is checked with benches/conveyor_spread.sp and seed 100401, at zero electrode current with sense joined to iin, on the first unit of its stacks MSK1, MSK2, MSRC, MPD and MNP and on MTL, MCN and MCP. Its stacks read 8% to 25% above the predicted sigma (`tclsh sizer/check_mismatch.tcl dsm_conveyor` on the sized netlist of the commit that adds the block).

The sized netlist writes `mult` beside `m` on every instance. The kit divides its threshold draw by the square root of l·w·mult, and ngspice does not pass `m` into `mult`, so without it all fingers of an instance share one draw and a mismatch run of the schematic spreads as if each device were one finger. The extracted netlist has one instance a finger and needs no such parameter.

## Provenance and layout checks

`make check-provenance` re-derives every width from the two table rows and the weight that predicted.txt records, with interpolation code of its own, and requires agreement within 0.5%, equal finger counts, and the netlist's W, L and m. `make check-layout` runs layout/rules/guard_rings.py on every GDS. It requires closed guard rings of tap around every device, tied to vss and vdd, and the gate centroids of every common-centroid pair within 5 nm with a dummy at each end (`--pair A B`, once for each pair). A pair that the writer folds over several rows must also have fingers of both devices in every row, with the row's gate centroids within the same limit. Row j of such a pair, counted from the bottom, carries the dummies A_dummyLj and A_dummyRj at its ends in place of A_dummyL and A_dummyR. For each interdigitated group (`--interdigitated A B ...`, once for each group) it requires stacks of equal gate area, every device's gate centroid within 5 nm of the group's centre, and a dummy at both ends of every row of units. A device with an odd count of stacks may lie off the centre by the distance of the place that its unpaired stack takes, divided by its count of stacks.

## Layout report

`make layout-report` runs layout/report.py on every block's GDS after `make layout`. The script is a KLayout Python script, run by `$PYTHON_EXE`, and it prints one line a block, which the target collects in build/layout/report.txt, and writes a picture 800 pixels wide to doc/layout/BLOCK.png. To report one block:

```
$PYTHON_EXE layout/report.py build/gds/dsm_ota.gds --cell dsm_ota --png doc/layout/dsm_ota.png
```

The line gives the cell name followed by key and value pairs:

| key | value |
|---|---|
| width_um, height_um | the sides of the cell's bounding box over every layer |
| area_um2 | width times height |
| aspect | the longer side over the shorter |
| gate_um2 | the area of the flattened cell where poly (66/20) lies over diffusion (65/20) inside the thick-oxide marker hvi (75/20), less tap (65/44) |
| gate_over_box | gate_um2 over area_um2 |

The layer numbers are those of the kit's sky130A.lyp, and the gate region is the one that the kit's LVS takes for the thick-oxide devices. Note that dummy fingers are drawn gates and count. In dsm_ota the sum of W·L·m over netlist/dsm_ota.spice, stacks included, is 1,897 µm², and the drawn gate area is 1,903 µm² (0.32% more), which is the two dummy fingers of W = 4 µm and L = 0.75 µm at the ends of the input pair. tests/layout_report.test requires the two to agree within 1%, and it checks every figure against hand values on small GDS cases that it builds with the klayout module.

The script exits with status 1 and a message when the file is missing or is not GDS, when KLayout cannot read it, when the file lacks the cell of `--cell` or has several top cells and no `--cell`, when the cell is empty or has no thick-oxide gate, and when the picture cannot be written. The picture takes its colours from $PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp.

| block | box (µm) | area (µm²) | aspect | gate area (µm²) | gate over box | wiring (fF) |
|---|---|---|---|---|---|---|
| dsm_ota | 77.010 × 144.105 | 11,097.5 | 1.871 | 1,903.0 | 0.1715 | 1,522.5 |
| dsm_comparator | 63.995 × 117.135 | 7,496.1 | 1.830 | 384.0 | 0.0512 | 990.5 |
| dsm_iref | 437.580 × 310.045 | 135,669.5 | 1.411 | 13,638.0 | 0.1005 | 16,710.8 |
| dsm_conveyor | 280.240 × 294.135 | 82,428.4 | 1.050 | 13,650.0 | 0.1656 | 13,110.6 |

The wiring capacitance is the figure CELL.wiring_fF of `signoff run signoff/channel.toml` on the commit that carries this table, and the box areas equal that run's CELL.area_um2. Drawn in single rows on c7d70b2, the same blocks took 27,310 µm² at aspect 6.2 (dsm_ota, 1,953 fF of wiring), 9,042 µm² (dsm_comparator, 1,163 fF) and 151,331 µm² (dsm_iref, 17,709 fF).

The pictures below are written by layout/report.py (`make layout-report`), so commit doc/layout/ again after a change that moves the layout.

![dsm_ota layout](doc/layout/dsm_ota.png)

![dsm_comparator layout](doc/layout/dsm_comparator.png)

![dsm_iref layout](doc/layout/dsm_iref.png)

![dsm_conveyor layout](doc/layout/dsm_conveyor.png)

## Planted faults

Each fault is a patch under tests/faults/ that signoff applies to a copy of the project.

| fault | build | must fail |
|---|---|---|
| cascode_min_l | every cascode drawn at L = 0.5 µm after sizing | spec:ota_gain |
| reversed_interpolation | the gm/ID inversion interpolates in reverse | make check-provenance |
| sigma_per_finger | the mismatch term takes the gate area of one finger | make -k check-mismatch |
| trim_sign | each trim leg's on switch takes the inverted pin and its dump switch the pin, so code c acts as 15 − c | spec:iref_balance |

With sigma_per_finger, the trim study of dsm_iref refuses the faulted sigma, so the sizing of dsm_iref stops. `make -k` then runs check-mismatch on the two blocks that size, and it fails on dsm_ota. trim_sign fails iref_balance in 45 of 200 samples, worst 2.10% at ff_cold (`signoff run` on c7d70b2).

## Repository

| folder | contents |
|---|---|
| sizer/ | the Tcl sizer, `tclsh sizer/size.tcl BLOCK` |
| tables/ | the sweep and mismatch decks and their runners |
| blocks/BLOCK/ | spec.tcl and topology.tcl |
| benches/ | signoff benches and own check decks |
| netlist/, lef/ | committed views, generated by `make update-views` |
| signoff/ | channel.toml, the locked channel.limits.toml and the open items in pending |
| layout/rules/ | the guard-ring, common-centroid and interdigitation check, and a Magic DRC and netgen LVS script for one cell |
| layout/report.py | the layout report of one GDS |
| doc/ | design_review.rst, run_times.rst and layout/BLOCK.png, the pictures written by layout/report.py |
| .ci/ | the CI script `run`, and `stage` and stages.tcl, which time each stage and print the table |
| tests/ | tcltest suites, tests/cases/ (own inputs), tests/faults/ (planted bugs), tests/bench/ (the sizing-time report) |
