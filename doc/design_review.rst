Design review findings
======================

The plan of the channel was reviewed before any design work, and a second set of cases was raised later by reading the plan and the specification. This table keeps every finding with the fix that the project carries, the test or run that covers it, and its status. A finding whose part is not built yet stays open, and its case stands in signoff/pending until the part is built.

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
     - A current conveyor (dsm_conveyor) holds the electrode at vcm in every phase, and steering happens at its output.
     - channel_tran at M = 1, 0.5 and 0.25 through the electrode model
     - open, with the conveyor and channel
   * - R2
     - high
     - In phase II the inverting input moves by I_REF/gm, so the output crossed vmid 2.5 counts late (+2.0 to +3.4 LSB).
     - The comparator's first preamplifier is a differential-difference stage judging (out − x) against (vmid − vcm).
     - channel_tran at tt, ss_hot and ff_cold
     - open, with the comparator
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
     - iref_trim with 40 samples at all five corners
     - stack table done and used by the OTA's cascode bias diodes; the rest open, with dsm_iref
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
     - the trim_sign fault on a copy
     - open, with dsm_iref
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
     - dsm:case:count_after_reversal
     - not built yet
   * - S2
     - The conveyor's standing source and sink currents differ by their mismatch, and that difference integrates as electrode current (about 2 counts at one sigma for 400 nA and 0.6%).
     - Each measurement subtracts M times the count taken at zero electrode current, and channel_tran runs on fixed-seed mismatch samples with that correction.
     - dsm:case:conveyor_offset
     - not built yet
   * - S3
     - A stepped sine drives C_WE in spikes of 4 µs after each step, so the charge collected is not proportional to M, and each 9.8 mV step drives about 1 µA.
     - RE is driven with a sine smoothed between the 64 points, so iin stays nearly constant over T1 and within ±300 nA, in the FRA loop and in one transistor-level run.
     - dsm:case:smoothed_stimulus
     - not built yet
   * - S4
     - The first conversion after reset carries the comparator's and the OTA's offsets, about 2.5 counts at one sigma.
     - After each reset, one phase II without phase I runs and its count is discarded, checked with an offset put into the bench.
     - dsm:case:first_conversion
     - not built yet
