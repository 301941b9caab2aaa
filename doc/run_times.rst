Bench run times
===============

Most of a CI run is spent in ngspice on the extracted cells, in the spec rows and their 40 mismatch samples. This report gives the run time of each bench before and after the OTA benches moved to the KLU solver and the supply current of each mismatch sample moved into ota_ac.

Runs
----

.. list-table::
   :header-rows: 1
   :widths: 10 50 40

   * - name
     - run
     - conditions
   * - before
     - ``signoff run signoff/channel.toml`` on a clone of ebcb6e8, with Sparse in every bench
     - eight cores, with the solver probes of this report and one ``signoff sim ota_ac`` running beside it for part of the time
   * - after
     - ``.ci/run`` on a fresh clone of 518c449 with an empty HOME
     - eight cores, nothing else running

The time of one run is taken from its folder under build/signoff/channel/spec, from the write of run.sp to the last write of run.log. Eight single-threaded runs shared eight cores in both runs, so a run's time is close to its CPU time, and the sum over a bench is close to its CPU minutes.

.. list-table::
   :header-rows: 1
   :widths: 20 10 12 12 10 12 12

   * - bench
     - runs before
     - median before (s)
     - sum before (min)
     - runs after
     - median after (s)
     - sum after (min)
   * - ota_ac
     - 165
     - 30.1
     - 81.9
     - 165
     - 9.8
     - 27.5
   * - ota_op
     - 125
     - 23.5
     - 46.6
     - 5
     - 6.7
     - 0.5
   * - ota_noise
     - 5
     - 11.4
     - 1.0
     - 5
     - 12.7
     - 1.2
   * - comparator_tran
     - 5
     - 61.6
     - 5.3
     - 5
     - 86.2
     - 7.1
   * - all spec runs
     - 300
     -
     - 134.8
     - 180
     -
     - 36.3

The spec group took 1,035 s of wall time before and 295 s after. ota_noise and comparator_tran are unchanged, and their times moved with what else shared the machine.

The whole CI run after the change took 54.9 CPU minutes (user 53.9, sys 1.0) and 12.1 minutes of wall time. GNU time around the same ``.ci/run`` gave user 3,235.8 s and sys 60.4 s, the same 54.9 minutes as the sum of the stages. The fresh-clone CI run of ebcb6e8, as recorded when this budget was opened, took 219 CPU minutes (user 217, sys 1.5) and 35 minutes 10 s on eight cores.

Solver choice
-------------

Each deck below was run alone with ``ngspice -b`` in a copy of a run folder of the before run, with signoff's .spiceinit beside it, once as signoff wrote it and once with ``.options klu`` added. The times are user CPU seconds on a machine with other runs going.

.. list-table::
   :header-rows: 1
   :widths: 25 15 15 45

   * - deck
     - Sparse (s)
     - KLU (s)
     - figures
   * - ota_ac, ff_cold
     - 30.7
     - 8.3
     - gain_db 94.3255, ugf_mhz 1.89478 and pm_deg 81.542 with both solvers
   * - ota_op, ss_hot
     - 15.6
     - 3.9
     - idd_ua 9.20426 with both solvers
   * - ota_noise, ss_hot
     - 6.8
     - refused
     - ngspice 45 stops with "Noise simulation is not (yet) supported with 'option KLU'"
   * - comparator_tran, tt
     - 62 (before run)
     - more than 600
     - the KLU run was stopped after 10 minutes of CPU time, still in its transient

ota_ac and ota_op therefore selected KLU, and ota_noise and comparator_tran kept Sparse. ota_ac and ota_op went back to Sparse when the OTA was drawn with a ground column beside its pairs' columns, because KLU then found no operating point of the extracted cell at any corner (doc/design_review.rst, W10). A Sparse run of ota_ac at tt on that cell takes 16.1 s of user CPU time for both phases, against 3.5 s for one phase under KLU.

Work removed and work kept
--------------------------

ota_supply_mismatch read ota_op in 120 samples, whose operating points repeated the ones that ota_ac solves in the same samples. ngspice's keepopinfo option keeps the operating point of each AC analysis in a plot of its own, and ota_ac now prints idd_ua from it, the larger of the two chop phases. It costs no time, because no second operating point is solved. At ff_cold ota_ac gives 9.11338 µA and ota_op 9.11339 µA, and ota_supply_mismatch gives 8.8144 µA to 9.4491 µA, worst 9.44912 µA at ff_cold sample 26, from ota_op before and from ota_ac after. The locked row ota_supply stays on ota_op.

Both chop phases stay in ota_ac and ota_op. The worse phase differs between figures: at ff_cold phase 0 has the lower unity-gain frequency (1.89478 MHz against 1.8949 MHz) and phase 1 the lower phase margin (81.542° against 81.6152°), and at ss_hot phase 0 draws the larger current (9.20426 µA against 9.20407 µA). No phase is proven the worse one in every sample.

Each deck loads its netlist once and moves between chop phases with ``alter``, so nothing is reloaded. The AC sweep of 441 points takes about a second of each phase under KLU. It stays as it is, because the gain, the unity-gain frequency and the phase are found on that grid.

Figures before and after
------------------------

.. list-table::
   :header-rows: 1
   :widths: 22 39 39

   * - row
     - before
     - after
   * - ota_gain
     - 89.5408 dB at ff_hot, 89.541 to 94.326
     - 89.5408 dB at ff_hot, 89.541 to 94.326
   * - ota_ugf
     - 1.29303 MHz at ss_hot, 1.293 to 1.8948
     - 1.29303 MHz at ss_hot, 1.293 to 1.8948
   * - ota_pm
     - 81.4713° at ss_cold, 81.471 to 81.701
     - 81.4713° at ss_cold, 81.471 to 81.701
   * - ota_supply
     - 9.21461 µA at ff_hot, 9.1054 to 9.2146
     - 9.21461 µA at ff_hot, 9.1054 to 9.2146
   * - ota_gain_mismatch
     - 88.2076 dB at ff_hot sample 25, 88.208 to 96.993
     - 88.2076 dB at ff_hot sample 25, 88.208 to 96.993
   * - ota_ugf_mismatch
     - 1.26351 MHz at ss_hot sample 18, 1.2635 to 2.0455
     - 1.26351 MHz at ss_hot sample 18, 1.2635 to 2.0455
   * - ota_pm_mismatch
     - 78.3672° at ff_cold sample 9, 78.367 to 82.561
     - 78.3672° at ff_cold sample 9, 78.367 to 82.561
   * - ota_supply_mismatch
     - 9.44912 µA at ff_cold sample 26, 8.8144 to 9.4491 (ota_op)
     - 9.44912 µA at ff_cold sample 26, 8.8144 to 9.4491 (ota_ac)
   * - integrator_noise (stretch)
     - 44.63 nV/√Hz at ss_hot, 27.17 to 44.63
     - 44.63 nV/√Hz at ss_hot, 27.17 to 44.63
   * - comparator_rise
     - 32.6675 ns at ff_hot, 28.177 to 32.667
     - 32.6675 ns at ff_hot, 28.177 to 32.667
   * - comparator_fall
     - 22.6037 ns at ff_cold, 20.398 to 22.604
     - 22.5737 ns at ff_cold, 20.398 to 22.574
   * - cascode_min_l fault
     - 63.7474 dB at ff_hot, 4 corners outside
     - 63.7474 dB at ff_hot, 4 corners outside

Every figure is equal but comparator_fall at ff_cold, which moved by 0.03 ns although comparator_tran and its solver did not change. The extraction differs from run to run: the comparator's extracted netlist held 15,126 resistors in the before run and 15,128 in the after run, with other internal node names. The tt deck of the before run, run again alone on its own netlist, gave decide_pos_ns 30.078 and decide_neg_ns 20.9544 again, and the after run's netlist gives 30.1961 and 20.9951 with the same deck. The decision times therefore carry about 0.1 ns of extraction noise between runs.
