Design failures
===============

Each entry is a failure met while building the design, with its cause and the fix. An entry marked
open is still listed in ``signoff/pending``.

BF1 and BF2
-----------

Common-mode phase margin of 25 degrees
   BF1 had no capacitor at the follower's high-impedance node, and in common mode its outputs carry
   no load, so the second pole sat near the crossover. Fixed with a 0.1 pF PMOS gate capacitor at that
   node (66 degrees at typical, bf1 bench).

Timestep too small at every enable edge
   The first compensation capacitor was a cap_cmim. Its internal 55 mohm series resistor on a node
   that swings at every enable made ngspice stop with "timestep too small". Fixed by using a PMOS gate
   capacitor.

Gain 0.909 and a 6.3% supply shift in the bf1 bench
   The loop-break instances of the same deck (1 F and 1e12 H) were live during the transients and
   pulled the shared bias off by 0.13 V for 100 ns. Fixed by closing the break in the netlist and
   opening it with ``alter`` just before the ac analysis.

Settling of 86 ns at ss, 1.08 V, -40 C
   The tail current had been raised to 40 uA without widening the feedback PMOS (W = 2 um), which
   then needed 0.84 V of VSG and went triode. Fixed with W = 4 um (47 ns, bf1_settle bench).

Slow start after clamping the follower outputs
   To stop the held capacitor from leaking through its write switches, the follower outputs were
   clamped to avss while disabled. The input device then started off at every enable, the feedback
   node undershot to 0.1 V and settling grew to 70 ns at ss. The clamp also opened a static path
   through the input device. The change was taken back, and the droop stays open (see below).

C1 droop at ff, 1.32 V, 85 C (open)
   In the first cut the disabled followers' outputs floated near avdd, so the 8 um write PMOS
   switches of a held capacitor saw a VSG near zero and leaked at 85 C: 0.64 LSB in 0.5 us (bf1_hold
   bench) against the 0.01 LSB goal. A disabled follower's source and output are now held at vhold
   through 0.5/0.13 um PMOS switches, so an off write switch sees a reverse VSG. The droop was
   0.317 LSB while dummy follower gates sat on vhold, 0.022 LSB once they were removed, and
   0.023 LSB with the write release dummies (bf1_hold bench at ff_1p32V_85C, schematic,
   ``signoff sim`` on commit ``e8f76bc``), so the goal is still missed at ff. It stands in
   ``signoff/pending`` under the goal on ``c1_droop``.

Supply step of BF1 at ff from the write switches' release charge
   ``bf1_supply_step`` gave 0.466% at ff_1p32V_85C against 0.3% (CI run, schematic) after the
   replica loop had moved VCM. A review run of the bf1 bench at that corner (schematic) showed that
   the written voltage moved by only 0.005% between 1.32 and 1.188 V before the write switches
   opened and by 0.466% after, because the 8/0.13 um PMOS switches left
   1.46% and 1.00% of the signal on the capacitor as they opened, so no level of VCM or vhold could
   cure it. A half-size PMOS dummy on each plate of BF1 and BF2, driven by the complement of its write
   enable, cancels that charge: the bf1 bench gives 0.0066% at ff, 0.056% at ss and 0.00036% at
   typical with a gain of 0.972 at ff, and bf1_settle at ss stays at 32.37 ns (``signoff sim``,
   schematic, commit ``e8f76bc``).

Whole circuit
-------------

Wrong MSB in the first frame after reset
   The operating point of the sine bench was solved with the controller's outputs undefined, so the
   top plates started near 1.1 V. The minimum-length top-plate reset cannot pull them down against a
   VCM at 0.78 V, and the comparator saw both inputs near 1.17 V, where it does not decide. The first
   word was 12 LSB low. Fixed in the benches by ramping the supplies from zero in 100 ns and releasing
   the reset after 1 us, as the bias tree then started in 0.7 us. That start-up came from a bias
   bench that loaded VCM with 50 fF. In reset both DAC top plates sit on VCM, and with them the bias
   tree takes up to 1.5 us at ss (bias bench), so the benches' release comes before VCM has settled
   at ss and ff (see Simulation cost in the datasheet).

Controls of the macro wired in the wrong order
   The first whole-circuit sine run met its word-error row (2.2 LSB), but the loop check of the same
   run fitted the word errors with zeros at 0.78 and -0.47 instead of two near 0.9. The waveforms
   showed why: the bench connected the controller's outputs to the macro in the controller's order
   (sample, conv, bias_en, bf_en, ...), while the macro lists bf_en before bias_en. Every control from
   bf_en on was shifted by one, so the integrators were cleared every other frame, the ping-pong
   switched in the middle of the integration and the resistor phase never came. Fixed by listing the
   nodes in the macro's order.

Comparator nodes carry charge from one frame into the next
   While the wiring fault above was traced, the comparator nodes were found to keep about 0.1 pF
   charged to the last frame's top-plate level plus the other integrator's state, and to share it into
   the capacitor stacked at the swap: about 10% of C1 and 17% of C2. A swap window from the phases leaf
   now opens every stack switch at the pp edge, shorts the comparator nodes to their top plates (held
   at VCM) for 1.5 ns, and only then stacks the new capacitors (4.8 to 6.4 ns over the corners). The
   window's effect on the words was not measured apart from the wiring fix.

Words swing at fs/2 once the controls are right
   With the controls in the right order the loop integrates every frame, and a 10-word sine run
   gave word errors of -1.2, +3.1, -10.4, +10.9, ... +12.7 LSB. A trial with C2 = C1 = 1 pF, in a
   scratch copy, gave 4.9 LSB over the same words. The flip bench splits the difference between the two
   flip states into its three parts (schematic, typ_1p20V_27C, first-cut cells, with and without the
   trial):

   .. list-table::
      :header-rows: 1

      * - Difference between the flip states
        - first cut (C2 = 0.5 pF)
        - trial, C2 = C1
      * - comparator threshold
        - 1.27 LSB (11.9 mV)
        - 1.19 LSB (11.2 mV)
      * - integrator 1 error
        - 7.51 LSB
        - 7.55 LSB
      * - integrator 2 error
        - 11.19 LSB
        - 6.11 LSB

   The integrators dominate. Each stacked capacitor came out about 3.8 LSB (C1) and 5.6 LSB (C2)
   high on its comparator plate, in its own orientation, so the error follows the flip. Three causes
   were found with the same bench, one change at a time:

   * The comparator-side stack switch (4/1 um NMOS) draws its channel charge, about 30 fC, from the
     floating comparator node when it turns on. A dummy of the same size on the comparator node,
     driven by the complement, halved both errors (to 3.5 and 2.4 LSB with C2 = 0.5 pF), but its
     channel loads the comparator node.
   * The common-mode step: the written plates sit near 1.0 V and jump 0.23 V higher when the buffers
     turn off, and the stack pulls them about 0.8 V down to VCM. The plate that floats during that
     step keeps its parasitic charge, about 25 fF times 0.8 V, in its own orientation. Each capacitor
     now joins its comparator node first, while that node is still tied to its held top plate, and
     its DAC plate follows about 3 ns later. The comparator-side switch charge and the step then go
     to held nodes, the stack dummies are no longer needed, and only the DAC plate's own parasitic
     keeps a share of the step. A trial with this order on the N side only, and both plates at once
     on the P side, left 1.0 to 1.5 LSB more on the P side, so both sides use it.
   * The follower gates: BF1 reads one comparator node and one top plate, so its 40 to 150 fF input
     gate loads a different comparator node in each state. Dummy gates of the same device on the
     other node of each pair, switched by the opposite chopper phase, cut the threshold difference
     from 1.2 LSB to 0.09 LSB.

   The long-channel switches on the comparator nodes also cost stacking gain. With 4/1 um stack
   switches and dummies the gain to the comparator (buffer gain times stacking loss) fell to 0.69 and
   0.59. The resets and input choppers are now minimum length and the comparator-side stack switches
   2/0.5 um. A minimum-length comparator-side switch stopped conducting at ss once an MSB step lifted
   its node, and left 3.4 LSB of the step missing half a cycle later (stack_step bench), so it was
   lengthened. The DAC-side stack switches stay 4/1 um.

Words still swing at fs/2
   With the flip made symmetric the sine bench at typ_1p20V_27C (schematic, four segments of eight
   words) gave a worst word error of 9.75 LSB at reltol 1e-3 and 7.49 LSB at 5e-4 in the CI run,
   against 3 LSB and down from 12.7 LSB, while the flip bench's differences (threshold 0.28 LSB,
   integrators 0.83 and 0.35 LSB) account for about 2 LSB. Two causes were found by tracing whole
   sine segments with the comparator's and the buffers' inner nodes saved. The first was the
   simulator (next entry). With decisions right, the words still swung by about 3 LSB (-0.26, -3.00,
   +3.51, -3.21, +3.25, -3.83 LSB), and the integrator errors taken on the whole circuit with the flip
   bench's definition were about 0.45 LSB (integrator 1) and 1.1 LSB (integrator 2) apart between the
   states, three times the flip bench's figure for integrator 2 and of the opposite sign.

   The second cause was the buffers' own input gates. Every follower gate sat on a node that floats
   during conversion and integration (a comparator node or a top plate), and its channel was tied to
   vhold through the hold switch while the follower was off. At enable the input device left its
   linear region and its drain fell by about 0.25 V, so each gate drew a few femtocoulombs from its
   node, and every step of vhold (at bias_en and at en) reached the nodes through the full gate
   capacitance. BF1 reads one comparator node and one top plate, so this charge moved the comparator
   nodes apart by up to 1.2 LSB during integration, which BF2 then wrote as if it were residue, with
   the sign of the flip state. The dummy gates on the unread nodes could not cancel it, because they
   are off during integration. The flip bench missed most of it because its frames start from
   cleared integrators at a fixed code.

   The followers now start one cycle ahead of the write (on ``bias_en``) with their gates parked at
   VCM, and the choppers connect the gates to the read nodes only with the write (``en``), break
   before make. The start-up charge goes to vcm, the read nodes carry no gate during conversion, and
   the dummy gates are gone. The same six words came out at -0.26, 0.00, +0.51, -0.21, +1.25 and
   -0.83 LSB (schematic, reltol 2e-4), and the DAC's gain to the comparator rose from 0.64 to 0.87
   because the comparator nodes lost about 0.2 pF of gate load. BF1 settling at ss went from 48.8 to
   53.5 ns (bf1_settle bench, schematic).

Wrong decisions at the relaxed tolerances
   The comparator-input residues of up to 2.3 LSB in the sine runs came from the simulator, not the
   circuit. A five-word sine segment at typ_1p20V_27C (schematic) was run with the comparator's inner
   nodes saved, at the benches' tolerances (reltol=5e-4, xtrtol=7) and at the reference ones
   (reltol=1e-4, xtrtol=1). At the relaxed ones eight of the 40 decisions disagreed with the sign of
   the comparator input, on inputs of up to 0.66 LSB, and three evaluations never separated the latch
   nodes. The StrongARM regenerates in about 0.4 ns, and with trtol=7 at reltol=5e-4 the truncation
   error of those few steps decides the outcome. The word errors went from -0.38, -2.40, +3.45, -3.31,
   +2.72 LSB (reference) to -0.38, -3.40, +6.45, -7.31, +5.72 LSB. The forced frame of the tolerance
   check had missed it, because its decisions do not depend on the comparator. With reltol=2e-4 and
   xtrtol=7, or reltol=5e-4 and xtrtol=3, every word matched the reference and the comparator input
   before every decision stayed within 0.06 LSB of it, at 1.35 to 1.4 times the run time of the
   relaxed setting. The benches now take reltol=2e-4 with xtrtol=7, and the tolerance check also
   compares a free-running segment (make tolerance-check).

Loop fit of the sine words read the comparator during integration (open)
   The sine bench fitted the word errors to the loop with the comparator input sampled at each word's
   dvalid, in cycle 13, where the followers already load the comparator nodes, and got zeros of 2.31
   and 0.10 with a largest residual of 0.95 LSB in the CI run. The fit now takes the comparator input
   0.5 ns before the last decision (the eighth comparator clock after the sampling edge) and the LSB
   that the last bit adds when it is cleared, so the end residue is known without reading the
   integration phase, and solves the bilinear model by alternating least squares. On a sine run at
   typ_1p20V_27C (schematic, four segments, 40 words) it gives a scale of -116 LSB/V at the comparator
   (about -122 LSB/V expected from the DAC's gain of 0.87) and a last-bit weight of 0.94 LSB, but zeros
   of 1.38 and 0.70 with a largest residual of 0.53 LSB. With the zeros held at 0.9 and 0.9 the
   residual is 0.54 LSB, so 40 words do not determine the zeros, and about 0.2 LSB rms of the word
   errors follows no model of the loop with one gain a state. Two more fits of the same words were
   tried. With the loop coefficients taken separately in the two flip states the largest residual
   fell to 0.37 LSB, but the zeros came out at 1.46 and 0.54 in one state and 0.81 +/- 0.63j in the
   other, so the extra freedom only fits the error. With the zeros held at the model bench's values
   at the same corner (0.928 and 0.923) the largest residual is 0.53 LSB, as with the free fit, so
   the loop of the block runs explains the words as well as any other. The goals (at least 0.8 and
   at most 0.3 LSB) stay unmet after these three attempts.

Integrator errors over their goals
   After the changes above the flip bench at typ_1p20V_27C (schematic) still gave an integrator 1
   difference of 0.45 to 0.56 LSB against the 0.3 LSB goal, while integrator 2 and the threshold met
   theirs. Recorded attempts, each on the whole flip bench:

   1. Write switches halved to 4/0.13 um: 0.53 LSB for integrator 1, 0.65 for integrator 2 (from 1.10
      and 1.08), because both the buffers' turn-off charge and the floating plate's junctions shrink.
   2. Write switches at 2/0.13 um: 0.04 and 0.40 LSB, with the threshold difference at 0.14 LSB, so
      every flip goal was met. The 2.8 kohm switches then stretched BF1's settling at ss to 89 ns
      against the 60 ns row, and with 4/0.13 um switches to 78 ns, so the 8/0.13 um switches stay.
   3. The P side stacked both plates at once and the N side comparator plate first: 0.45 LSB for
      integrator 1, 0.10 for integrator 2, but 1.5 to 2 LSB of error on the P side alone before the
      order changed on both sides.

   The rest was BF1's own enable charge, which reached p_cmp and n_top unequally.

   4. Follower gates parked at VCM until the write (see Words still swing at fs/2): the enable charge
      no longer reaches the read nodes, but the flip bench then gave +1.05 and -1.04 LSB for
      integrator 1 and -1.10 and +1.08 LSB for integrator 2 (typ_1p20V_27C, schematic). Both
      integrators carried the same error in their own orientation, about -10 mV between the
      comparator plate and the DAC plate: the written plates sit near 0.9 V, stacking pulls the
      comparator plate to VCM, and the floating DAC plate keeps its parasitic's share (16 fF of
      junctions times 0.6 V). At the comparator the two shares cancel, but BF1 reads a comparator
      node against a top plate and so writes the share with the sign of the flip state.
   5. C_o and C_e now take opposite plate orders (comparator plate first on one side, DAC plate first
      on the other), with equal 2/0.5 um stack switches on both plates and a full-size dummy for the
      comparator-side switch that joins a floating node. The shares then add to the same offset in
      both states: integrator errors of -1.08 and -0.88 LSB (integrator 1) and -0.95 and -1.14 LSB
      (integrator 2), so differences of 0.20 and 0.20 LSB, and a threshold difference of 0.15 LSB
      (flip bench, typ_1p20V_27C, schematic), so every flip goal was met. But the clean-clone CI
      run of that design gave a worst sine word error of 3.001 LSB against 3 LSB, with every odd word
      2 to 3 LSB high, where the same order on both sides had given 1.53 LSB (sine bench,
      typ_1p20V_27C, schematic). With one order, the two integrators' errors cancel at the comparator,
      which the flip bench counts for each integrator on its own; with opposite orders they add in the
      loop. The single order was restored, with 4/1 um DAC-side and 2/0.5 um comparator-side stack
      switches (a 2/0.5 um DAC-side switch left 0.53 LSB of an MSB step at ss half a cycle later,
      4/0.5 um 0.01 LSB). The flip goals for the integrators therefore stand unmet as the bench
      defines them, at about 2.1 LSB, while the words meet their row.

Dummy follower gates held at vhold slowed BF1
   The dummy follower gates first had their source, drain and bulk on vhold. Every movement of vhold
   (the replica loop settling after the hold switches released) then coupled through the dummy gates
   into p_top and n_cmp, which BF1 and BF2 read, and stretched BF1's settling at ss from 51 to 77 ns
   (bf1_settle bench, schematic). Tying the dummies to avdd restored 51 ns but raised the threshold
   difference to 0.6 LSB, because the gate then sits deeper in inversion than a disabled follower's.
   The dummies stay at vhold, and their choppers open while the followers are on (48.6 ns). They
   were removed once the follower gates were parked at VCM outside the write (see Words still swing
   at fs/2).

Extracted BF1 core settled in 87 ns at ss
   With the drawn core in place of the schematic the bf1_settle bench at ss_1p08V_m40C gave 88.3 ns
   against the 60 ns row (schematic 48.8 ns). A shorter rppd (3.2 kohm), a wider bypass switch and a
   2 pF capacitor on vhold each left it at 87 to 89 ns, and a trial layout with mirrored halves gave
   68 ns but placed the input devices A A B B and grew to 120 x 142 um, so it was not taken.

   The waveforms of that run showed that the fast phase was not the problem. It ended 0.40 mV short
   (schematic 0.53 mV), but in the resistor phase the error overshot to +0.33 mV at 110 ns and decayed
   slowly. The cause is the tail bias. At enable each 16/2 um tail leaves triode and returns about a
   third of its channel charge to its gate, and the shared line ibias1 rose by 71 mV (52 mV on the
   schematic). The bias tree drives that line through a minimum transmission gate, which at ss takes
   about 30 ns to pull it back. The bench's supply current fell from 145 to 122 uA between the end of
   the fast phase and the end of the integration (schematic), and the outputs' common mode drifted
   down by 21 mV in the resistor phase (extracted). Through the input devices' gate-source
   capacitance and the couplings of the layout, that drift moved p_cmp by 2.1 mV and n_top by 0.6 mV,
   and the output followed. With ibias1 held by an ideal source the same
   bench gave 54.6 ns on the extracted core and 32.2 ns on the schematic.

   The rest was found by editing the extracted netlist of that run, with ibias1 ideal. Removing every
   capacitor of the two enable-delay lines gave 37 ns, of fastb alone 40.7 ns, and the 2.8 fF between
   fastb and the floating n_cmp alone 49.9 ns. Removing the follower gates' capacitors gave 46 ns and
   the input nodes' (p_cmp, n_cmp, p_top, n_top) 47 ns. The charge that reaches a follower input or a
   capacitor plate at the enable or the fast-phase edge must settle again through the rppd, and the
   layout ran those nets on adjacent tracks: ga, gb, gc and gd were coupled by 12.6 to 16.3 fF in
   pairs, and each plate of C_e1 by 15 to 16 fF to the opposite plate of C_o1.

   Two changes fixed it:

   * Two NMOS devices (XT0, XT1, 4.2/2 um) have their gate on ibias and their source and drain on
     en_cancel, the enable's complement from a separate inverter. Their channel forms at the same edge
     as the tails leave triode and draws the charge back. Five nanoseconds after the enable ibias1 is
     now within 6 mV of its final level and 2 mV at the end of the fast phase, where it was 50 and
     26 mV above. The optimum is narrow, because any residue of the kick decays with the same 30 ns.
     On the final layout the bench gave 68, 57.6, 31.6, 43.7, 56.7, 66.5 and 72.2 ns for fingers of 1.6, 1.8, 2.0,
     2.25, 2.5, 2.75 and 3.0 um (edited copies of its extraction), and the 2.1 um fingers drawn give
     35.7 ns. The optimum also moved with the routing: 2.5 um fingers were best while the devices sat
     in the resistor row and ibias ran a spine beside the capacitor plates. The width must therefore be
     trimmed again whenever the tails, the bias line or the core's routing change.
   * The layout gives the follower gates and drains, the four capacitor plates, the four input nodes,
     ibias and vhold a track and a spine column of their own with a free one beside it (``QUIET`` in
     ``layout/bf1.py``). The gate couplings fell to 5.7 to 7.1 fF and the plate-to-plate ones to 3.1
     to 7.7 fF, and ibias no longer couples to any enable line or plate by more than 1.1 fF. With
     ibias1 ideal, a first version of these tracks settled in 33.0 ns instead of 54.6 ns. The core
     grew from 80.6 x 134.1 um to 101.5 x 156.1 um.

   With both, the bf1_settle bench at ss gave 35.7 ns on the extracted core and 34.4 ns on the
   schematic. The cancellation was then taken out again, because its optimum is narrow and moves
   with the routing. The tail-bias transmission gates in the bias tree are now 8/0.13 um instead of
   1/0.13 um, which alone brought the schematic to 32.4 ns at ss, and the followers now start a
   cycle ahead of the write (see Words still swing at fs/2), so the line recovers before the write.
   On the final core the bench gives 52.0 ns at ss on the extracted core (``signoff sim
   signoff/nssar.toml bf1_settle --corner ss_1p08V_m40C``), and ``signoff/nssar.toml`` simulates
   BF1 as its extracted core.

Flip differences grow on the extracted BF1 core
   The flip bench at typ_1p20V_27C (``signoff sim signoff/nssar.toml flip --corner typ_1p20V_27C``)
   gave these differences between the flip states, in LSB:

   .. list-table::
      :header-rows: 1

      * - BF1 simulated as
        - threshold
        - integrator 1
        - integrator 2
        - a1, a2
      * - schematic, before the tail kick cancellation
        - 0.28
        - 0.83
        - 0.35
        - 0.69, 0.68
      * - schematic, with it
        - 0.28
        - 0.84
        - 0.37
        - 0.69, 0.68
      * - extracted, first routing of the quiet tracks
        - 0.21
        - 1.97
        - 0.50
        - 0.65, 0.65
      * - extracted, final routing
        - 0.18
        - 1.69
        - 0.46
        - 0.65, 0.65

   The cancellation itself moved the figures by under 0.02 LSB. The first routing ran ibias in a
   spine between the plates of C_e1 and C_o1 (6.6 and 6.8 fF), and the final one lowered the
   difference by 0.27 LSB.

   After the follower gates were parked and the stack orders made opposite, the schematic gives 0.15,
   0.20 and 0.20 LSB, but the extracted core still gives a threshold difference of 0.36 LSB and an
   integrator 1 difference of 2.63 LSB (typ_1p20V_27C, a1 and a2 0.82 and 0.83), and a sine run with
   it gave a worst word error of 5.0 LSB, the odd words 2.4 to 5.0 LSB high. Two layout attempts left
   it in place: C_e1 with its top plate on the comparator side, so that the plates that float in the
   two stack orders have the same parasitic (2.47 LSB), and both capacitors in one row with the
   dummies above them (2.41 LSB). The extraction shows C_o1's DAC plate coupled by 7.2 and 5.1 fF to
   the two plates of C_e1, while its comparator plate sees 1.7 fF, and ga coupled by 2.5 fF to p_cmp
   against 1.8 fF to n_cmp. With one stack order restored, the extracted core gives 0.67, 0.95 and
   2.18 LSB for the threshold and the two integrators (typ_1p20V_27C), against 0.12, 2.11 and 2.20 LSB
   on the schematic, so the threshold difference is the part that the layout adds.

   The core was then redrawn as a mirror image about its centre line. Each net that the flip
   exchanges (p_top and n_top, p_cmp and n_cmp, o_a and e_b, o_b and e_a) lies opposite its twin:
   rows 2 and 3 place every switch of the P side and of C_o opposite its twin, C_o1 and C_e1 sit side
   by side in the lower row of the array with the dummies above them, and each pair of twins shares
   one channel row, the P net left of the centre line and the N net right of it. A row tied to avss
   lies between every two such rows, and a grounded column between every two of the twins' spines,
   which stand beside the rows that they pass. The follower gates span the centre line symmetrically
   and cross the write-switch row there, and these ten nets left the ``QUIET`` set for this scheme.
   The extraction of each routing (``make couplings``, capacitance only) gives these couplings, in fF,
   for each pair and for its image under the flip:

   .. list-table::
      :header-rows: 1

      * - pair
        - image
        - previous routing
        - mirrored routing
      * - p_top, p_cmp
        - n_top, n_cmp
        - 2.01, 1.40
        - 2.30, 2.30
      * - p_top, n_cmp
        - n_top, p_cmp
        - 0.09, 2.22
        - 0.00, 0.00
      * - p_top, o_a
        - n_top, e_b
        - 0.30, 0.50
        - 0.51, 0.51
      * - p_top, o_b
        - n_top, e_a
        - 0.02, 0.03
        - 0.52, 0.52
      * - p_top, e_a
        - n_top, o_b
        - 0.78, 0.58
        - 0.00, 0.00
      * - p_top, e_b
        - n_top, o_a
        - 0.23, 0.08
        - 0.00, 0.00
      * - p_top, ga
        - n_top, ga
        - 0.00, 0.61
        - 0.00, 0.00
      * - p_top, gb
        - n_top, gb
        - 2.06, 1.52
        - 1.59, 1.59
      * - p_cmp, o_a
        - n_cmp, e_b
        - 0.54, 0.36
        - 0.33, 0.33
      * - p_cmp, o_b
        - n_cmp, e_a
        - 1.09, 0.50
        - 0.53, 0.53
      * - p_cmp, e_a
        - n_cmp, o_b
        - 0.03, 0.52
        - 0.00, 0.00
      * - p_cmp, e_b
        - n_cmp, o_a
        - 0.03, 0.69
        - 0.00, 0.00
      * - p_cmp, ga
        - n_cmp, ga
        - 2.45, 1.81
        - 1.78, 1.78
      * - p_cmp, gb
        - n_cmp, gb
        - 0.12, 0.36
        - 0.70, 0.70
      * - o_a, o_b
        - e_b, e_a
        - 17.07, 19.74
        - 5.00, 5.00
      * - o_a, e_a
        - e_b, o_b
        - 3.59, 1.47
        - 0.01, 0.01
      * - o_b, ga
        - e_a, ga
        - 0.34, 0.09
        - 0.03, 0.01
      * - o_a, e_b
        - itself
        - 8.22
        - 0.20
      * - p_top, n_top
        - itself
        - 1.49
        - 0.00
      * - p_cmp, n_cmp
        - itself
        - 0.32
        - 0.00
      * - o_b, e_a
        - itself
        - 0.23
        - 0.23
      * - ga, gb
        - itself
        - 4.43
        - 4.31
      * - each comparator plate (o_b, e_a), all nets
        -
        - 48.9, 53.0
        - 60.5, 60.5
      * - each DAC plate (o_a, e_b), all nets
        -
        - 54.4, 50.1
        - 52.1, 52.1

   Every other pair of these nets is below 0.12 fF in both. The flip bench then gave, at
   typ_1p20V_27C, with a copy of ``signoff/nssar.toml`` in which bf1 takes its layout:

   .. list-table::
      :header-rows: 1

      * - BF1 simulated as
        - threshold
        - integrator 1
        - integrator 2
        - a1, a2
      * - schematic
        - 0.12
        - 2.11
        - 2.20
        -
      * - extracted, previous routing
        - 0.67
        - 0.95
        - 2.18
        -
      * - extracted, mirrored routing
        - 0.96
        - 0.55
        - 2.20
        - 0.85, 0.88
      * - the same, without the comparator plates' capacitance to other nets
        - 0.47
        - 4.19
        - 2.17
        - 0.89, 0.88
      * - the same, without the DAC plates' capacitance to other nets
        - 0.65
        - 1.04
        - 2.17
        - 0.84, 0.88
      * - the same, without either plate's capacitance to other nets
        - 0.20
        - 1.55
        - 2.15
        - 0.89, 0.88

   The last three rows come from edited copies of the mirrored core's extraction, given to signoff with
   ``extracted``, in which every capacitor between a plate and a net outside the two integration
   capacitors was removed (110, 94 and 204 fF). With the couplings symmetric, the threshold difference
   grew, and it follows the plates' capacitance to the nets outside the two capacitors, mostly avss.
   The grounded rows raised it from about 32 to 55 fF on each comparator plate. Taking it out of the
   netlist halved the difference, and taking out that of the DAC plates as well brought it to 0.20 LSB.
   In one flip state the comparator plate of C_o1 joins p_cmp while n_cmp takes BF2's capacitor, and in
   the other the plate of C_e1 joins n_cmp while p_cmp takes BF2's. BF2 is still simulated as its
   schematic, with no wiring on its plates, so any parasitic on BF1's plates loads one comparator input
   in one state and the other in the next. Integrator 1's difference moves with the same parasitics
   (0.55 to 4.19 LSB), so they must be matched between BF1 and BF2 rather than only cut. A drawn BF2
   core whose plates carry the same parasitics as BF1's is the next step, and the flip bench must then
   run with both cores extracted. The bf1_settle and sine benches were not run on the mirrored core,
   because the flip goal was not met. Until then the whole circuit and the BF1 rows of
   ``signoff/nssar.toml`` simulate the BF1 schematic, and the drawn core is held by
   ``signoff/nssar_bf1.toml``.

   BF2 is now drawn by the same script as BF1's twin, and ``signoff/nssar.toml`` simulates both
   extracted cores. With both extracted the flip bench gave a threshold difference of 0.121 LSB,
   integrator differences of 1.452 and 0.324 LSB and a1, a2 of 0.829 and 0.838 at typ (``signoff
   sim``). Covering the plates that join the stack last with their capacitors' other plates (see the
   datasheet, drawn cores) brought the integrator differences to 0.484 and 0.049 LSB and a1, a2 to
   0.841 and 0.846 at typ, and balancing BF2's comparator-side plates brought the threshold difference
   at ff to 0.104 LSB (see below). Integrator 1 stays over its goal of 0.3 LSB: the plate that joins
   last still faces about 12.6 fF of wiring and about 21 fF of devices with a fixed potential.

Comparator-side stack switches at minimum length
   Because the comparator plate now joins a held node, its switch's channel charge no longer matters,
   and it was made minimum length to cut the comparator node's capacitance. At ss an MSB step lifts
   that node to about 0.6 V, where a minimum-length NMOS with 1.08 V on its gate stops conducting, and
   the stack_step bench at ss left 3.4 LSB missing half a cycle after the step. At 2/0.5 um it leaves
   0.22 LSB, and 4/1 um 0.11 LSB.

Operating point of the flip bench at ss
   The flip bench first started from an operating point. At ss the cascoded bias tree gave no
   solution (gmin and source stepping and the transient fallback all failed) in one flip state, even
   with node sets on iref, vcm and vhold. The bench now ramps the supply and starts its frames 1.5 us
   later, as the whole-circuit benches do.

Flip bench read the comparator backwards
   The first threshold search moved the wrong way and ran out of its range in both states, because
   the comparator's output is high when p_cmp is below n_cmp. The search and its reading now follow
   that sense, and a unit test holds it.

Dead controller outputs
   The wrapper first carried one 64-bit output vector. The Icarus link of d_cosim hangs or drops the
   upper bits on a port wider than 32 bits, and the deck only printed a count mismatch. Fixed by
   splitting the outputs into a 26-bit and a 16-bit vector.

Controller clocked twice an edge
   An adc_bridge whose in_low is below in_high passes the unknown state on every edge, and Icarus
   counts two rising edges. Fixed by setting both thresholds to dvdd/2.

Held follower halves leaked into vhold
   With the source held at vhold the feedback device's gate floats to vhold too, so that device has a
   VSG equal to VSD(feedback), about 0.33 V at ff, and each BF1 half leaked about 1 uA into vhold. The
   replica's feedback device then carried less current and the loop set VSD too low (feedback margin
   -0.017 V at ff). A transmission gate in the input device's drain with the feedback gate pulled to
   avdd removed the leak, but the feedback gate then slewed 0.8 V at every enable and settling at ss
   grew to 73.6 ns, so it was taken back. The leak is now left alone and taken by a hold follower of
   its own in the bias tree (two fingers of each follower device at 10 uA), outside the VCM loop, so
   the replica inside the loop carries no load from the hold line. With all four halves of BF1 and
   BF2 on the hold line, VCM at ff is 0.566 V as without them (bias bench), and the feedback margin is
   +0.032 V at ff, +0.024 V at typ and +0.015 V at ss (bf1 bench, schematic).

Flip threshold difference of 0.21 LSB at ff with both cores drawn
   With both cores extracted the flip bench gave a threshold difference of 0.12 LSB at typ and
   0.21 LSB at ff, 1.32 V, 85 C, against 0.2 LSB. In each flip state one comparator input carries a
   comparator-side plate of BF1 and the other one of BF2, and BF2's plates faced fixed nets with about
   5 fF less wiring than BF1's (43.1 against 38.4 fF, make couplings) and smaller write switches and
   dummies. A 1/0.5 PMOS gate capacitor to avdd on each of BF2's comparator-side plates, about 8 fF,
   brought the difference at ff to 0.104 LSB, while the integrator 2 difference rose from 0.14 to
   0.31 LSB, within its 0.4 LSB goal (flip bench at ff, both cores extracted).

BF2 phase margin of 39 deg on its drawn core
   The closed-loop step of the drawn BF2 core gave 39.0 deg at ff, 1.32 V, 85 C, and the same deck on
   the schematic 39.8 deg, while the loop break of the bf2 bench gave 48.1 deg. A loop broken inside a
   copy of the cell gave 40.9 deg, so the bf2 bench reads high: its halves see an ideal gate source and
   one write switch. A larger compensation capacitor (8/2) lowered the margin to 38.8 deg and a
   smaller one (2/2) raised it only to 43.3 deg, because the output pole and not the compensated node
   sets the crossover. More series resistance in the write path moves the zero of the 2 pF load below
   the crossover: 4/0.13 write switches gave 45.8 deg and 3/0.13 gave 51.1 deg at ff on the schematic
   (closed-loop step). With 3/0.13 switches and 1.5/0.13 release dummies the extracted core gives 59.7,
   76.3 and 49.4 deg differentially and 54.1, 56.3 and 52.9 deg in common mode (typ, ss, ff, signoff
   run of the BF2 configuration).

Supply step of 0.47% at ff came from the write release
   At ff, 1.32 V, 85 C the bf1 bench gave a supply shift of 0.47%, which looked like the feedback
   device's missing headroom. Measured before and after the write switches open, the written level
   moved by 0.005% and 0.47%. The 8/0.13 PMOS write switches leave their channel charge on the plates
   as they open, 1.46% of the signal at 1.32 V and 1.00% at 1.188 V, because that charge follows the
   output level. A half-size PMOS dummy on each plate, source and drain on the plate, turns on as its
   plate's write switch opens and takes the charge back. With the dummies in BF1 and BF2 the bf1
   bench at ff gives 0.0048% before and 0.0066% after the release, gain 0.972, and BF1 settles at ss
   in 32.37 ns as before (bf1 and bf1_settle benches, schematic, without the hold follower). Moving
   VCM or the hold level could not have cured it, and the earlier attempts on the replica (see
   below) are recorded for that reason.

Replica latch-up and tail current error
   An always-on NMOS switch in the replica saturated at avdd - VTn and gave the replica a second
   operating point (VCM near 0 V), so it was removed. The cascoded reference mirrored into tails at up
   to 0.63 V gave 20% more current, so the replica's tail is not cascoded and sits at the tails' drain
   level.

Whole-circuit tolerances
   ``xtrtol=7`` alone left 8080 Newton iterations a frame, about 38 s. A 5 ns step cap and reltol 1e-3
   brought it to about 6130, each held against a reference run on a frame with forced decisions. On
   the way, an ``.option`` inside a false ``.if`` block was found to apply anyway, so the reference
   options are set from ``.control``, and the input is read at the source, because the macro pins
   carry a kick at the sampling edge that depends on the time step.

Calibration windows sampled while the top plates were still closing
   The cal_window design bench runs one frame of each calibration window on the analog top level,
   with cal high and a 0.4 V differential input that the window must not sample, and compares the
   comparator input at the first trial with the model's prediction from its own block runs. With the
   controller's frame as first written, the window patterns moved to the trial on the same clock edge
   that opens the top-plate reset. In a normal frame the input gates hold the bottom plates for 1 ns
   after that edge, but in a calibration frame the bit drivers act at once, so part of the step
   reached VCM through the closing reset switch. Window A of each weight lay 0.19 LSB below the model
   and window B 0.33 to 0.96 LSB above it (typ_1p20V_27C, schematic), and because the weight
   estimator cancels only an offset common to both windows, that difference would have entered
   W_5 as about 1.1 LSB. The controller now ends sampling one cycle early in calibration frames, so
   the top plates are open for a whole cycle before the pattern moves, and every window lies within
   0.05 LSB of the model (the same bench). The input frame reads -38.3 LSB against -40.7 LSB in the
   model, so the 0.4 V input reaches the comparator only in a normal frame.

Buffers on during the last conversion cycle
   The followers started on ``bias_en`` at cycle 11, a cycle ahead of the write, so that their
   start-up charge went to VCM through their parked gates. Cycle 11 is the bit-0 decision, and the
   buffers may draw current only in the integration phase. The dc bench's ``buffer_idle`` gave
   77.1 uA at typ_1p20V_27C, with mean excesses of 53.3 uA on BF1, 28.8 uA on BF2 and -10.8 uA on
   the bias pin in cycle 11, where the gated tail lines take their charge from the reference diode and starve the
   bias tree's mirrors (``signoff sim``, both cores extracted, commit 25608bf with the new bench).

   A start inside cycle 12, a few nanoseconds or half a cycle ahead of the write, was tried first on
   the bf1_settle bench at ss_1p08V_m40C, whose tail lines stay connected. As each tail leaves
   triode at enable it kicks its gate line up by about 37 mV, and the reference diode pulls the line
   back with a time constant of about 8 ns. With the start 1 to 5 ns ahead the written step moved by
   up to 4.3 mV, with 15.6 ns ahead by 0.33 mV, and with the fast phase left at cycle 12 BF1 settled
   in 71.7 ns against 60 ns. With the line gated as in the macro it starts from ground and takes about
   a cycle.

   The fix keeps the start-up cycle and moves the write. The followers start at cycle 12 with their
   gates parked and write in cycles 13 (fast) and 14 (slow), so the slow phase is one cycle shorter.
   On the extracted cores (``signoff sim``): bf1_settle at ss 48.8 ns (56.6 ns before) with the
   written step 0.08 mV lower; ``buffer_idle`` 0.11, 0.11 and 0.20 uA at typ, ss and ff; power
   83.7 uW (94.7 uW); sine_typical 2.245 LSB (2.625 LSB); dc_gain and dc_codes unchanged at the three
   corners; model_gain_agreement 0.371, 0.419 and 0.271% (0.341, 0.398 and 0.269%); the flip bench at ff
   0.104, 0.513 and 0.304 LSB (0.104, 0.516 and 0.315) and at ss 0.089, 1.023 and 0.681 LSB (0.089,
   1.049 and 0.710); bf1_hold 0.0056, 0.0108 and 0.0133 LSB at typ, ss and ff (0.0069, 0.0120 and
   0.0122 LSB in the same runs of the design before). The worst change to a listed miss is the droop
   at ff, 9.3% up, within the tenth that the change was allowed.

   The zero point of the dc bench at ff then stopped with a time step too small at 2.25 us, a
   decision edge, both at the benches' tolerances and at reltol 1e-4, and it ran to its end at the
   reference tolerances (reltol 1e-4, trtol 1, 1 ns step cap). The benches' runner now retries at
   the reference tolerances after the tighter reltol. The first form of ``buffer_idle`` added the
   three pins' magnitudes and gave 4.78 uA at ff, because there the held halves' leak into vhold
   moves about 1.2 uA from the bias pin to the BF pins between sampling and conversion, so the pins
   now add with their signs.

Transistor dc gain that the model did not have, with both cores extracted
   The first clean-clone CI run with both cores extracted (commit 498ad58) missed
   model_gain_agreement: 0.341% at typ_1p20V_27C and 0.398% at ss_1p08V_m40C against 0.3%, with
   0.269% at ff_1p32V_85C. The next run (commit 6ff5110) gave the same figures. A ``signoff sim`` of the dc bench at ss on the final cells gives a
   corrected gain of 1.0040 for the transistors and 1.0000 for the model. The transistors' corrected
   8-word means lie -0.14 LSB from the input at +0.5 FS, -0.45 LSB at 0 and -0.61 LSB at -0.5 FS. The
   same bench with the schematic cores gives 1.0024 (0.2485%, met), with means +0.17, +0.04 and
   -0.12 LSB from the input, so the extracted cores add about 0.16% of gain and an offset of
   -0.45 LSB, with the positive point off the line through the other two.
   Three runs of the positive and negative points, each from the same deck with one change, ruled
   out three causes. With reltol 1e-4 the gain came out at 1.00392, so it is not the simulator's
   tolerance. With a 20 ohm source in place of 200 ohm it came out at 1.00399, so it is not the
   input's settling. With both inputs a quarter LSB further out it came out at 1.00418, with the
   same errors at each point, so it is not the quantization that the 8-word means keep after the
   end-residue correction. The model with the same block runs gives errors within 0.01 LSB of
   -0.10 LSB over the same quarter-LSB steps.
   The transistors' codes of the three points were replayed through the model with the same block
   runs. The end residues agree within 0.08 LSB in the first frame after the clear, where the
   integrators are empty, so the DAC and the sampling match the model. From the second frame on
   they lie 0.2 to 1.4 LSB apart, so the difference lies in the integrators' path. A linear fit of
   the integrators' sum at the comparator, frame to frame, over the seven runs at ss (49 frame
   pairs, two earlier frames and a constant a flip state) leaves 0.34 LSB rms. With a term in the
   input added, it leaves 0.16 LSB rms, at about -0.8% of the input a frame. Four of the seven runs
   are near-copies of the positive and negative points, so this is a lead and not a finding.
   Four more dc points at ss on the same cells (the positive point's deck with the input changed)
   give the transistors' corrected error against the input:

   ==========  ======  ======  ======  ======  ======  ======  ======
   input, FS   -0.5    -0.25   -0.125  0       +0.125  +0.25   +0.5
   error, LSB  -0.608  -0.490  -0.473  -0.454  -0.283  -0.215  -0.138
   ==========  ======  ======  ======  ======  ======  ======  ======

   The error rises by 0.17 LSB between 0 and +0.125 FS, where the MSB is set, and otherwise by about
   0.3% of the input. The schematics gave no such step (+0.17, +0.04 and -0.12 LSB at +0.5, 0 and
   -0.5 FS). So with both cores extracted, a code with the MSB set reads about 0.17 LSB high. It is
   not the MSB capacitor itself: the first frame's end residues agree with the model within 0.08 LSB
   at +0.5 and at -0.5 FS alike. VCM is held by 2 pF and a 1.25 uA loop amplifier, and it is still
   settling from the swap when the top plates are sampled. With 20 pF more on VCM, a diagnostic
   capacitor in a copy of the macro's netlist, the +-0.125 FS points moved by +0.21 and +0.20 LSB
   (-0.074 and -0.270 LSB), so VCM's settling sets part of the offset but not the step between them
   (0.196 LSB against 0.190). Two-frame runs of the +-0.125 FS points with every stacked plate
   saved show the conversion itself keeping the differential charge. From the end of sampling to
   the last decision each stacked capacitor gains about 5.5 mV, in the same sense on both sides.
   The difference between the sides changes by -0.07 to -0.58 mV, which is what the stacking
   loss makes of the top plates' own moves. So the step enters in the integration or the swap, and
   that is the next place to look.
   The loops also differ in a way that does not bear on gain. At the same points the model's codes
   move by up to 6 codes from one frame to the next, and the transistors' by up to 4, with 142 in
   all eight frames at +0.125 FS. The model's integrator block runs give stacking offsets of about
   +-2.4 LSB in each flip state on the extracted cores (+-1.2 and +-0.7 LSB on the schematics). They
   cancel at the comparator within a frame, but integrator 1 carries its own into the next write.
   The block runs drive the stack, reset and tie switches from sources of the model's own timing
   (``benches/model.py``), while the whole circuit takes them from the phases leaf. Their top plates
   sit on one 1.62 pF capacitor, where the whole circuit has the DAC. Whether those offsets exist in
   the whole circuit is not known yet. The model is linear, so they cannot give it a gain either. A two-frame run
   of the positive point with the top plates saved showed three more things. VCM is 0.25 V at ss.
   It moves by 20 to 40 mV when the tails turn on and in the swap window, and it is still settling
   when the top plates are sampled. The P top plate falls to 0.03 V at the MSB trial. After that
   trial both comparator nodes stay about 5.3 mV above their top plates, with the same shift on
   both sides, so it cancels in the difference. The model is linear, and every capacitance
   returns its charge when it returns to its voltage, so a gain error needs charge lost or gained
   while the nodes swing. That charge had not been found then.

   The dc bench judged only the first 8 words after reset, which at ss gave 0.406%. Over a record of
   16 words at ss the nine 8-word windows gave 0.406, 0.512, 0.512, 0.301, 0.617, 0.406, 0.301, 0.512
   and 0.512% (``signoff sim`` of the dc bench with 16 words, commit e24c9a6), so five of nine missed
   the 0.5% of dc_gain, because one word of 1 LSB in a mean moves the figure by 0.105% there. The
   bench now converts 16 words at +-0.5 of full scale at ss in CI and takes the worst window, and
   ``make dc-windows`` does so at all three corners.

   The charge was found with a copy of the dc decks at ss that saved every integration plate over
   four frames at +0.5 and -0.5 of full scale. The controller loaded the next frame's MSB trial into
   the bit drivers at the edge that starts cycle 15, the edge on which ``bf_en`` falls and the
   top-plate reset and the input gates close. The top plates moved by up to 0.2 V in the nanosecond
   before the write switches opened, and the capacitor being written took up a share of that move
   that follows the code: C1 gained +1.6 mV at +0.5 FS and -1.6 mV at -0.5 FS in the same frame, and
   C2 +1.2 and -1.6 mV. An error that follows the input enters the integrators as the input does, so
   it raised the converter's gain. The model's block runs move their bottom plates only by the residue
   at the swap, so the model never had it. The flip bench converts the MSB trial as its fixed code,
   so it never saw a code change at the swap either.

   The fix is in the controller. The bit drivers keep the frame's code through cycle 15 and take the
   next trial or calibration pattern at the edge that ends it. In a normal frame the input gates then
   already hold the bottom plates at the input, and a calibration window's pattern is driven from cycle
   0, for three cycles before its top plates open. The same plate run with the fix shows the written
   capacitors moving by +0.2 mV (C1) and -0.07 mV (C2) at the end of the write at both inputs. At ss
   the nine windows give at most 0.121%, and the corrected gain is 0.99983 for the transistors and
   0.99997 for the model, 0.014% apart (``signoff sim`` of the dc bench, 16 words, on the working tree
   after commit e24c9a6). The controller testbenches expect the held code in cycle 15, and the baseline
   comparison takes the baseline's code of cycle 14 there. The clean-clone CI run on commit 903e77c
   met every row of the specification, with dc_gain 0.039, 0.121 and 0.031% and model_gain_agreement
   0.0055, 0.014 and 0.0047% at typ, ss and ff. No listed miss got worse: sine_typical 1.736 LSB
   (2.245 before), power 82.1 uW on the analog pins (83.7), the loop fit's residual 0.500 LSB
   (0.837), the flip bench at ff unchanged at 0.104, 0.513 and 0.304 LSB, because its fixed code is
   the MSB trial, and c1_droop 0.0133 LSB at ff, whose bench drives the cells from its own sources.

   A first form of the fix also held the swap back in the phases leaf, by 2.3 ns at typ and 3.0 ns at
   ss, so that the top-plate reset, the input gates and the stack switches waited for the write
   switches to open. It gave the same gain at ss (0.121%, model agreement 0.004%), but the flip
   bench's integrator 2 difference rose from 0.681 to 0.760 LSB at ss and from 0.304 to 0.359 LSB at
   ff (``signoff sim``), more than the tenth by which a listed miss may get worse, so it was left out
   and the phases are as before.

Controller
----------

Calibration made the controller twenty times larger (open)
   The first controller with the start-up calibration summed the eight signed weights in a parallel
   adder tree, weighted each window frame by a multiplier and kept the divider's operands in
   registers of their own, all clocked every cycle. Through the flow it took 4,586 cells (343
   registers, 62,300 um^2) and 1,433 uW at 32 MHz with 0.1 toggles a cycle on every net, against
   204 cells before the calibration and 50 uW in the plan. The word is now accumulated one bit a
   cycle through one adder, the triangle weight is applied by shift and add in idle cycles, the
   restoring divider runs on the accumulator's registers, and eleven kit clock gates stop every
   register that calibration alone uses once ``ready`` is high. With the same ports and words, cycle
   for cycle (logic bench, baseline comparison), it takes 1,524 cells (181 registers, 21,239 um^2)
   and 156 uW in normal operation from the routed netlist's simulated activity (make flow). That is
   still about three times the plan's 50 uW and 1.4 times its area, because the 181 registers take
   66 uW and 8,867 um^2 in the kit's smallest flip-flop, and both stand in ``signoff/pending``.

Controller power over its budget (open)
   On commit 07bda31 the routed controller drew 157.1 uW in normal operation at typical and 32 MHz
   (``tools/flow.py``, routed netlist with the activity bench's 64 frames after ``ready``). OpenSTA's
   report by instance with the same activity, its cells grouped by the registers that they feed, put
   24.8 uW in the accumulator's 25 registers and about 40 uW in the adder, weight multiplexer and
   rounding before them, which took the eight bits one a cycle, 10.9 uW in the cycle count and 6 uW
   in the reset synchroniser and ``ready``, clocked in every cycle. Four attempts, each kept, each
   with the logic bench, the reset test and the baseline comparison passing bit for bit (figures from
   ``tools/flow.py`` on the working tree):

   1. The word takes the three measured weights in cycles 5 to 7 and the signed sum of bits 4 to 0,
      whose weights are exact powers of two, as one wired term in cycle 12, so the accumulator is
      clocked in three cycles of a normal frame rather than seven. The adder's terms enter only in
      the cycles where a register takes them, and the synchroniser and ``ready`` have a gate that
      runs until the release has passed and in a cycle where ``ready`` changes: 104.1 uW.
   2. The trial drivers got a gate of their own behind the bit drivers' gate, the word's gate moved
      behind the phases' gate, and the cycle count is held in Gray code: 101.9 uW. The two gate moves
      gave nothing measurable alone (104.1 uW); the Gray count gave 2.2 uW.
   3. The clock tree takes the 2x buffer alone: 97.0 uW, and 200.1 uW in calibration (also the flow
      bench of the clean-clone CI run of commit ``8308a86``).
   4. Bit 5's term stands at the adder from cycle 7 to 11 and the accumulator takes it at the end of
      cycle 11, so the adder no longer moves back in cycle 8, and the synchroniser's gate moved behind
      the calibration gate, whose enable now holds its own: 93.9 uW, and 198.4 uW in calibration.

   Tried and left out: the tree built on the root clock alone (``-clk_nets clk``) left the gated nets
   unbuffered, 98.3 uW at the second step but 11 slew, capacitance and fanout violations; the stock
   Kogge-Stone adders in place of ripple carries, 100.2 uW at the third step; a gate for the cycle
   count, enabled after the release, to give it the gated registers' clock delay, 106.1 uW at the
   second step, because the tree builder gave its four registers three buffers of their own.

   Of the 93.9 uW the registers take 38.7 uW (accumulator 11.9, bit drivers 9.6, cycle count 7.3,
   phases 7.2, word 2.6), the logic before them 33.2 uW (word path 18.1, the cycle count's decoding
   6.3, bit drivers 4.0, port drivers 3.4) and the clock tree and gates 18.7 uW (root tree 6.1, gates
   4.2). A register of the kit's smallest flip-flop costs about 1 uW at 32 MHz for its clock pin
   alone, so the four of the cycle count and the accumulator's 25 in three cycles of sixteen take
   about 9 uW before any data moves. The sine bench now adds the controller to the power row with the
   decisions of its own words: 173.4 uW in all, 82.1 uW of analog pins and 91.3 uW of controller
   (clean-clone CI run of commit ``b66b0ee``; 175.5 uW and 93.4 uW after the third attempt, on commit
   ``8308a86``). The flow bench of the same run gave 93.9 uW, as ``tools/flow.py`` had. Open in
   ``controller_power`` and in the power row.

Flow stopped in synthesis
   The controller before the calibration did not elaborate in yosys: yosys-slang refused an
   ``always_ff`` block with an asynchronous reset and no ``else`` branch, and yosys's own reader the
   width casts. The reworked controller has neither, and ``make rtl-synth`` now checks the source
   with generic synthesis.

Crossed corners
---------------

BF1 settled in 81 ns at ss with best-case passives
   ``make crossings`` ran the bf1_settle bench at ss, 1.08 V, -40 C with the kit's ``res_bcs`` and
   ``cap_bcs`` sections and gave 81.0 ns against the 60 ns row, where the worst-case sections of the
   locked slow corner gave 48.8 ns (schematic, cells before the follower gates were parked). The cause
   was not traced on those cells. With the tail-bias gates widened and the followers started a cycle
   early the same case gives 41.7 ns (``make crossings`` on this design).

Stack path slower than 5 ns at every crossing (open)
   On the cells before the follower gates were parked, the stack_step bench settled the comparator
   node to 0.1 LSB after an MSB step in 16.3 to 27.7 ns at the crossings and 17.2 ns at the locked slow
   corner, and was still 0.60 to 0.77 LSB away half a cycle later with fast devices at 85 C, because
   the 2/0.5 um comparator-side switch kept only 0.37 V of gate drive above its node there. Without
   the follower gates on the comparator nodes the same bench now settles in 6.4 to 10.2 ns and is
   within 0.02 LSB half a cycle after the step at every case (``make crossings``, schematic), so the
   conversion is not affected, but the plan's 5 ns is still missed. With both BF cores extracted
   (commit c48cb0e) it settles in 7.1 to 9.9 ns and is within 0.006 LSB half a cycle later.

BF1 headroom and supply step at the crossings
   With fast devices at 1.08 V and 85 C the feedback device of BF1 is 18 mV short of its VDSsat (bf1
   bench, feedback_margin_v -0.018), as it is 17 mV short at the locked fast corner, and the supply
   step gives 0.31% against 0.3%. With fast devices at 1.32 V and worst-case passives the supply step
   gives 0.40%. The tail's margin is 12 mV short at ss with either set of passives (``make crossings``,
   schematic, the design before the write release dummies). The margins widen the item
   ``bf1_headroom`` of ``signoff/pending``. The supply step at the crossings was not run again with the
   dummies, which brought it to 0.0066% at the locked fast corner. The extracted core's 0.0065% at ff
   came from its routing before the mirror.

Tools
-----

Whole-circuit runs too slow for their limits on the extracted cores
   The first clean-clone CI run with both cores extracted, the package model and the macro's
   decoupling (commit ``a0d8b6b``) passed both drawn-core configurations, but its dc points had done
   only 56% of their frames after 50 minutes, at about 33 ms a Newton iteration with eight to twenty
   simulations at a time and two whole-circuit simulations of other work beside them. They would have
   run past their 70 minutes a simulation, and the flip bench, due to start after them at three
   corners with 25 minutes a deck, could not have finished either, so the run was stopped after 62
   minutes. The whole-circuit simulations now get 105 minutes, the flip and cal_window benches 100,
   and the flip rows run at ff only. Two CI runs of the final design have finished since (next
   entry and the datasheet's simulation cost): 106 minutes without a cap on the simulations at a
   time and 51.2 minutes with it, still over the 45 allowed and open in ``cpu_frame``.

First CI run of the final design: planted faults and the flow
   The clean-clone CI run on commit 498ad58 finished after 106 minutes of wall time and 679
   CPU-minutes, with three failures besides model_gain_agreement. Two planted faults no longer
   worked, because each changed only a schematic, while the benches now simulate the extracted
   cores. The crossed BF2 chopper's patch no longer applied after BF2's write switches became
   3/0.13. The patch of BF1's input bulk still applied, but the drawn core no longer matched it,
   and the bf1 bench gave no value. Both patches now change the schematic and are rebuilt with
   ``make layout``. The BF1 patch also moves the input devices' wells to the avdd ring in the
   layout script. With these, the bf1 bench on the faulted extracted core gives a gain of 0.840
   at typ_1p20V_27C, and the model bench 65.2 to 67.4 dB at typ (``signoff sim`` in a copy).
   The flow had not finished after its 10 minutes, because some twenty simulations shared the
   8 cores. It now gets 45. The whole-circuit benches now run at most one ngspice simulation a
   core at a time (``nssar/runner.py``), so that an iteration costs about what it costs on a
   quiet machine. In that run it cost about 33 ms, against 7 ms with four or five simulations
   at a time.

Sine segment stopped with the package model
   On the final extracted cores with the package model in the whole-circuit testbench, the sine
   segment at 270 deg stopped at the benches' tolerances (``simulation aborted`` in its log) and
   went to its retry at the tighter reltol, while the other three segments finished (``signoff sim``
   at typ, 11,700 to 11,900 iterations and 840 to 870 rejected timepoints a frame, against 660 before
   the package). The retry would not fit in CI under the load of a whole run, so the dc and sine
   benches now feed the die from the board and the forced frame alone keeps the package. Open in
   ``package_whole_circuit``.

dc bench ran out of time in CI
   A clean-clone CI run failed because the dc bench's ss point had not finished after its 30 minutes.
   With the model's 36 runs in the same ``signoff run`` up to 20 simulations shared the 8 cores, a
   whole-circuit frame took 150 to 178 s of analysis instead of about 50 s, and the dc bench then ran
   the model's block runs after its points. The block runs now go beside the points, and the
   whole-circuit benches allow 75 minutes a bench and 70 minutes a simulation (the next clean-clone
   run took 32.0 minutes in all). The frame cost itself stays open as ``cpu_frame``.

Meas results and shell redirection
   Inside ``.control``, ``>`` in a ``let`` or ``if`` is read as output redirection. The comparisons use
   ``gt`` and ``lt``.

Device tables with four times the transit frequency
   The model's own cgg output leaves out overlap and fringe capacitance. The tables take cgg from the
   gate current of an ac run at each bias.

More headroom for the feedback device made ff worse
   At ff, 1.32 V, 85 C the first cut gave a gain of 0.927 and a supply shift of 0.62%, with the
   feedback device at 0.16 V of VSD. Raising the replica's drop from 0.2 to 0.28 V gave that device
   0.23 V but left the input device too little VSD, and the supply shift rose to 1.28%. With the
   original sizes no VCM gives both devices their VDSsat at ff. The cure is the replica loop of the
   bias tree, a feedback device at 20 uA/um, whose VSG grows faster than its VDSsat, and an input
   device in weak inversion, whose VDSsat stays near 0.19 V (bf1 bench, supply shift 0.23% at ff).
