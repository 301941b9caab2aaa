Design review findings
======================

The plan of the channel was reviewed before any design work, a second set of cases was raised later by reading the plan and the specification, the sizer's mismatch change, its currents-and-loads change, the comparator change, the I_REF and trim change, the compaction change and the wiring change had a review each, and runs of the landed OTA and comparator on a fresh clone gave four more findings (R15 to R18). This table keeps every finding with the fix that the project carries, the test or run that covers it, and its status. A finding whose part is not built yet stays open, and its case stands in signoff/pending until the part is built.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 27 20 10

   * - id
     - severity
     - failing case
     - fix
     - test or run
     - status
   * - R1
     - high
     - The electrode was switched between the virtual ground and vcm, so C_WE charged by iin/gm in phase I and discharged uncounted through vcm. M stopped scaling (66%, 52% and 42% of the charge kept at M = 1, 0.5 and 0.25).
     - A current conveyor (dsm_conveyor) holds the electrode at vcm in every phase, and steering happens at its output. It is built: its input resistance at 1 kHz is 284 to 585 Ω after extraction, so iin moves by at most 0.18 mV at full scale, and it passes the electrode current within 0.061% (signoff run of the commit that adds it).
     - conveyor_rin and conveyor_transfer after extraction; channel_tran at M = 1, 0.5 and 0.25 through the electrode model
     - open, with the channel
   * - R2
     - high
     - In phase II the inverting input moves by I_REF/gm, so the output crossed vmid 2.5 counts late (+2.0 to +3.4 LSB).
     - The comparator's first preamplifier is a differential-difference stage judging (out − x) against (vmid − vcm).
     - channel_tran at tt, ss_hot and ff_cold; comparator_tran, whose x sits 7.5 mV above vcm, so a comparator that judged out against vmid alone would decide the −1 mV step high
     - comparator done; channel_tran open, with the channel
   * - R3
     - high
     - The tables stopped at VSB = 1.2 V, while the C_F and vmid switches work at 1.65 V to 2.45 V.
     - The tables run VSB to 2.8 V and VDS down to 0.01 V. Switches that swing past about 1.9 V become transmission gates.
     - tests/built_tables.test reads the VDS, VSB, L and finger-width axes of all 14 built tables
     - tables done; switches open, with dsm_channel
   * - R4
     - medium
     - Comparing gm of every device fails on a closed chopper switch, and a cascode gain without gmb reads 0.75 of the simulated one.
     - check-predict compares gm only for devices marked saturated, and switches on on-resistance. Cascode output resistance uses gm + gmb, and the tables record gmb/ID. The tables also record the substrate conductance gsub of the kit's hsa behaviour, which shunts the output directly and took 30 dB off the gain at ss_cold until the prediction carried it.
     - make check-predict on dsm_ota at all five corners, tests/check_predict.test
     - done: the OTA's ten chopper and inverter switches are compared on on-resistance (1/gds near VDS = 0) at every corner
   * - R5
     - high
     - A gm/ID of 16 at 125 °C needs about 2 mm of PMOS a side, which loads the folding nodes so that the reset loop had about 13° of margin.
     - The pair's gm/ID choices stop at 18 at the typical corner, the folding pole must lie three times above the unity-gain frequency at every corner, and a 4 pF load stays on the OTA output in the channel.
     - the sizer's require rule fold_pole at every corner; tests/poles.test holds the predicted folding pole within 25% of a simulation of the node; ota_ac at ss_cold and ff_cold in signoff
     - OTA done; the channel's load and integrator_pm open
   * - R6
     - high
     - Weak-inversion mirrors of 100 µm² give 3.1% sigma, and a trim at 27 °C drifts with gm/ID over temperature.
     - Mirrors near gm/ID = 5 as stacks of long units, trim legs from a scaled-down branch, and a trim study over temperature.
     - iref_trim with 40 samples at all five corners (iref_balance); tests/trim.test refuses a weak-inversion pair of 12 µm and 14 µm at L = 8 µm (3.2% sigma) and accepts the stacked pair
     - done: dsm_iref's mirrors are stacks of four 20 µm units at gm/ID = 5, its legs come from the branch MN3, MPT, MPT2 and MNT, and the sizer's trim study sets the step
   * - R7
     - high
     - Tables at one finger width mis-size ratioed PMOS mirrors, because narrow fingers carry more current per width.
     - Finger width is a table axis (1, 2, 4 and 10 µm), every device of a group uses fingers of one width, and ratios are finger counts.
     - tests/mirror.test: a 0.5 µA reference into a 2 µm finger feeding 2 × 10 µm at ss_cold, within 5% of ngspice with the finger width kept, flagged when it is ignored
     - done
   * - R8
     - high
     - The trim_sign fault could not fail while the bench searched all 16 codes.
     - The code is the tool's choice from the error at code 8 and the rule in trim.txt.
     - the trim_sign fault on a copy, which gives each leg's on switch the inverted pin
     - done: benches/iref_trim.sp takes the code from the rule in build/dsm_iref/trim.txt and never searches
   * - R9
     - high
     - cascode_min_l planted before sizing is hidden by the sizer.
     - The fault is planted in the netlist and layout writer after sizing.
     - the sizer's prediction of the faulted gain (65.6 to 68.0 dB over the five corners, every one below 70 dB); the cascode_min_l fault in signoff fails spec:ota_gain
     - done
   * - R10
     - medium
     - Interpolating gm/ID in reverse moves widths by up to 1.5 times but gm by little, so the 20% check passes.
     - check-provenance re-derives every width from the recorded rows and weight with its own interpolation, within 0.5%.
     - the reversed_interpolation fault in signoff (its command make check-provenance fails, while make check-predict still passes on the patched copy); tests/provenance.test, with interpolation between unequal neighbours in both orders and ID/W doubled giving widths halved
     - done
   * - R11
     - medium
     - Sampling cmp on the next rising edge left 1 to 2 counts of residue, and round stimuli crossed on a clock edge.
     - cmp is sampled on the falling edge, and the ideal count uses the charge that flowed and I_REF measured in the same run.
     - channel_tran at five corners
     - open, with dsm_channel
   * - R12
     - low
     - The CI budget was counted low.
     - The budget counts 14 table runs, trim_sign's repeated runs and channel_tran on the RC netlist.
     - the CI time recorded in each closing note
     - recorded for the first slice

Findings on the built OTA
-------------------------

These came from runs of the landed dsm_ota, not from reading the plan.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 27 20 10

   * - id
     - severity
     - failing case
     - fix
     - test or run
     - status
   * - R13
     - high
     - ota_ac on the extracted OTA over 40 fixed-seed mismatch samples: at ff_hot samples 18 and 22 had no gain (−39 and −13 dB), and at ss_cold (seed 7001) three samples had 53 to 55° of phase margin. In sample 18 the tail carried 7.75 µA, exactly the sum of the two sinks (3.97 and 3.78 µA), so both cascodes carried nothing, fl rose to 2.1 V with MC1 and the PMOS mirror off. The tail's bias units MB2 and MB3 had been asked for 0.13 µm and 0.19 µm and drawn as one 1 µm and one 4 µm finger, so the whole tail mirror ran at gm/ID 15 to 18 where 8 was chosen. The predicted cascode current sigma of that design is 0.37 µA on 0.66 µA at ff_hot, so about 3% of samples have no cascode current at all. It is not a latch: on the schematic with the kit's mismatch, every one of 80 samples (ff_hot and ss_cold, seeds 1 to 40) that had a live operating point reached it from all six start-ups of benches/ota_startup.sp (ramps of 1, 10 and 100 µs in both chop phases), and the 7 dead samples had no live operating point.
     - The sizer predicts a current sigma for every device from the measured threshold coefficient (tables/mismatch.sp), a topology can bound a derived current (dsm_ota requires each cascode to keep half its current at four sigma at every corner), a unit whose whole fingers differ from its exact width by more than 25% is a shortfall, bias diodes are fitted to their gate voltage inside the sizing, and the netlist writes mult beside m so that a mismatch run of the schematic draws by the whole device. The new sizing puts the tail and sink mirrors at L = 8 µm with units of 16 µm².
     - make check-mismatch (predicted sigma against 40 fixed-seed copies at tt and ff_cold, within 1 ± 0.35); tests/r13_case.test (the earlier sizes miss the floor, and their samples 11 and 18 at ff_hot are dead); tests/spread.test (sigma by hand from the records); tests/check_mismatch.test; the rows ota_gain_mismatch, ota_ugf_mismatch, ota_pm_mismatch and ota_supply_mismatch over 40 samples at ss_cold, ff_cold and ff_hot; the sigma_per_finger fault; benches/ota_startup_sweep.sh
     - done
   * - R14
     - medium
     - The OTA spec with a higher unity-gain limit and a larger load gives five predicted misses and exit status 0, because branch currents are fixed ratios in the topology and the load is a constant in a figure.
     - Currents become search choices (`branch` in the topology), loads become spec conditions read as `cond(cload)`, the search takes the least supply current and then the least gate area among designs that meet every margin, and a predicted binding miss stops the sizer unless its row is pending.
     - make check-retarget (specs wide and lean under tests/cases/retarget, sized from the committed topology and checked against ngspice at tt); tests/branches.test
     - done
   * - R15
     - medium
     - Sized by the least-supply search with a unity-gain margin of 0.15 MHz, dsm_ota took a tail of 10 times ibias. Its predicted 1.183 MHz at ss_hot was 1.106 MHz after extraction (signoff run), and sample 25 of signoff sim ota_ac --corner ss_hot --samples 40 gave 1.015 MHz. Every sample met the limit, with 1.5% to spare, and the mismatch rows did not run at ss_hot.
     - The unity-gain margin is 0.25 MHz, which gives a tail of 12 times ibias (9.25 µA in all), and ota_ugf_mismatch runs at ss_hot as well.
     - ota_ugf_mismatch at ss_cold, ss_hot, ff_cold and ff_hot
     - done
   * - R16
     - low
     - The R15 sizing doubled the cell, from 13,804 µm² at a tail of 10 times ibias (signoff figure dsm_ota.area_um2) to 27,310 µm² (bounding box of build/gds/dsm_ota.gds). With a tail of 12 times ibias and the 1 µA cascode that the supply margin leaves, the cascode floor at ff_cold needs 384 µm² of gate a sink, and the sink's unit is a 0.25 µA bias leg of three 1 µm fingers, so each sink has 48 fingers of L = 8 µm. Gate area rated that as well as fewer, wider fingers.
     - The search's third term is a footprint that widens every finger by 1 µm in W and L, and each sink has a layout row of its own. A wider unit would need a larger bias current, which the supply-first order refuses. The channel_area stretch row (30,000 µm² for the whole channel) is at risk, and is judged when the channel is drawn.
     - signoff figure dsm_ota.area_um2
     - open

Review of the mismatch change
-----------------------------

The change that carries R13 (mismatch tables, the current sigma in the sizer, the rounding rule, the cascode floor, mult in the netlist, check-mismatch and the mismatch rows) had a review of its own, in one pass that read only the request, the locked specification, the plan and a description of the change, and ran short probes of the kit's models. Each finding is kept here with what the project did about it.

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 30 15 10

   * - id
     - severity
     - failing case
     - answer
     - test or run
     - status
   * - M1
     - high
     - The floor would use the ideal cascode current. A mirror output at another drain voltage than its diode moves by 1 to 3%, which at ff_hot puts the cascode 13% below nominal with L = 2 µm.
     - Not a fault of the sizer. Every mirror output is predicted at its own VDS from the tables, so id(MC1) in the floor is the corner's current (0.928 µA at ff_hot, 0.930 µA at ff_cold for the present sizes, and 0.663 µA at ff_hot for the earlier ones). The description did not say so.
     - make check-predict compares gm of every saturated device at five corners within 20%
     - no change
   * - M2
     - medium
     - The PMOS coefficient from one 200-sample draw (seed 100002) is 11.08 mV·µm at every corner, while independent 1000-device draws give 12.1 to 12.3 mV·µm, so PMOS sigmas are predicted about 8% low.
     - Kept at the planned 200 samples. The direct comparison with ngspice copies does not show the bias (the tail's predicted sigma is 20% above its sample sigma at tt and ff_cold).
     - make check-mismatch
     - open, miss:mismatch_coefficient_draw
   * - M3
     - medium
     - The area rule for a stack of series units reads 14 to 26% low in strong inversion, because the unit at the drain weighs more.
     - The OTA's stacks bias cascode gates only, so no OTA current depends on them. dsm_iref's stacks will need a measured stack coefficient.
     - none yet
     - open, miss:stack_sigma
   * - M4
     - medium
     - Forty clean pass-or-fail samples bound the failure rate only below 7% (95%), and ff_cold, the corner of the largest gm/ID, was not sampled.
     - The mismatch rows run at ff_cold as well, and the sizer's floor binds at ff_cold. The yield bound itself stays what 40 samples can give.
     - ota_*_mismatch rows at ss_cold, ff_cold and ff_hot
     - done for the corner
   * - M5
     - medium
     - A check at tt with a band of 1 ± 0.35 catches a factor of 2 but passes a wrong temperature dependence.
     - check-mismatch runs at tt and ff_cold.
     - make check-mismatch; tests/check_mismatch.test
     - done
   * - M6
     - medium
     - Samples 18 and 22 of the new design are new draws, so passing them says nothing of the old failure, and the old case was not kept.
     - The earlier sizes and netlist are kept under tests/cases/mismatch. The sizer now predicts a cascode sigma of 0.37 µA on 0.66 µA at ff_hot for them and misses the floor, and samples 11 and 18 at ff_hot have no cascode current in the earlier netlist and keep more than 0.5 µA in the present one. The ss_cold samples of seed 7001 were rerun on the new extracted design.
     - tests/r13_case.test; signoff sim ota_ac at ss_cold with seed 7001
     - done
   * - M7
     - low
     - The cascode flows leave out the PMOS load mirror's own error, about 3% of the cascode current at the floor.
     - Listed.
     - none yet
     - open, miss:load_mirror_sigma
   * - M8
     - low
     - The start-up study ramps from zero only and cannot show recovery after a full slew, where one cascode cuts off for a while.
     - Listed. The start-up sweep was rerun on the new design (80 of 80 samples start into their operating point).
     - benches/ota_startup_sweep.sh
     - open, miss:startup_slew

Review of the currents-and-loads change
---------------------------------------

The change that carries R14 (spec conditions, branch currents in the search, the supply-first objective, the faster search, the exit status on a predicted miss and the retargeted specs) had a review of its own, in one pass that read only the request, the locked specification, the plan and a description of the change, and ran one short probe of the kit's PMOS gm/ID over temperature. Each finding is kept here with what the project did about it.

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 30 15 10

   * - id
     - severity
     - failing case
     - answer
     - test or run
     - status
   * - C1
     - high
     - Branch currents are stepped, so the search can stop one step above the least current when a gm/ID step gains less than a current step loses (PMOS gm/ID at ss 125 °C rises about 5.5% a step against a 10% current step). The wide spec needs the tail raised from 11 to about 40 times ibias.
     - A gm/ID, L or finger-width trial that does not improve the design is tried again with each branch one step lower. Branches walk in steps of 1, 2, 4 and 8 grid values, alone and all together. Moves of two choices with one current step are not tried. The wide spec sizes to a tail of 40 times ibias.
     - tests/branches.test search-neighbours (none of 306 designs one branch step lower with one choice moved meets every margin); make check-retarget
     - partly done, the two-choice move is not tried
   * - C2
     - high
     - The cascode current is the difference of two mirrors rounded on their own. With a tail of 10.7 and a cascode of 1 times ibias the drawn cascode carries half its designed current.
     - dsm_ota's grids keep every ratio a whole number of bias units (tail in whole multiples of ibias, cascodes in halves, bias legs in quarters), and a member whose ratio is more than 2% from a whole number of unit fingers is a shortfall.
     - tests/branches.test ratio-margin
     - done
   * - C3
     - high
     - A branch value can ask a group's unit for less than one finger (0.2 µm for a 0.25 µA PMOS unit at gm/ID 5 and L = 2 µm), which rounds to zero fingers or is drawn as one finger far above its gm/ID.
     - Fingers never round below one, and the finger-rounding rule of R13 makes such a unit a shortfall.
     - tests/branches.test unit-below-finger
     - no change
   * - C4
     - high
     - The outputs of a sizing that misses are written and the sizer exits 1, so a second `make` finds them up to date and draws the layout.
     - The Makefile's .DELETE_ON_ERROR deletes both outputs of the failed grouped sizing rule, so the next `make` sizes again and stops again. This was probed by hand with GNU Make 4.4.1 on a two-target rule that fails. No test runs `make` twice.
     - probe by hand
     - no change
   * - C5
     - medium
     - One value a condition name refuses a spec that asks for the unity-gain frequency at the largest load and the phase margin at the smallest.
     - Kept. Figures are predicted once, and check-predict runs one deck a corner. The case is written and listed.
     - tests/branches.test condition_sets, listed as miss:condition_sets; condition-bench-load holds the committed load equal to the ota_ac bench's
     - open
   * - C6
     - medium
     - Pending rows narrowed to a corner could exempt a whole row, test specs could read the project's pending rows, and nothing tested the exit status.
     - A pending item holds a miss only when its pattern matches `spec:ROW` whole. Test specs and the retargeted specs read a pending file of their own, and the retargeted specs repeat their own limits.
     - tests/branches.test ``pending-*``, miss-stops, miss-pending, miss-other-pending, miss-stretch, miss-no-pending-file
     - done
   * - C7
     - medium
     - The objective's terms were not defined, and a stretch row could make the search spend current.
     - The shortfall sums margins as fractions of their limits over the binding rows, the design rules, headroom, on-resistance, bias gate voltages, finger rounding and mirror ratios. Stretch rows are predicted and printed and left out of the search. Supply ties are exact at equal branch values, so area decides between them.
     - tests/branches.test ``better-*``, miss-stretch
     - done
   * - C8
     - medium
     - The lean spec at 8 µA may not be feasible, because the bias legs cannot scale.
     - It was not feasible with the committed unity-gain margin: a sizing of dsm_ota with the supply limit at 8 µA found no design below 8.25 µA. The bias legs became a branch of 0.25 or 0.5 times ibias, and the lean spec asks for 7.5 µA with the unity-gain limit lowered to 0.8 MHz.
     - make check-retarget
     - done
   * - C9
     - medium
     - The change did not show that it meets the speed target.
     - tests/bench/size_time.sh measures it. The search keeps every score, skips designs that cannot win, predicts the worst corners first and stops losing trials early, starts each corner from the last settled one, and the table reader caches grid positions, bisects ID/W and keeps each translated formula and bias fit.
     - tests/bench/size_time.sh (report only)
     - done
   * - C10
     - low
     - The committed OTA must be sized again and signed off, the cascode_min_l fault must still be caught, the pending row must go, and a 20% check lets a simulated supply pass that misses its limit.
     - The committed dsm_ota comes from the new search and is signed off by CI with the faults. The retargeted specs are compared within 20% only. Their simulated figures at tt against their own limits are given in the closing note of the change, not checked.
     - .ci/run
     - done, the retargets' simulated limits are not checked

Review of the comparator change
-------------------------------

The first sized comparator (sinks that took half of every side, a latch reset to vss and NOR gates on the latch nodes) had a review of its own, in one pass that read only the request, the locked specification, the plan and a description of the change. Each finding is kept here with what the project did about it. The figures of the committed design come from the runs named in the README.

.. list-table::
   :header-rows: 1
   :widths: 5 8 32 30 15 10

   * - id
     - severity
     - failing case
     - answer
     - test or run
     - status
   * - K1
     - high
     - The three preamplifiers gave 28 to 30 dB, not the 60 dB of the plan, and the first stage gave least.
     - The first stage's loads bleed half of each side into a sink, and the later stages have plain diode loads, because the floor rule (K11) bounds the gain that a chain with a bleed in every stage can keep over mismatch. The topology requires 30 dB, and the design predicts 30.6 to 33.7 dB. 60 dB is not reached.
     - check-predict gain_db at five corners
     - partly done
   * - K2
     - high
     - The predicted offset sigma was 5.4 to 5.8 mV, more than five times the 1 mV that the rows decide, and no run measured it.
     - The six dead samples of the former design (5, 13, 22, 25, 26 and 32 of comparator_offset on the schematic of 888f9ce at tt) were decided by the latch's own mismatch. At the rising edge the preamplifier resets joined o3m and o3p within 1 ns, so the latch regenerated with no input, and the threshold difference of MIM and MIP (23.6 to 38.7 mV in those samples, 17 mV a sigma) outweighed the 40 to 76 mV lead that the reset phase had left. Levelling the pair's two threshold draws, or holding the resets open through clk high, made all six decide correctly at both ends. Starved loads were not the cause: both loads of one stage carried no current during clk high in nine samples, and only two of them were dead. The resets now close only after the latch has decided, through the NAND of the buffer outputs. comparator_balance measures the offset in one operating point a sample, and comparator_offset by bisection on the schematic, and the two agree within 0.69 mV over ten samples.
     - comparator_alive and comparator_offset_bound over 40 samples at tt, ss_hot and ff_cold (signoff run on 157d9d8: every sample alive, least share 0.66, offsets −25.2 to +20.8 mV); signoff sim comparator_offset --schematic --corner tt --samples 40 (every sample alive, sigma 9.86 mV)
     - done
   * - K3
     - medium
     - The decision-time prediction read 13 ns against 5.5 to 8.5 ns on the schematic.
     - The latch now climbs from vss at every edge. The prediction counts that climb on the tail current together with the charge that the tail's drain node gives up at the edge, and the winner's ramp until its buffer's long NMOS has pulled half the buffer's charge, with every node's wiring read from wiring.txt. It reads 24.4 and 23.2 ns for the rising and falling decision at tt against 25.2 and 21.6 ns after extraction, and 27.6 and 26.5 ns at ss_cold, the slowest corner, against 28.9 and 22.4 ns, all within 20%. The regeneration time constant reads 19% below a simulation that draws the latch nodes' coupling between them (W2).
     - tests/comparator.test latch-tau; comparator_rise and comparator_fall after extraction (signoff run of the commit that carries the wiring change)
     - done
   * - K4
     - medium
     - The output latch's drive was compared in one held state only, and a ratioed NOR fought its own PMOS stack.
     - Inverters buffer the latch nodes into a NAND latch, so every gate is driven from a rail. Gates that are open in the held state keep a predicted rdrive for the delays but are not compared.
     - check-predict ron rows; tests/comparator.test
     - partly done
   * - K5
     - medium
     - An .op with clk high found a decided latch, not its regenerating bias.
     - The reset switch now joins the latch nodes, so the latch rests at its regenerating bias whenever clk is low, and the check reads the latch devices there.
     - check-predict MXM, MXP, MIM, MIP gm at five corners
     - done
   * - K6
     - medium
     - The cell was 269 µm by 136 µm, more than the channel_area stretch for the whole channel.
     - Shorter tails and sinks and rows of similar length give 87.9 µm by 118.8 µm (12,853 µm², signoff figure dsm_comparator.area_um2).
     - signoff drc figures
     - partly done
   * - K7
     - medium
     - Pairs A and B sit 0.55 V apart in common mode, so their gm differ, and the shift of x is not wholly cancelled.
     - A DC sweep of the committed netlist at tt puts the threshold at +0.38 mV with x 7.5 mV above vcm. No rule bounds the difference yet.
     - none yet
     - open
   * - K8
     - medium
     - The recovery rules did not describe a 0.8 V overdrive, which cut off one side of a stage and let its node fall to vss.
     - The preamplifier resets replace the recovery rules. comparator_tran decides each 1 mV step right after a 0.8 V step of the opposite sign.
     - comparator_tran at five corners
     - done
   * - K9
     - low
     - The design drew 29 µA against the planned 10 to 25 µA.
     - The latch's tail is switched off and both latch nodes sit at vss while clk is low, and the buffers are precharged, so the latch and its gates draw nothing in reset (10.6 µA in the clk-low half period at tt, all of it preamplifier tails and bias). The own row comparator_supply bounds the average at 25 µA. Extraction adds 5 to 6 µA, mostly in the 10 ns after each decision, while the slow buffer output passes through the output latch and the reset NAND.
     - comparator_supply at five corners (signoff run on 157d9d8: 22.0 to 24.0 µA); check-predict idd_ua within 20% of the clocked schematic
     - done
   * - K10
     - low
     - The comparator has its own ibias pin, while the channel has one.
     - The channel's topology must derive the comparator's reference, counted in its supply.
     - channel .op, with dsm_channel
     - open

   * - K11
     - high
     - A later stage's load that takes its side less a bleed sink starves when the amplified offset of the stages ahead takes more than the rest of the side, and no rule of the sizer saw it.
     - Every difference flow of every block keeps a quarter of its current at four sigma, with the offset of the stages ahead, amplified to each pair's input, in that sigma (`floor` and `ahead`). With a bleed in every stage the rule held the chain to about 20 dB, so the later stages lost their sinks.
     - tests/floor.test: a starving chain is refused and the repaired one passes, the share just past its bound both ways, the sigma against a hand calculation
     - done
   * - K12
     - high
     - comparator_trip decides trip + 1 mV low after 0.8 V below it in 12 of 40 extracted samples at ff_hot, though every sample decides on the schematic at tt, ss_hot and ff_hot.
     - The first stage's nodes carry the most wiring and settle last, so at the deciding edge the later stages' own offsets are not yet cancelled by its output. The clocked trip point then lies more than 1 mV from the balance. Five attempts are recorded, each over the same 40 samples at ff_hot: the first rows, with the latch tail's nets beside the third stage's outputs, missed in 18; the latch pair's row moved beside the third stage missed in 12 (committed); preamplifier resets with a slow opening edge, which moved the search to another sizing, missed in 34; the stage outputs nested in the router's channels missed in 24, and nested with empty tracks between them in 17. The compact cell of R17, whose stage outputs take nested tracks and columns, misses in 16 of 40 at ff_hot, 3 deciding + 1 mV low and 13 deciding − 1 mV high, with 45.7 fF and 51.6 fF of wiring on o1m and o1p (signoff run on the commit that carries R17). The cell before it, run the same way at ss_cold (`signoff sim signoff/channel.toml comparator_trip --corner ss_cold --samples 40` on be2faaf), missed in 8 of 40, with the 32 others deciding in 15.8 to 22.7 ns and 14.1 to 19.0 ns. A faster first stage needs more current than the 25 µA row leaves, and a sizing with 0.95 settling predicted 21.3 µA against the 21 µA rule. The comparator re-sized with its drawn wiring (14.5 µA of branches, a latch tail of 6 fingers) and drawn with the ground column of W8 misses in 12 of 40 at ff_hot, every one deciding − 1 mV high, while the 28 others decide in 20.2 to 29.2 ns and 18.2 to 26.1 ns (signoff run of the commit that carries the wiring change). Its first-stage outputs o1m and o1p now carry 45.4 fF and 55.7 fF of wiring, and most of that difference of 10 fF is o1p's coupling to vss (21.2 fF against 9.8 fF), because o1p's column faces the ground column. Evening out the pair's ground capacitance, for example with a ground column on the inner side of the pairs as well, is the next attempt.
     - comparator_rise_trip and comparator_fall_trip, listed in signoff/pending with the best figure
     - open

Three findings came from the first extracted cell after the review. Its wiring took 40 to 120 fF on every stage node, and a starved node recovered too slowly, which the compact rows and the preamplifier resets answered. The router stacks each channel's tracks in alphabetical order, so the two latch nodes sat beside different nets and coupled differently to the clock, which turned the former reset switch's release into a difference of up to 60 mV on the latch nodes. The latch now climbs from vss with its own input current, and the latch pair's row lies beside the third stage's, away from the tail switch (K12). The layout writer now gives the nets of every common-centroid pair nested tracks and columns (R17), so both nets of a pair have the same neighbours.

Second review
-------------

These cases were found by reading the plan. None of their parts is built yet, so each rule below is part of that part's description and its case stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 35 35 15 10

   * - case
     - failing case
     - rule for the part
     - pending row
     - status
   * - S1
     - After a current reversal, the carried residue adds to the overshoot, so one conversion can read about 2.8 counts wrong while a signed sum over conversions hides it.
     - channel_tran corrects each count for the mean overshoot of this and the previous conversion, with their signs, and reports the greatest single-conversion error, with overshoots near both ends of their range.
     - miss:count_after_reversal
     - not built yet
   * - S2
     - The conveyor's standing source and sink currents differ by their mismatch, and that difference integrates as electrode current (about 2 counts at one sigma for 400 nA and 0.6%).
     - Each measurement subtracts M times the count taken at zero electrode current, and channel_tran runs on fixed-seed mismatch samples with that correction. The built conveyor's standing difference has a sigma of 3.26 nA over 40 extracted samples at tt (2.20 nA predicted), about 2.8 counts at one sigma over T1 = 25.6 µs, and −0.34 nA to −2.29 nA without mismatch at the five corners.
     - miss:conveyor_offset; conveyor_offset (stretch)
     - conveyor built, channel rule not built yet
   * - S3
     - A stepped sine drives C_WE in spikes of 4 µs after each step, so the charge collected is not proportional to M, and each 9.8 mV step drives about 1 µA.
     - RE is driven with a sine smoothed between the 64 points, so iin stays nearly constant over T1 and within ±300 nA, in the FRA loop and in one transistor-level run.
     - miss:smoothed_stimulus
     - not built yet
   * - S4
     - The first conversion after reset carries the comparator's and the OTA's offsets, about 2.5 counts at one sigma.
     - After each reset, one phase II without phase I runs and its count is discarded, checked with an offset put into the bench.
     - miss:first_conversion
     - not built yet

Findings at the second review
-----------------------------

These came from runs of the landed OTA and comparator on a fresh clone, not from reading the plan.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 27 20 10

   * - id
     - severity
     - failing case
     - fix
     - test or run
     - status
   * - R15
     - high
     - comparator_offset on the schematic at tt over 40 mismatch samples: 5 of 40 (a seed other than signoff's) and 6 of 40 (signoff's seeds) decide the same way at −100 mV and at +100 mV, so the comparator is dead in them. The live samples give a sigma of 14.1 mV against 9.4 mV predicted. Each load's sink takes three quarters of its side, so an upstream offset amplified by the stages before it can take the rest of a later side's current.
     - The dead samples came from the preamplifier resets, which closed at the rising edge and left the latch to decide on its own mismatch (K2). They now close after the decision. The sizer's floor rule (K11) covers the starving sides that the finding suspected. Own rows run the one-run balance bench on the extracted cell over 40 samples, and the trip-point rows decide about each sample's own balance.
     - comparator_alive and comparator_offset_bound (met); comparator_rise_trip and comparator_fall_trip (listed, K12); tests/floor.test
     - done but for the trip-point rows (K12), so dsm:cell:dsm_comparator stays in signoff/pending
   * - R16
     - high
     - The CI budget assumed runs of about 4 s. On the extracted OTA (8,033 resistors) ota_ac took about 42 s and ota_op about 31 s a run, mostly the operating point in ngspice's default Sparse solver, and the two-block CI took 219 CPU minutes (35 minutes on eight cores, about 110 on two against CI's 120).
     - ota_ac and ota_op select KLU. ota_noise keeps Sparse, because ngspice 45 refuses a noise analysis under KLU, and comparator_tran keeps it, because KLU is much slower on that transient. ota_supply_mismatch reads idd_ua from the operating point that ota_ac's own AC analysis solves, which removes 120 ota_op runs. .ci/run prints the wall time and CPU minutes of every stage.
     - .ci/run on a fresh clone of 518c449: 54.9 CPU minutes and 12.1 minutes of wall time on eight cores, with every figure of the OTA rows equal to the Sparse run in every printed digit (doc/run_times.rst); tests/stages.test
     - done, and ota_ac and ota_op went back to Sparse when KLU lost the operating point of the OTA drawn with a ground column (W10)
   * - R17
     - medium
     - The drawn OTA is a strip of about 8 to 1 with a 27,310 µm² bounding box for about 1,400 µm² of gate, and the comparator takes 12,853 µm². The two blocks exceed the 30,000 µm² channel_area stretch for the whole analog half, and their wiring puts 1.6 to 2 pF and thousands of resistors into every extracted run.
     - The layout writer folds rows at the width that gives the least box within a factor of 2 of the topology's aspect target (1 by default), splits a device that stands in no series chain into parallel parts, and folds a common-centroid pair row by row with numbered dummies. The nets of matched pairs take nested tracks and columns. dsm_ota is now 77.7 µm by 144.1 µm (11,190 µm², aspect 1.86, 1,516 fF of wiring), dsm_comparator 64.0 µm by 124.6 µm (7,974 µm², aspect 1.95, 1,036 fF) and dsm_iref 135,669 µm² (16,711 fF), against 27,310, 9,042 and 151,331 µm² and 1,953, 1,163 and 17,709 fF before (signoff runs on c7d70b2 and 9353c03). Both goals, 12,000 µm² and 8,000 µm², are met, the comparator's by 26 µm². The compact comparator misses its trip-point rows in 16 of 40 samples against 12 before (K12). Re-sized with its drawn wiring, the comparator takes 64.0 µm by 117.1 µm (7,496 µm²), and dsm_ota with the ground column of W8 takes 77.0 µm by 144.1 µm (11,098 µm²), in make layout-report on the commit that carries the wiring change.
     - tests/layout.test layout-6.10 to 6.12, 12.1 to 12.6 and 13.1 to 13.8; tests/guard_rings.test; make layout-report; signoff run (area_um2 and wiring_fF); the review of the change (L1 to L7)
     - done, with K12 open
   * - R18
     - medium
     - comparator_tran on the extracted comparator at tt prints idd_ua = 57.8 µA, because the inverters that buffer the latch nodes conduct at the balanced reset level and four preamplifier tails take 4 µA each. The predicted decision time reads a third of the extracted one, because a flat 20 fF wiring allowance stands for 40 to 120 fF a node.
     - The latch and its buffers draw nothing in reset, the preamplifier tails take 3 and 2 µA, and comparator_supply bounds the average at 25 µA. Every node of the comparator's and the OTA's formulas now counts its own wiring from the last extraction through wire(NET), and make check-wiring fails a net that moved by more than 10% (see the review of the wiring change, W1 to W10). The predicted decision time is within 20% of comparator_tran after extraction at tt and at ss_cold (K3). The predicted supply current, 16.7 µA at tt, still reads 20% below the extracted 20.9 µA.
     - comparator_supply at five corners (20.0 to 22.6 µA after extraction, signoff run of the commit that carries this row); make check-wiring; tests/wiring.test and tests/wiring_hand.test
     - done

Review of the I_REF and trim change
-----------------------------------

The change that built dsm_iref (stacked mirrors, the trim legs and their scaled-down branch, the trim study in the sizer, trim.txt, iref_trim, the interdigitated layout and the trim_sign fault) had a review of its own, in one pass that read only the request, the locked specification, the plan and a description of the change, and ran probes of the committed netlist with ngspice. T1 to T7 are its findings. I1 came from the project's own runs before the review.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 27 20 10

   * - id
     - severity
     - failing case
     - answer
     - test or run
     - status
   * - I1
     - high
     - The first sized cell missed iref_balance at ff_hot on the schematic (1.08% in sample 4). A sweep of the codes without mismatch showed each leg steered in taking 1.1 nA more than its share at 125 °C, because the dump switches had been sized for 1 MΩ at a source near 2.2 V and came out with 153 fingers, whose junctions leaked out of I_REF−.
     - A dump switch needs no more than its leg's few nA, so it is sized for 100 MΩ and has 2 fingers. The sweep then gives even steps of 0.48 nA at 27 °C and at 125 °C.
     - iref_balance at ff_hot over 40 samples after extraction (worst 0.253%)
     - done
   * - T1
     - high
     - The study's nominal balance at code 8 differs from an ngspice operating point by up to 0.45% (ss_hot: +0.395% predicted, −0.054% simulated), its drift from cold to hot reads 0.61% against 0.24%, and trim.txt's ratio at code 8 (0.99902) has the wrong sign against about 1.0012.
     - The mirror outputs sit at other drain voltages than their diodes (MN1 at 0.45 V against MN0 at 1.25 V at ss_cold), so the prediction of their ratio must be right to a tenth of a percent, and it is not. The cause is not found yet. The study's worst balance stays pessimistic, and iref_balance on the extracted cell is the gate. Diode sides cascoded like the outputs would take most of the drift out of the circuit itself.
     - tests/trim.test trim-nominal, listed in signoff/pending as miss:trim-nominal
     - open
   * - T2
     - medium
     - The stacks' current sigma reads 23% (ss, 200 seeds) to 37% (tt, 40 seeds) above the study's, and the widest of 200 probe samples (e = −1.661%) lands on code 0, which reaches −1.68%.
     - The area rule for a series stack reads low, as miss:stack_sigma records, so the range holds by a small margin. A measured coefficient for the stack units is not built yet.
     - make check-mismatch on dsm_iref (15 to 23% above, inside its 35%); miss:stack_sigma
     - open
   * - T3
     - medium
     - The study takes every chip's 27 °C measurement from the tt tables, while the bench measures at the corner's own process. A nominal ff chip gets code 7 in the study and code 8 from the bench.
     - The tables hold ss and ff only at −40 °C and 125 °C. Tables of ss and ff at 27 °C would let the study measure each process at its own 27 °C, and are not built yet.
     - README, Sizing and trim
     - open
   * - T4
     - medium
     - signoff extracts dsm_iref with capacitance alone, where the plan lists RC extraction for every cell, so the operating-point bench sees no wiring resistance.
     - The RC netlist holds 376,000 lines and one run took 14 minutes, against about 2 s. At 300 nA the drops over the wiring are microvolts, and without mismatch at ff_hot the RC run gives a balance of 0.0211 nA against 0.0230 nA with capacitance alone.
     - `signoff sim ... iref_trim --corner ff_hot --samples 0` with each extraction (README, Results)
     - kept, with the comparison
   * - T5
     - medium
     - The cell is 725 µm by 231 µm (167,780 µm², aspect 3.1) for 11,558 µm² of gate, 5.6 times the whole channel's area stretch, and the trim branch takes 7,680 µm² of the gate.
     - The legs' least current sets their 160 µm long stacks. The topology now asks for `aspect 1`, so the writer folds the legs into three bands, and the channels inside an interdigitated group are only as tall as their own tracks: 452.6 µm by 334.3 µm (151,331 µm², aspect 1.35). The channels between rows, one metal3 track for every node between units, still take most of the area, and rows side by side are not built yet. With the compaction change (R17), tracks 0.7 µm and columns 0.64 µm apart, it is 437.6 µm by 310.0 µm (135,669 µm², aspect 1.41).
     - make layout-report, dsm_iref.area_um2 in signoff run
     - partly done, the area is open
   * - T6
     - low
     - The refused weak-inversion pair fails the study at 27 °C already (half a step plus quantisation), so the test does not show that the drift over temperature is judged.
     - A case near 1% sigma that passes at 27 °C and fails only on the drift is not written yet.
     - tests/trim.test trim-weak-refused
     - open
   * - T7
     - low
     - The trim_sign fault had not been run, and the cost of one extracted run was not measured.
     - The fault fails iref_balance in 45 of 200 samples, worst 2.10% at ff_cold (signoff run on c7d70b2). One run on the cell extracted with capacitance takes about 2 s.
     - signoff run, faults
     - done

Review of the compaction change
-------------------------------

The change that carries R17 (folded rows, split devices, common-centroid pairs folded row by row, the aspect target, the nested track and column order for matched nets) had a review of its own, in one pass. L1 to L7 are its findings, each kept here with what the project did about it.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 27 20 10

   * - id
     - severity
     - failing case
     - answer
     - test or run
     - status
   * - L1
     - high
     - The tracks of a matched pair were mirrored in each channel, but the side columns stayed in their old order, so one net of a pair could run beside a single net on metal2 while its partner did not.
     - The columns follow the channels' order from the cell outwards: the pairs' columns nested about one axis, an empty column, then the single nets, and spans share a column only with their own kind.
     - tests/layout.test layout-13.3 and layout-13.8
     - done
   * - L2
     - medium
     - A channel that holds only one net of a pair places it among the single nets, so that net is not mirrored there.
     - This happens where the circuit is not symmetric itself, such as the diode side of a mirror load, and the README's Placement section states it as a limit.
     - README, Placement
     - kept, written down
   * - L3
     - medium
     - The README said that Magic draws a split device clean, but the Magic case of the writer's tests split none.
     - The Magic case now splits MT into parts of 7 and 6 fingers beside a pair folded into four rows, and it is drawn, checked in DRC and LVS and passed by layout/rules/guard_rings.py.
     - tests/layout.test layout-13.7
     - done
   * - L4
     - medium
     - A device that the writer split into one part took the name NAME_r1, which the netlist does not hold.
     - A device that stays in one part keeps its own name.
     - tests/layout.test layout-6.10
     - done
   * - L5
     - medium
     - The wording of the writer's part limit (partLimit, 16) in the README and in the code's comment did not say what it bounds.
     - Both now say that the trial widths split a device or fold a pair into at most 16 rows.
     - README, Placement
     - done
   * - L6
     - low
     - Only the nearest neighbours are mirrored: the outer net of a nested pair faces the row below while its partner faces the empty track, and the tracks of a pair differ in length by the columns between them.
     - Stated as a limit in the README's Placement section. The comparator's trip rows (K12) are the figures that such a difference would move. The empty column between the pairs and the single nets is now a ground column, which took the clock's coupling to o1p and o1m from 1.42 fF and 0.30 fF to 0.13 fF and 0.30 fF (W8).
     - README, Placement; comparator_rise_trip and comparator_fall_trip in signoff run
     - kept, written down
   * - L7
     - low
     - Two centroid pairs that match one net to two others cannot both be mirrored.
     - The writer refuses them with both pairs named, and no block of the project has such pairs.
     - tests/layout.test layout-13.5
     - done

Review of the wiring change
---------------------------

The change that carries the wiring half of R18 (blocks/BLOCK/wiring.txt from signoff's extracted netlists, `wire(NET)` in topology formulas, `wiring flat`, `make check-wiring`, the hand calculation of one net, and a ground column between the pairs' columns and the single nets) had a review of its own, in one pass that read only the request, the locked specification, the plan and a description of the change. W1 to W9 are its findings. W10 came from the project's own signoff run of the change.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 27 20 10

   * - id
     - severity
     - failing case
     - answer
     - test or run
     - status
   * - W1
     - high
     - The change did not say how a node of the extracted netlist becomes a net of the block. Magic names unlabelled nets after a position, RC extraction splits a net into subnodes, and the nodes between a stack's units are not nets of the topology, so the sizer could stop on every file or read one subnode's share.
     - Signoff's extracted netlist names every node after its net of the schematic, and each RC subnode as the net's name, a double underscore and a suffix (dm__a_370_6070n10). The writer merges the subnodes of a net, counts the nodes between a stack's units (DEVICE_nN) apart, and stops with the file and line on any other node. A block net is a port or a device terminal of the topology, so the stack nodes are not block nets, and a block net without a node stops the writer.
     - tests/wiring.test wiring-sums, wiring-unknown-node, wiring-unknown-stack and wiring-net-absent; make wiring on every block
     - done
   * - W2
     - high
     - wire(NET) is a net's total, which counts each coupling once, as if the other net stood still. The latch nodes move apart during regeneration, so their coupling (6.71 fF between dm and dp, of 21.9 fF on dm) loads each node twice over. The predicted latch capacitance (31.1 fF at tt) then reads 6.7 fF low.
     - tests/comparator.test now draws the extracted coupling between dm and dp in its latch deck. The simulated time constant rises from 2.01 ns with the wiring to ground to 2.35 ns, against 1.90 ns predicted (19% low, inside the test's 40%). The decision time holds within 20% of comparator_tran after extraction at tt and at ss_cold (W3), because the common climb of both nodes, in which the coupling carries nothing, takes most of it. A coupling term in the formulas is not built.
     - tests/comparator.test latch-tau
     - open, written down
   * - W3
     - high
     - The decision-time sum has no term for recovery from the 0.8 V swing that comparator_tran puts before each ±1 mV decision, and it gives one figure for two rows.
     - The preamplifier resets close after every decision and hold each stage's outputs together until the next falling edge, so no overdrive is carried into the next decision (K2). The prediction gives decide_pos_ns and decide_neg_ns apart. Against comparator_tran after extraction they read 24.4 and 23.2 ns against 25.2 and 21.6 ns at tt (−3.3% and +7.6%), and 27.6 and 26.5 ns against 28.9 and 22.4 ns at ss_cold, the slowest corner (−4.5% and +18.5%).
     - comparator_rise and comparator_fall in the signoff run of the commit that carries this row; build/dsm_comparator/predicted.txt
     - done
   * - W4
     - medium
     - make check-wiring compares each net's total, so a coupling that moves from vss to a switching net with the total unchanged passes. The change did not say what the 10% is taken against.
     - The change is taken against wiring.txt, and a total 10.00% away passes while 10.01% fails in both directions. The couplings of clk to the comparator's pairs are held by a test of their own (W8). Other couplings are not compared.
     - tests/wiring.test wiring-check-plus-limit, plus-past, minus-limit and minus-past, file-short, netlist-short
     - partly done
   * - W5
     - medium
     - The loop of sizing, drawing, extraction and make wiring has no bound, and a size that crosses a fold of the layout can make two netlists alternate.
     - The loop is run by hand, so it cannot spin. After the comparator was re-sized, a second pass of signoff run and make wiring left every size and net unchanged. An alternating pair would show as check-wiring failing after the re-size.
     - make check-wiring in make test (85 nets, none failed)
     - kept, written down
   * - W6
     - medium
     - A topology that keeps `wiring flat` after its block is drawn leaves the drawn wiring unread, and check-wiring still passes.
     - `wiring flat` beside a wiring.txt now stops the sizer with the statement's file and line.
     - tests/wiring.test wiring-flat-beside-file
     - done
   * - W7
     - low
     - The hand calculation's bound of 0.6 to 1.0 did not name the net or the sense of the ratio.
     - The test names the net (l3 of dsm_iref, its tracks, column and straps) and takes hand over extracted, 192.8 fF over 232.3 fF, or 0.830. The hand figure leaves out contacts, vias and crossings, so it must read below the extraction, and the bound catches a factor of 2 either way.
     - tests/wiring_hand.test
     - done
   * - W8
     - low
     - Nothing holds the ground column in place, and a later route could put clk beside one net of a pair again.
     - A test reads the comparator's wiring.txt and requires clk's coupling to the two nets of each pair (o1m and o1p, o2m and o2p, o3m and o3p, dm and dp) to agree within 0.5 fF, with cases just past the bound in both orders and the coupling before the column (1.42 fF against 0.30 fF). The drawn cell's worst difference is 0.17 fF, at o1m and o1p. The buffer nodes dmb and dpb differ by 0.71 fF and are not held.
     - tests/wiring.test wiring-clock-drawn, wiring-clock-unshielded, past-minus, past-plus, within and absent
     - done
   * - W9
     - low
     - The header's GDS hash changes with every build, because Magic writes the time of writing into the library and every structure.
     - Magic 8.3 revision 629 zeroes the creation date with `gds nodatestamp` but still writes the modification date, so the hash names the file that signoff checked, not the geometry. The header says so by naming the report that recorded it.
     - none
     - kept, written down
   * - W10
     - high
     - In the first signoff run of the change, KLU found no operating point for the extracted OTA with the ground column at any corner. Its transient fallback left the chopped phase of ota_ac pinned (gain −97 dB at tt), and ota_op read 9.235 µA against 9.178 µA.
     - ota_ac and ota_op keep ngspice's Sparse solver, which solves both phases at every corner (92.5 dB, 1.60 MHz and 82.7° in both phases at tt), at about 16 s and 11 s a run.
     - ota_gain, ota_ugf, ota_pm, ota_supply and the OTA's mismatch rows in the signoff run of the commit that carries this row
     - done
