Design review
=============

The plan was reviewed before design work. Each row below is a fault found with a failing case, its
severity, the change made for it or the reason for none, and the test or run that covers it. A second
review of the plan added the rows S1 and S2, a review of the revised plan the rows R12 to R16, a
review of the design after the model milestone the rows R17 to R29, and whole-circuit benches the
rows R30 and R31. Where the covering part is not built yet, the row says whether it is being built or belongs
to the next milestone, and names the pending row where there is one. A row that names the CI run
means the clean-clone CI run whose figures the README's results table holds.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - Follower headroom at ss, 1.08 V, -40 C: with VCM at 0.4 avdd the feedback PMOS keeps only 0.07 V
       and goes triode, so the gain moves by 1 to 10% for a supply step.
     - High
     - VCM comes from a replica of the follower input device with 0.2 V across an rppd resistor, so it
       tracks avdd - VSG. The input devices are 0.5 um long.
     - The bf1 bench prints ``feedback_vsd_v`` and ``feedback_margin_v`` (VSD - VDSsat of the feedback
       device) beside ``gain`` and ``supply_shift_pct`` at every corner.
   * - R2
     - Minimum-length input gates have a dead band around mid-supply at ss cold, so tracking lags at
       every zero crossing and SNDR falls near 65 dB.
     - High
     - The input transmission gates are 0.3 um long and sized for under 2 kohm over the input range.
     - The dac_track bench prints ``ron_max_ohm`` at every corner. The dc bench has a 0 FS point at every
       corner (``dc_codes``).
   * - R3
     - Stack-path NMOS switches at threshold at ss cold leave part of a DAC step missing at evaluation.
     - High
     - The DAC-side stack switches are 1 um long NMOS, with VCM from the replica (0.25 V at ss). The
       comparator-side switches are minimum length, because they only join a plate to a node at VCM
       while it is held.
     - The stack_step bench at ss (design bench). ``dc_codes`` at ss covers the effect.
   * - R4
     - BF1 reads nodes of unequal capacitance, so its enable kick and level shift leave a same-sign offset
       of about 3.6 LSB every frame.
     - High
     - The whole integration network flips every frame (``pp`` and ``chop``), so BF1 alternates between
       (p_cmp, n_top) and (n_cmp, p_top) and the error lands at fs/2.
     - ``dc_codes`` at every corner. The sine bench fits an fs/2 term apart from the loop (``ntf_zero_min``,
       ``ns_residual_lsb``).
   * - R5
     - Calibration read at the end of the sub-converter's range clips, and the offset enters 4 times.
     - High
     - Two complementary windows a weight, each converted across the bit-k carry.
     - ``calibrated_weights`` over 30 seeds (model, at most 0.026 LSB in the CI run) and the logic bench
       against the controller reference (``logic_bench``, no failure in the CI run).
   * - R6
     - MSB weight errors of 0.03 LSB give 67.5 dB with a 23 kHz tone, and a 1/64 LSB weight step alone
       gives 74.6 dB.
     - Medium
     - Weights are held with 10 fraction bits and the word is rounded once (``rtl/nssar_ctrl.sv``).
     - ``sndr`` at both supplies with the 23 kHz tone (model, at least 73.9 dB in the CI run). The
       controller testbench checks the rounding.
   * - R7
     - The DAC mismatch line of the budget was 11 times low, and the unit size inconsistent.
     - Medium
     - 2 x 2 um units, 1.62 pF a side, 256 distinct instances so that each unit has its own mismatch draw.
     - The model bench prints the DAC term alone (``inband_dac_dbfs``) at every corner and supply, in
       the datasheet's noise table.
   * - R8
     - C1 droop is unshaped and follows the signal.
     - Medium
     - Switches on floating integration nodes are minimum length or see a reverse VGS when off.
     - The bf1_hold bench at the three corners, held by the stretch row ``c1_droop`` and its goal of
       0.01 LSB (see R13).
   * - R9
     - An 8-word mean carries up to 0.71 LSB of quantization error against a 0.3% agreement.
     - Medium
     - The 8 words right after the clear are used. The agreement compares gains corrected by the end
       residues.
     - The dc bench judges 8-word windows from the first word after reset, all nine of 16 words at
       ss_1p08V_m40C and in ``make dc-windows``. ``model_gain_agreement`` compares the first 8 words
       and is 0.0055, 0.014 and 0.0047% at typ, ss and ff with both cores extracted
       (``make dc-windows``). A quarter-LSB shift of the input moved the transistors' corrected gain
       by 0.02%, so the residue correction holds.
   * - R10
     - The 78 dB stretch is out of reach at 1.32 V with an 8-bit quantizer.
     - Low
     - None, the stretch row is printed only.
     - ``sndr_stretch`` (model, printed, 73.9 to 76.6 dB in the CI run).
   * - R11
     - 30 s of CPU a whole-circuit frame holds only below about 5,000 timepoints a frame.
     - Medium
     - Measured (see the simulation cost section of the datasheet). The whole-circuit decks give trtol
       back to 7 (``xtrtol``), cap the step at 5 ns and take reltol 2e-4, each held against a reference
       run on a frame with forced decisions and on a free-running sine segment.
     - Run times of the dc and sine benches are recorded in the datasheet, and ``make tolerance-check``
       repeats both comparisons. The frame cost stands in ``signoff/pending`` (``cpu_frame``).
   * - S1
     - Calibration window B must sample the terminating unit high, but the DAC had no control for it, so
       W_5 would come out 1 LSB high and SNDR near 50 dB.
     - High
     - The DAC has a ``term`` input that drives the terminating unit like a bit. The controller holds
       ``tp`` and ``tn`` low until calibration drives them.
     - The cal_window bench runs one frame of each calibration window on transistors against the
       model's sampled charge, held at typical by the stretch row ``cal_window`` and its goal of
       0.1 LSB.
   * - S2
     - No gating transistor run could tell second-order shaping from first-order (BF2 always cleared
       passes every row).
     - High
     - The sine bench reads the comparator-input residue of every word and fits the word errors to the
       second-order loop, with a constant and an fs/2 term.
     - The stretch rows ``loop_zero`` (``sine.ntf_zero_min``) and ``loop_residual``
       (``sine.ns_residual_lsb``) at typical, with goals of at least 0.8 and at most 0.3 LSB. The check
       found a real fault in its first run: the bench wired the controls in the wrong order and cleared
       the integrators every other frame, while sine_typical still passed.
   * - R12
     - The revised headroom rule did not move the feedback device's VSD at ff, 1.32 V, 85 C, because
       VSD(feedback) = avdd - VCM - VSG(input), which the feedback device's size does not enter.
     - High
     - VCM comes from a replica follower half at 1/8 of BF1 (same current densities) in a loop that
       holds the replica feedback device's VSD at its VDSsat plus about 50 mV. The feedback device runs
       at 20 uA/um, the input device at 1.7 uA/um in weak inversion. The bias mirrors are cascoded.
     - The bf1 bench prints ``feedback_margin_v``, ``input_margin_v`` and ``tail_margin_v`` beside
       ``gain`` and ``supply_shift_pct`` at every corner. ``bf1_supply_step`` was still missed at ff
       after this fix (0.466% in the CI run), because the shift there came from the write switches'
       release charge (R18). The feedback device was 17 mV short of its VDSsat at ff until the hold
       line got its own follower (R22), which gives it +32 mV there.
   * - R13
     - Neither hold cure worked as written: a T-switch to the floating output still left the droop at
       0.64 LSB.
     - High
     - A disabled follower's source and output are held at vhold, the replica's source level, through
       0.5/0.13 um PMOS switches. The write switches open before the followers turn off.
     - The bf1_hold bench at the three corners against the own goal of 0.01 LSB (stretch row
       ``c1_droop``), unmet at ff with 0.023 LSB (see the pending list). The flip bench's integrator
       errors include the droop of one frame.
   * - R14
     - The first cut's fs/2 swing was twice what its threshold shift explained.
     - High
     - The flip bench split it (threshold 1.3 LSB, integrators 7.5 and 11.2 LSB). Each capacitor now
       joins its comparator node first, while that node is held, and its DAC plate later. C2 = C1,
       short comparator-side switches, smaller write switches and a late follower enable followed.
       The followers' gates are parked at VCM until the write and the followers start a cycle early,
       so no gate charge reaches a floating node (this replaced dummy gates on the unread nodes).
     - The flip bench at every corner in CI (stretch rows ``flip_threshold``, ``flip_integrator1`` and
       ``flip_integrator2``) with goals of 0.2, 0.3 and 0.4 LSB. The sine bench's loop fit.
   * - R15
     - The three flip budgets together exceeded the word-error row.
     - Medium
     - Budgets of 0.2 LSB (threshold), 0.3 LSB (integrator 1) and 0.4 LSB (integrator 2).
     - The flip goals; ``sine_typical``.
   * - R16
     - The first cut's power figure was below its own buffer currents, because that sine run had its
       controls wired one place off.
     - Medium
     - The whole-circuit testbench feeds each block's supply pin through its own ammeter and prints
       each block's share and BF1's current during integration.
     - ``tests/test_sine_power.py`` runs a known load through the sine bench and its post script;
       ``power``.
   * - R17
     - The power row left out the controller. ``sine.power_uw`` adds only the analog pins, 73.6 uW at
       typical, while the controller draws 156.3 uW in normal operation, so the macro draws about
       230 uW against 150 uW.
     - High
     - The row holds the whole macro (the locked limits' about text). The sine bench adds the
       controller's power from the kit's typical cell library on the routed netlist, with the words of
       the same run replayed through it as its activity, and prints both shares. The controller's word
       takes the lower bits as one term, its adder moves only when a register takes its output, and its
       cycle count is in Gray code: 93.9 uW in the flow's normal operation, from 157.1 uW (design
       failures), and the power row 173.4 uW (CI run).
     - ``power`` with both shares (``power_analog_uw``, ``power_controller_uw``),
       ``tests/test_sine_power.py`` for the sum and the replay, and the flow's power by group in the
       datasheet. The row is still missed: ``nssar:spec:power`` and ``controller_power`` in
       ``signoff/pending``.
   * - R18
     - ``bf1_supply_step`` at ff is the write switches' release charge, not headroom. At ff, 1.32 V,
       85 C the written voltage moves by 0.005% between 1.32 and 1.188 V before the release and by
       0.466% after it, because the 8/0.13 um PMOS write switches take 1.46% and 1.00% of the signal
       as they open. Moving VCM or the hold level cannot cure it.
     - High
     - A half-size PMOS dummy on each plate, driven by the complement of its write enable, in BF1 and
       BF2, so the flip states stay equal. The dummies' junctions count in the hold budget.
     - Schematic runs with the dummies (``signoff sim``): the bf1 bench at ff_1p32V_85C gave
       ``supply_shift_pct`` 0.0066% (0.466% before) and gain 0.972, bf1_settle at ss is unchanged at
       32.37 ns, and bf1_hold gave 0.023 LSB of droop at ff (0.022 before). With both cores extracted
       and the hold follower of R22 the bf1 bench gave 0.071% at ff (``signoff sim``), and
       ``bf1_supply_step`` runs on the extracted cores at every corner in ``signoff run``.
   * - R19
     - BF1's rows that must be extracted ran on a schematic without wire loads. ``signoff/nssar.toml``
       gives bf1 no layout, and BF1's estimated wire loads were removed when it was drawn, so
       ``bf1_settling`` (32.4 ns, against 51.9 ns on an earlier extraction), ``bf1_gain_matching``,
       ``bf1_supply_step`` and every whole-circuit bench simulate a BF1 without plate parasitics.
     - High
     - bf1 and bf2, once drawn, get their layout keys in ``signoff/nssar.toml``, so every BF row and
       every whole-circuit bench simulates the extracted cores.
     - Every bf1 and bf2 row and the dc, sine, flip, cal_window and model benches run on both extracted
       cores at the three corners in ``signoff run signoff/nssar.toml``. The loop-break halves of the
       bf1 and bf2 benches stay schematic halves by their own names. On the final extracted cores BF1
       settles in 56.6 ns at ss (``signoff sim`` of bf1_settle), against 32.4 ns on its schematic. The
       clean-clone CI run on commit 6ff5110 met every row there but ``model_gain_agreement`` (0.341%
       at typ and 0.398% at ss, met since R31), in 51.2 minutes against 45 (``cpu_frame``).
   * - R20
     - BF1's plate parasitics have no twin on BF2, and the difference follows the flip. Extracted BF1
       plates carry about 55 fF to ground and BF2's schematic plates 5 fF, so the flip bench's
       threshold difference is 0.12 LSB on the schematics, 0.96 LSB with BF1 extracted and 0.20 LSB
       with those plate capacitances removed. 0.96 LSB becomes about 1.8 LSB of fs/2 tone in the words.
     - High
     - BF2 is drawn by the same script as BF1's twin, without the rppd resistors, and both cores are
       extracted in the whole circuit.
     - The flip bench at the three corners with both cores extracted (``flip_threshold``, 0.121 LSB at
       typ before the cover of R27 and 0.104 LSB at ff with BF2's plates balanced, ``signoff sim``),
       ``sine_typical`` on both extracted cores (1.51 LSB at typ, ``signoff sim``), and
       ``bf2_stability`` on the drawn BF2 core in ``signoff/nssar_bf2.toml``.
   * - R21
     - The drawn core's gain bench feeds ideal levels copied from another run. ``benches/bf1_drawn.sp``
       sets VCM and the hold level from ideal sources at values that the bias bench printed, chosen by
       supply rather than corner, and feeds the tail from an ideal 10 uA into one diode. In the macro VCM
       sits 48 to 59 mV higher at ff while the halves are held.
     - Medium
     - The drawn cores run the same benches as the schematics, with the bias tree's schematic supplying
       VCM, the hold level and the tail bias.
     - ``bf1_gain`` in ``signoff/nssar_bf1.toml`` and ``bf2_stability`` in ``signoff/nssar_bf2.toml``
       take the bias tree's schematic by ``.include``, since an analog configuration would hold an
       undrawn listed cell to its layout. The drawn cores run their own one-row decks, because the
       bf1 and bf2 benches need schematic halves for their loop breaks.
   * - R22
     - Held follower halves pull VCM up through the hold line. Each held BF1 half leaks about 1 uA into
       vhold at ff, 1.32 V, 85 C, so with both buffers held the replica's current falls from 6.5 to
       4.0 uA, VCM rises from 0.566 to 0.625 V and the feedback margin falls from +42 to -19 mV. Neither
       the bias nor the bf1 bench loads vhold with BF2's halves.
     - High
     - The hold level comes from its own scaled replica half outside the VCM loop, which sinks more than
       the four halves' leak (about 4 uA at ff hot). The bias, bf1 and bf2 leaves gain a vhold port.
     - The bias and bf1 benches with the hold line loaded by all four halves: VCM 0.566 V at ff as
       without them, feedback margin +0.024, +0.014 and +0.032 V and tail margin +0.172, +0.011 and
       +0.359 V at typ, ss and ff (``signoff sim``, schematic, the tail enable widened to 4/0.13), and
       the same margins at the crossings (``make crossings``).
   * - R23
     - The buffers' turn-on lands on the DAC reference during the last decision. The tails turn on at
       cycle 11, a step of about 140 uA on avdd during the bit-0 decision, and avdd is the DAC
       reference. Every whole-circuit bench feeds avdd from an ideal source, so none can show it.
     - Medium
     - The whole-circuit benches feed avdd and dvdd through 1 nH and 0.5 ohm a pin with the macro's own
       decoupling, and the tails turn on as late as BF1's settling allows.
     - The forced frame with the package model, and its reference excursion (the dc and sine benches
       feed the die from the board for now, ``package_whole_circuit`` in ``signoff/pending``):
       0.061, 0.058 and 0.063 LSB at typ, ss and ff with the tails turning on at cycle 11
       (``signoff sim`` of forced_frame). The tails now turn on at cycle 12, after the last decision
       (R30).
   * - R24
     - The comparator bench runs at the wrong common mode. It sets its inputs at vdd/2 - 0.2 V through
       1 kohm, while in the macro they sit at VCM (0.25 V at ss up to 0.63 V at ff) on floating stacked
       nodes of about 0.6 pF that take the kickback, and the model takes its comparator offset and
       noise from this bench.
     - Medium
     - The comparator bench drives its inputs at each corner's VCM through the DAC and stack
       capacitors.
     - The comparator bench drives floating inputs at each corner's VCM through the DAC and stack
       capacitors, and the model takes its offset and noise from it at every corner.
   * - R25
     - The calibration misses its own 0.01 LSB budget, and the reported weight error is not that of
       the SNDR runs. At ff, 1.32 V, with the bench's seed and 23 kHz tone, the calibrated weights give a
       -78.6 dBc third harmonic and 73.9 dB, and the exact capacitor ratios with the same codes
       -88.3 dBc and 75.6 dB. A 0.05 LSB error on the bit-7 weight alone gives 71.5 dB. The bench
       calibrates once for ``cal_error_lsb`` and again for each tone with other noise draws.
     - High
     - Each seed is calibrated once, and its weights serve both tones and ``cal_error_lsb``. The
       weights' target follows R28.
     - The next milestone (calibration to its budget): ``calibrated_weights`` and ``sndr`` from the same
       calibration, and a pytest case on the estimator's noise.
   * - R26
     - The model has no bound on its states or its sampled input. Beyond full scale its second
       integrator winds up to hundreds of LSB and, once the input returns, gives words of the wrong sign
       with steps of up to 255 LSB, which the circuit, bounded by its supply, cannot do.
     - Medium
     - The model bounds its integrator states and its sampled input as the circuit's supply does, and
       the circuit's own behaviour beyond full scale is recorded from a whole-circuit run outside CI.
     - The next milestone (a bounded model): a pytest case beyond full scale with no word of the wrong
       sign, and a recorded whole-circuit overload run.
   * - R27
     - The plate that joins the stack last meets the common-mode step with its parasitic. That plate
       falls by about 0.6 V when stacked (0.55 V at ff, 0.68 V at ss), so with the extracted 55 fF a
       plate 32 fC stays on the capacitor, about 3 LSB a stack and ten times the 0.3 LSB budget. A
       4/0.13 um write dummy's gate alone adds about 0.4 LSB. Drawing BF2 as the twin equalises the
       threshold but gives C2 the same error.
     - High
     - The plate that joins last has at most about 4 fF to fixed potentials (2.5 fC a stack at
       1.08 V). It is shielded by metal tied to the other plate of its capacitor, and its switch
       junctions and dummy gates count against that charge.
     - The cover drawn in both cores: 12.6 fF (BF1) and 14.2 fF (BF2) of wiring to fixed nets against
       about 49 fF before (``make couplings``), and the flip bench with both cores extracted:
       integrator 1 0.484 LSB and integrator 2 0.049 LSB at typ (1.452 and 0.324 before). Integrator 1
       stays over 0.3 LSB (``flip_integrator1`` in ``signoff/pending``) because the plate's devices
       alone carry about 21 fF.
   * - R28
     - Weights within 0.01 LSB are out of reach within 256 conversions. With 126 uV of thermal noise a
       frame (0.012 LSB at 1.32 V) the estimator leaves the chained W_7 error (e7 + e6 + 2 e5) at 0.016
       to 0.025 LSB in the worst of 30 seeds, with 6 to 11 seeds over 0.01 LSB. About 1,500 frames
       would be needed.
     - Medium
     - The calibration is held to its SNDR cost: at most 0.5 dB against the exact ratios with the same
       codes, at every corner, supply and seed. The noise budget books 1.4e-9 V^2 for it.
     - The next milestone (calibration to its budget): the model bench's SNDR with the calibrated
       against the exact weights at every seed, and ``calibrated_weights``.
   * - R29
     - The comparator's own charge moves the DAC reference at every decision. About 0.3 pC a decision
       on 100 pF of decoupling is 3 mV, 0.3 LSB, five times the effect of the tails' turn-on step of
       about 140 uA.
     - Medium
     - The macro's decoupling is sized for under 0.1 LSB at each decision edge (about 300 pF, counted in
       the area), or the rows are shown with less. The package model is in every whole-circuit bench.
     - Four 3000/2 um PMOS gate capacitors, 290 to 298 pF, in the macro; the forced frame prints the
       reference's excursion at each decision edge (0.058 LSB at ss, 0.063 LSB at ff); the dc and sine
       benches run without the package for now (``package_whole_circuit``).
   * - R30
     - The buffers drew current in cycle 11, while bit 0 was decided: ``bias_en`` started them a cycle
       before the write.
     - Low
     - The followers start at cycle 12 and write in cycles 13 and 14.
     - ``buffer_idle`` (dc bench, three corners).
   * - R31
     - The next trial loaded as the write ended, so written capacitors took a code-following kick that
       raised the dc gain at ss.
     - Low
     - The bit drivers hold the code through cycle 15.
     - ``dc_gain`` over every 8-word window of 16 words.
