Design review findings
======================

The plan of radixquant was read against its specification twice before the converter existed. The first review found R1 to R6 with schematic ngspice runs of the planned converter (Design review of the radixquant plan, sections R1 to R6). The second review found S1 and S2 by reading alone. A third review, of the change to the bench method after the first converter sign-off, found T1 to T3 by reading (Design review of the radixquant plan, Third review). A fourth review, of the sense amplifier's plan, found U1 to U5 with schematic offset probes (Design review of the radixquant plan, Fourth review: the sense amplifier), and a probe after the fifth review found U6 (Design review of the radixquant plan, A finding after the fifth review). Sweeps of the extracted flash3 converter and of its encoder found E1. Each finding is kept here with the test or sign-off run that covers it. A finding whose part is not built yet has a row in ``signoff/pending`` until that part and its test exist.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 26 12 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Word lines decoded from the quantizer output ``t_k`` and the balancing output ``c_(k+1)`` switch at inputs up to 15 mV apart, so the decoder holds wrong codes over static windows of 3.7 mV to 15 mV and the code falls five times on a rising input.
     - Blocks rows 1 to 3 at every corner.
     - Every word line is decoded from the balancing-stage outputs through restoring inverters, each latched by a keeper: w_k = NOR2(r_k, s_(k+1)) and w_7 = s_7, with s_k = NOT r_k (finding E1). ``window_mv`` is held under 0.5 mV by a project goal.
     - The encoder cell ``flash3_encoder`` decodes every word line from latched restoring inverters only, and its encoder bench holds the eight codes at every corner on the extracted netlist. The ``ramp`` rows ``missing_codes`` and ``code_reversals`` and the goals on ``window_mv`` hold the extracted converter at every corner and in 40 mismatch samples (flash3 converter description, Results). The test ``ramp-figures-old-decoder-window`` runs the figure script on a recorded sweep of the rejected decoder, which gives five reversals and a 12.54 mV window.
   * - R2
     - A fault built with ``make`` signs off inside the copy that sign-off made for it, which recurses and ends in a failed build rather than a caught fault.
     - Breaks sign-off.
     - ``make build`` and the block targets (``make tiq-build``) build and sign off nothing. ``make signoff`` signs off, and ``make`` runs both.
     - The ``faults`` check of ``signoff run signoff/tiq.toml``, whose poly-spacing fault is built with ``make tiq-build``.
   * - R3
     - A patch to ``fingers.csv`` doubles the pfet of both stages of comparator 4, where only the quantizer is meant, and T4 then does not exist, which voids the run instead of failing it.
     - Breaks sign-off.
     - Both stages are listed in ``blocks/flash3/comparators.csv`` and the patch doubles only the quantizer row. T_k is the first input at which the settled code is at least k, so a missing code gives a DNL of -1.
     - The fault ``comparator4_quantizer_pfet`` of ``signoff/flash3.toml``, which patches only the quantizer row and is caught by ``spec:missing_codes``, and the figure-script test ``ramp-figures-missing-code``, in which a missing code gives a DNL of -1.
   * - R4
     - Fixed stimulus ranges miss the top transitions (T7 is 2.18 V at ff, 3.6 V, -40 °C, and beyond 2.8 V at 5 V), so row 6 is read about 7% low and the 5 V code rows void.
     - Wrong figures for row 6 and every 5 V stretch row.
     - Every bench finds its own transitions first. The ramp runs from 0.1·VDD to 0.9·VDD, and the staircases from T1 - 1 LSB to T7 + 1 LSB of that run.
     - The ``ramp`` bench sweeps 0.1·VDD to 0.9·VDD of its own run, the 5 V stretch rows find all seven transitions at every corner (T7 up to 3.55 V), and the test ``ramp-figures-five-volt`` finds transitions above 2.8 V. The ``supply`` bench steps from T1 - 1 LSB to T7 + 1 LSB of its own quasi-static ramp, and row 6 is met at ``fs_hot_high`` (0.329 mA, T7 at 2.45 V) and at every other corner.
   * - R5
     - The sizing tool accepts any target between Vtn and VDD + Vtp, so a 2.10 V target snaps to (24, 1), simulates at 2.028 V and passes its own check while 72 mV off target.
     - Wrong figure, a mis-sized comparator reported as good.
     - A target outside the predicted thresholds of (1, 24) and (24, 1), or one whose snapped prediction misses it by more than 15 mV, is an error naming the target, the corner and the range. ``fingers.csv`` carries ``target_error_mv``.
     - Unit tests ``tiqsize-range-2.04``, ``tiqsize-range-0.93`` and ``tiqsize-range-2.10``, which check the refusal against the tt fit, and ``tiqsize-cli-range``, which runs the tool on a 2.10 V target and finds no fingers file afterwards. ``fingers_even.csv`` and ``fingers_uneven.csv`` carry ``target_error_mv``.
   * - R6
     - Sign-off with the 23 µs transient ramp needs 68 runs of 88 s to 113 s, which with the other benches is 76 minutes on two cores before DRC, LVS and extraction.
     - Breaks sign-off.
     - Sign-off uses the ``ramp`` bench, a quasi-static transient at 1 mV/µs with passes at 0.01 mV/µs around each transition (flash3 converter description, Sign-off time). The 0.1 V/µs ``slow_ramp`` runs once at tt in a comparison test and in the long runs outside CI.
     - Partly. The ``tiq`` and ``flash3`` sign-offs are timed in their block descriptions (Sign-off, Sign-off time). The StrongARM runs are timed when that block is built, under ``strongarm:*``.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 26 12 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - ``delay_ns`` leaves out every bit that has no crossing in a level or has not reached its final value by the end of it. A bit that settles 120 ns after its step is then missed on its own level and counted on the next one as a short delay, so the row passes a true delay of 120 ns.
     - Wrong figure for row 5, the delay passes while the code is wrong.
     - At the end of every level the ``steps`` bench compares all three bits with the expected code. A wrong bit prints a failing ``delay_ns`` for that step. Otherwise the delay is the last crossing of VDD/2 by any bit within the level.
     - The figure-script tests ``steps-figures-late-crossing`` (a made-up bit that settles 3 ns after its level ends) and ``steps-figures-late-bit-rc`` (a recorded ``steps`` run of the RC extraction at tt, edited by ``tests/cases/steps_late_bit.tcl`` so that d0 of step 10 falls 3 ns into the next level). Both print 100 ns for the step and leave the next step its own delay.
   * - S2
     - A systematic offset of the extracted latch (40 mV from unequal output-node wiring, say) leaves ``offset_sigma``, ``offset_predicted`` and their ratio unchanged, so every binding row and goal passes while a 30 mV input is decided wrongly in most samples.
     - Wrong decisions go unseen, the offset rows pass a latch that misjudges small inputs.
     - A project goal holds the offset of the extracted latch without mismatch within 5 mV at every corner, from the six corner runs of the offset bench. The sigma rows stay as they are.
     - Not built yet. The goal comes with the ``offset`` bench of the StrongARM block. Pending as ``strongarm:goals:systematic_offset_mv``.

Third review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 26 12 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - Thresholds read from one self-biased ``op`` alone leave the sizing tool without the DC sweep with which the specification asks it to check every choice.
     - A requirement of Release 1 unmet.
     - The ``op`` only centres a DC sweep of one common offset source from -5 mV to +5 mV in 0.1 mV steps, and the threshold is that sweep's crossing. An ``op`` point more than 0.1 mV from its crossing is an error.
     - The tests ``centred-gap-0.09``, ``centred-gap-0.11``, ``centred-gap-minus-0.11`` and ``centred-no-crossing`` of the sizing tool, the project row ``fit_op_gap`` of ``signoff/tiq.toml`` at every corner, and the comparison with the full sweep at six corners (tiq block description, Centred sweep against the full sweep). On the schematic every threshold agrees within 0.05 mV. On the extracted cell the centred method moves thresholds by up to 1.04 mV (fit) and 3.60 mV (proof), because all measured inverters draw their peak current through the shared supply wiring at once. That difference is unmet against 0.05 mV and is explained there.
   * - T2
     - The 2 mV comparison of ``slow_ramp`` with ``ramp`` cannot hold the 22 ns lag of comparator 1 at 0.1 V/µs (2.2 mV of input), so ``slow-ramp-t1`` misses on every run.
     - A test that misses on every run, already listed.
     - The comparison and its listed miss stay. The quasi-static ramp is held against the DC sweep that it replaced, once at every corner, and against a ramp at half its rate at tt.
     - The comparison table of the transient ramp against the DC sweep on the capacitance-only extraction (flash3 converter description, Ramp bench against the DC sweep) and the tests ``ramp-rate-t1`` to ``ramp-rate-t7``, which hold every T_k at half the rate within 0.05 mV. ``slow-ramp-t1`` runs on every test run and prints its gap as a listed miss.
   * - T3
     - The time budget left out the installs, build, tests and tiq sign-off, and costed the staircases at the rate of the quasi-static ramp.
     - Budget 13 minutes short on two cores.
     - The budget has a serial row and staircase rows, and each bench is timed on the RC extraction before the table is trusted.
     - The two-core ``.ci/run`` time and the time of each configuration's sign-off, kept in the block descriptions (tiq block description, Sign-off; flash3 converter description, Sign-off time). The staircase benches are timed on the RC extraction there too.

Fourth review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 26 12 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - U1
     - Dropping the sqrt(2) of the pair from the Pelgrom fit made the tool stop with an error, which is no catch, and with the error relaxed the tool picked Ni again while the layout kept the committed one, so the ratio stayed near 1.
     - A planted case that could not be caught.
     - The pick writes a committed ``sizes.csv``, and sign-off predicts at the committed sizes only. The fit against the kit is a figure with a goal (0.8 to 1.2), not an error. The planted case adds the sensitivity terms as sigmas instead of squares, in a unit test on a copy of the tool.
     - The test ``prediction-fault-sigmas`` applies ``tests/faults/prediction_sigmas.patch`` to a copy of the tool and predicts from the sensitivities and fit of the named sign-off in ``doc/strongarm_run``, the RC run at 97deede: 16.756 mV, a ratio of 0.494 to that run's 100-sample sigma of 8.285 mV, where the unpatched copy gives 9.0551 mV and 0.915. The pick writes ``sizes.csv`` (Ni = 2), ``make strongarm-build`` picks again under ``build/strongarm/pick``, and sign-off compares the two as a rebuilt view. In sign-off the post of the ``offset`` bench predicts at the committed sizes only. The fit is a figure: the same post prints ``an_ratio`` and ``ap_ratio`` (1.082 and 1.006), and the goals ``pelgrom_an_ratio`` and ``pelgrom_ap_ratio`` hold them (strongarm description, Pelgrom fit and Offset prediction).
   * - U2
     - Abutted fingers share a diffusion, so an abutted A B B A row of the input pair puts about 0.4 fF more on p than on q, and dummies on VSS short p to VSS. The n latch shares no net across its sides, so an abutted row shorts them.
     - LVS failure or a systematic offset beyond the 5 mV goal.
     - No diffusion is shared across the two sides. A unit is a single finger or two fingers with the drain in the middle, and the dummies are separate islands.
     - LVS of ``signoff run signoff/strongarm.toml``, which matches 15 devices and 7 ports with the 12 dummies dropped, and the goal ``systematic_offset_mv`` on the RC extraction: at most 0.55 mV without mismatch at the six corners (strongarm description, Layout and Results). Every unit of ``blocks/strongarm/tile.tcl`` is its own island 0.4 µm from the next, a single finger at two fingers a side and two fingers with the drain in the middle at four, and every dummy is a separate island with all terminals on its rail. ``tests/strongarm_tile.test`` builds four fingers a side and runs the guard-ring check on it, and scratch builds of seven mixed sizes passed DRC and LVS (strongarm description, Layout). The common mode of 1.4 V was chosen in part to lower the offset per femtofarad of imbalance (strongarm description, Sizes and common mode).
   * - U3
     - At Ni = 4, Nn = 4, Np = 2, Nt = 4, seeds 1 to 100 gave 8.25 mV and seeds 101 to 300 gave 7.32 mV, 1.15 times the prediction when pooled, and the excess was put down to the first seeds only.
     - The plan's own 10% check would have failed with no cause named.
     - A seed hands the same draws to the same positions, so every fit area is in one deck, the pair's S is measured, the model is checked sample by sample, and the drawn spread of the input pair is reported beside the ratio.
     - The Pelgrom fit runs all ten pairs in one deck, and ``make strongarm-study`` puts its two sizes in one deck a seed. In its 300 samples the committed cell's sigma is 1.076 times the prediction with the input pair drawn 1.027 times the fit's spread, and (4, 2, 2, 4) gives 0.945 with 0.930 (``doc/strongarm_study.md``). The ``draws`` bench reads each sample's drawn threshold differences, and in the schematic sign-off's 100 samples the input pair drew 9.80 mV against the kit's 8.2 mV, next to an offset sigma of 10.64 mV. On the RC extraction the ``pair_draws`` bench reads the same figure, and in sign-off's 100 samples at 97deede the input pair drew 8.05 mV, next to an offset sigma of 8.285 mV and a ratio of 0.915 (strongarm description, Results). The test ``strongarm-draws-area`` shows the position-by-position draw: at one seed the input pair's difference halves from 2 to 8 fingers a side while the latch pairs' stay the same. The sample-by-sample check is U4.
   * - U4
     - A prediction from the input pair alone is 18% low at Ni = 4 and about 9% low at Ni = 2, both inside the proof's 25%, and the 10% check ran once before the layout, never in CI.
     - A wrong prediction could pass the proof.
     - ``make test`` holds the predicted offset of each of 60 schematic samples, the sum of S_i times that sample's threshold shifts, against its simulated offset (RMS difference under 15% of the sigma, slope 0.9 to 1.1).
     - The test ``prediction-samples-model`` in ``make test``: 60 samples at the committed sizes, an RMS difference of 0.298 mV (2.7% of the 11.058 mV sigma) and a slope of 1.0265. Predicted from the input pair alone, the same samples give 18.4% and fail, so the check sees the latch terms at the 1.4 V common mode. The model check has cases just past and inside both limits in ``tests/prediction.test``.
   * - U5
     - Fourteen transients of 20 ns take 2.1 s a sample on the schematic, and an RC sample may take about 7 s, so the StrongARM could add about 16 minutes against the plan's 8.
     - The busy two-core CI could reach its 60 minutes.
     - The first RC sample is timed before the bench enters sign-off. The transient ends a fixed time after the slowest decision at the worst corner, ten halvings resolve 0.16 mV, the decision bench steps finely only around clock edges, the prediction fault is a unit test, and the converter's ramp is made cheaper first.
     - The ``offset`` transient ends 7 ns after the clock edge, 2.2 ns after the slowest decision at 1 mV on the schematic (4.79 ns at fs_hot_high and 3.6 V, ``settle`` bench), and runs 12 transients a sample. On the RC extraction that decision takes 8.78 ns, and a transient ended at 11 ns gave the same offsets to the last digit at the six corners and in 20 samples (strongarm description, Benches). One RC sample was timed at 5.8 s on one idle core before the bench was signed off on the extraction, against 0.8 s on the schematic, and the strongarm sign-off time on two cores is kept with the two-core ``.ci/run`` time (strongarm description, Results and Sign-off). The prediction fault is the unit test ``prediction-fault-sigmas``. The converter's benches were made cheaper first (flash3 converter description, Sign-off time). The ``decide`` bench steps at most 1 ns between clock edges and at most 0.2 ns for 12 ns after each rising edge, about 11 s an RC run, and its delays and charge are within 0.26% of a run at a tenth of the step (strongarm description, Decision bench).

A finding after the fifth review
--------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 26 12 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - U6
     - At (2, 2, 2, 4) and 1.4 V without mismatch, 0.1 fF more on p than on q gave 4.6 mV of offset at tt (3.8 mV to 5.7 mV over the corners) and 0.1 fF on xp 1.95 mV. The mirror of an ABBA row maps each side onto itself, so the wire that joins its two outer fingers has no partner on the other side.
     - The systematic-offset goal of 5 mV at every corner on the RC extraction.
     - The input pair and both latch pairs are checkerboards of two rows, A B over B A, whose mirror about the axis swaps the sides. Every other device is placed in mirror pairs, CLK and the tail run on the axis, and in each quad the two nets of a pair cross once, each on the upper metal in one of the two quads that it crosses in.
     - The goal ``systematic_offset_mv`` on the RC extraction, at most 0.55 mV at the six corners, and LVS. ``make strongarm-caps`` reads p at 5.536 fF against q at 5.637 fF and xp at 14.626 fF against xq at 14.546 fF from the extraction (strongarm description, Layout and Extraction).

A finding on the flash3 encoder
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 26 12 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - Inside transitions 2 to 7 the code fell to 0 over tens of microvolts, because w_(k-1) read c_k at a lower threshold than w_k.
     - Row 1 at every corner.
     - A keeper latches each restoring inverter, and no word line reads a c_k.
     - The project rows ``wrong_codes`` and ``encoder_wrong_codes``, which count settled wrong codes on staircases of 10 µV and 0.1 mV (flash3 converter description, Benches; flash3 encoder description, Sweep bench).
