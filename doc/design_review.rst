Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. Each row below is a fault
that they showed with a failing case, the change made for it, and the test or run that covers it. A
second review of the plan added the rows S1 and S2, and a review of the revised plan the rows R12 to R16. Where the covering part is not built yet, the row
names that part, and the part stands in ``signoff/pending``.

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
     - ``calibrated_weights`` over 30 seeds (model, pending) and the logic bench (pending).
   * - R6
     - MSB weight errors of 0.03 LSB give 67.5 dB with a 23 kHz tone, and a 1/64 LSB weight step alone
       gives 74.6 dB.
     - Medium
     - Weights are held with 10 fraction bits and the word is rounded once (``rtl/nssar_ctrl.sv``).
     - ``sndr`` at both supplies with the 23 kHz tone (model, pending). The controller testbench checks the
       rounding.
   * - R7
     - The DAC mismatch line of the budget was 11 times low, and the unit size inconsistent.
     - Medium
     - 2 x 2 um units, 1.62 pF a side, 256 distinct instances so that each unit has its own mismatch draw.
     - The model prints the DAC term alone (pending).
   * - R8
     - C1 droop is unshaped and follows the signal.
     - Medium
     - Switches on floating integration nodes are minimum length or see a reverse VGS when off.
     - A C1 droop bench at ff is a pending design bench.
   * - R9
     - An 8-word mean carries up to 0.71 LSB of quantization error against a 0.3% agreement.
     - Medium
     - The 8 words right after the clear are used. The agreement compares gains corrected by the end
       residues.
     - The dc bench uses the 8 words after reset. ``model_gain_agreement`` waits for the model (pending).
   * - R10
     - The 78 dB stretch is out of reach at 1.32 V with an 8-bit quantizer.
     - Low
     - None, the stretch row is printed only.
     - ``sndr_stretch`` (model, pending).
   * - R11
     - 30 s of CPU a whole-circuit frame holds only below about 5,000 timepoints a frame.
     - Medium
     - Measured (see the simulation cost section of the datasheet). The whole-circuit decks give trtol
       back to 7 (``xtrtol``), cap the step at 5 ns and relax reltol to 1e-3, each held against a
       reference run on a frame with forced decisions.
     - Run times of the dc and sine benches are recorded in the datasheet.
   * - S1
     - Calibration window B must sample the terminating unit high, but the DAC had no control for it, so
       W_5 would come out 1 LSB high and SNDR near 50 dB.
     - High
     - The DAC has a ``term`` input that drives the terminating unit like a bit. The controller holds
       ``tp`` and ``tn`` low until calibration drives them.
     - One frame of each calibration window on transistors against the model's sampled charge (pending
       with calibration).
   * - S2
     - No gating transistor run could tell second-order shaping from first-order (BF2 always cleared
       passes every row).
     - High
     - The sine bench reads the comparator-input residue of every word and fits the word errors to the
       second-order loop, with a constant and an fs/2 term.
     - Goals on ``sine.ntf_zero_min`` (at least 0.8) and ``sine.ns_residual_lsb`` (at most 0.3 LSB). The
       check found a real fault in its first run: the bench wired the controls in the wrong order and
       cleared the integrators every other frame, while sine_typical still passed.
   * - R12
     - The revised headroom rule did not move the feedback device's VSD at ff, 1.32 V, 85 C, because
       VSD(feedback) = avdd - VCM - VSG(input), which the feedback device's size does not enter.
     - High
     - VCM comes from a replica follower half at 1/8 of BF1 (same current densities) in a loop that
       holds the replica feedback device's VSD at its VDSsat plus about 50 mV. The feedback device runs
       at 20 uA/um, the input device at 1.7 uA/um in weak inversion. The bias mirrors are cascoded.
     - The bf1 bench prints ``feedback_margin_v``, ``input_margin_v`` and ``tail_margin_v`` beside
       ``gain`` and ``supply_shift_pct`` at every corner. ``bf1_supply_step`` is met at ff.
   * - R13
     - Neither hold cure worked as written: a T-switch to the floating output still left the droop at
       0.64 LSB.
     - High
     - A disabled follower's source and output are held at vhold, the replica's source level, through
       0.5/0.13 um PMOS switches. The write switches open before the followers turn off.
     - ``bf1_hold`` at ff against the own goal of 0.01 LSB (still open, see the pending list); the flip
       bench's integrator errors include the droop of one frame.
   * - R14
     - The first cut's fs/2 swing was twice what its threshold shift explained.
     - High
     - The flip bench split it (threshold 1.3 LSB, integrators 7.5 and 11.2 LSB). Each capacitor now
       joins its comparator node first, while that node is held, and its DAC plate later. C2 = C1,
       short comparator-side switches, smaller write switches and a late follower enable followed.
       The followers' gates are parked at VCM until the write and the followers start a cycle early,
       so no gate charge reaches a floating node (this replaced dummy gates on the unread nodes).
     - The flip bench at every corner with goals of 0.2, 0.3 and 0.4 LSB. The sine bench's loop fit.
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
