nssar datasheet
===============

nssar is a second-order noise-shaping SAR ADC hard macro on SG13G2 (sg13_lv devices, 1.08 to 1.32 V,
-40 to 85 C). An 8-bit charge-redistribution SAR converts every 16 cycles of a 32 MHz clock, so it
samples at 2 MS/s. Its residue is integrated twice by capacitor stacking with dynamic buffering, after
"A 250kHz-BW 93dB-SNDR 4th-Order Noise-Shaping SAR Using Capacitor Stacking and Dynamic Buffering"
(ISSCC, paper 27.1), in the section on the first-order principle and the buffer circuit. Each
integrator holds its state on one capacitor of a ping-pong pair. That capacitor is stacked in series
with the DAC during the conversion, and a pair of PMOS flipped voltage followers copies the stacked sum
onto the other capacitor. With buffer gains a1 and a2, stacking loss included, the output is

.. code-block:: text

   D = X - (1 - a1 z^-1)(1 - a2 z^-1) Q

Performance
-----------

The table holds every row of the specification at the three locked corners, as the last clean-clone
CI run (``bash .ci/run``) measured it, with the worst value at each corner. A row judged at fewer
corners leaves the others empty. In ``signoff/nssar.toml`` every BF row, the whole-circuit benches
and the model's block runs simulate both drawn cores from their extracted layouts beside the
schematics of the DAC, the comparator, the bias tree and the phases ("extracted cores"). The
stability rows break the loop in the schematic halves, and the drawn cores' own configurations
simulate each core alone from its layout ("extracted layout"). Model rows come from the numpy model
with its parameters from block runs at the same corner, and the logic rows from the RTL and the
OpenROAD flow. ``tools/performance.py`` writes the table from signoff's ``values.csv`` files, headed
by the commit and the end time of the run. The power row's figure holds the analog pins and the
controller (see Power). At
ss_1p08V_m40C the dc bench converts 16 words at +0.5 and -0.5 of full scale, and dc_gain there is the
worst of their nine 8-word windows. At typ and ff CI judges the first 8 words after reset, and
``make dc-windows`` judges every window at all three corners (see DC gain over 16 words).

.. begin performance

From the run of commit ``b66b0ee`` that ended 2026-12-22 22:13 UTC.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - typ_1p20V_27C
     - ss_1p08V_m40C
     - ff_1p32V_85C
     - Source
     - Status
   * - bf1_gain
     - at least 0.9 V/V
     - 0.9788
     - 0.9809
     - 0.9658
     - extracted cores and extracted layout
     - met
   * - bf1_gain_matching
     - at most 0.00667
     - 0.0003157
     - 
     - 
     - extracted cores
     - met
   * - bf1_supply_step
     - at most 0.3 %
     - 0.01441
     - 0.07302
     - 0.05716
     - extracted cores
     - met
   * - bf1_settling
     - at most 60 ns
     - 
     - 48.76
     - 
     - extracted cores
     - met
   * - bf1_stability
     - at least 45 deg
     - 66.14
     - 70.85
     - 63.21
     - schematic
     - met
   * - bf2_stability
     - at least 45 deg
     - 56.51
     - 58.01
     - 49.67
     - extracted layout and schematic
     - met
   * - bias_startup
     - at most 2 us
     - 0.9165
     - 1.5
     - 1.423
     - schematic
     - met
   * - dc_gain
     - at most 0.5 %
     - 0.0391
     - 0.1211
     - 0.0312
     - extracted cores
     - met
   * - dc_codes
     - at most 3 LSB
     - 0.25
     - 0.3843
     - 0.1402
     - extracted cores
     - met
   * - sine_typical
     - at most 3 LSB
     - 1.736
     - 
     - 
     - extracted cores
     - met
   * - power
     - at most 150 uW
     - 173.4
     - 
     - 
     - extracted cores
     - missed (pending)
   * - model_gain_agreement
     - at most 0.3 %
     - 0.0055
     - 0.014
     - 0.0047
     - model (block runs on the extracted cores)
     - met
   * - calibrated_weights
     - at most 0.1 LSB
     - 0.02435
     - 
     - 
     - model (block runs on the extracted cores)
     - met
   * - sndr
     - at least 72 dB
     - 76.13
     - 77.22
     - 75.32
     - model (block runs on the extracted cores)
     - met
   * - sndr_stretch
     - at least 78 dB
     - 76.13
     - 77.22
     - 75.32
     - model (block runs on the extracted cores)
     - missed (stretch)
   * - logic_bench
     - at most 0
     - 0
     - 
     - 
     - RTL and flow
     - met
   * - logic_reset
     - at most 0
     - 0
     - 
     - 
     - RTL and flow
     - met
   * - flow_routing
     - at most 0
     - 0
     - 
     - 
     - RTL and flow
     - met
   * - flow_setup
     - at least 0 ns
     - 3.036
     - 
     - 
     - RTL and flow
     - met
   * - flow_hold
     - at least 0 ns
     - 0.1214
     - 
     - 
     - RTL and flow
     - met

.. end performance

The noise-shaped SNDR is a model figure, because the 4096-point records that it needs are too long
for transistor-level simulation. ``make sndr128`` records 128 words of the whole circuit on
transistors instead (see below). The curves below come from ``make pictures``: the model's spectrum
at -1 dBFS and its SNDR against input amplitude at typ_1p20V_27C and 1.2 V, and BF1's settling
after a 100 mV step at ss_1p08V_m40C on the extracted cores. The settling curve was drawn again for
the write in cycles 13 and 14 (its part of ``make pictures`` alone, on the working tree after
commit ``7fb43dc``), and the model's curves come from an earlier run of the target.

.. image:: model_spectrum.png
   :width: 400

.. image:: model_sndr.png
   :width: 400

.. image:: bf1_settling.png
   :width: 400

Using the macro
---------------

You hold ``rst_n`` low while the supply and ``iref`` come up and until the bias tree has settled,
1.5 us after the supply starts to rise at worst (bias_startup in the table). In reset the controller
holds ``sample`` high, so both DAC top plates load VCM through their reset switches, and the bias
bench settles with that load. Apply the input, at about avdd/2, while the supply and iref come up.
With the input held at 0 V the bias tree takes longer than the bias_startup row's 2 us to settle.
After the release the controller starts its first frame on the third clock edge. With ``cal_skip`` low it then measures weights 5, 6 and 7
for 252 frames (126 us) and raises ``ready``; the words before ``ready`` carry partial codes and must
be ignored. With ``cal_skip`` high it keeps the nominal weights and raises ``ready`` at once. Each
frame then gives one word on ``dout``, valid while ``dvalid`` is high, 2 MS/s at a 32 MHz clock. You
take the 125 kHz band from the words with your own decimation filter, because the quantization
noise rises steeply above it (see the spectrum).

The input must stay within 0.5 V peak per side about avdd/2 and be driven from 200 ohm or less, and
the clock must run continuously, because the integrators hold their state on capacitors for only
about one frame.

Power
-----

The analog blocks draw their supply charge from separate pins in the whole-circuit benches, so the
sine bench splits the power row by block. The analog figures below are averages over the counted
frames of its four segments at typ_1p20V_27C (both BF cores extracted, -1 dBFS at 62.5 kHz), from the
clean-clone CI run of commit ``b66b0ee``. The followers run in cycles 12 to 14, and BF1 draws 103 uA from its pin while ``bf_en`` is
high: two followers of 40 uA and their share of the plates' and switches' charge.

The power row holds the whole macro, and the sine bench adds the controller to the analog pins
(``power_uw``, with the shares ``power_analog_uw`` and ``power_controller_uw``). For the controller's
share the bench runs the stock flow on the controller beside its simulations, as the flow bench does,
and replays each segment's words through the routed netlist in Icarus
(``flow/nssar_ctrl_words_tb.sv``): the deck runs with ``cal_skip`` high, so each word gives its eight
decisions exactly, and the replay releases reset at the deck's time, gives each decision in the
middle of the cycle that takes it, and fails unless the netlist converts the segment's words again.
OpenSTA then reports the power at the kit's typical cell library (1.2 V, 25 C) from the routed
netlist with its extraction and the activity of the same window as the analog pins, and the bench
averages the segments by their windows. The share leaves out the comparator input's moves between
decisions (the replay holds the last decision), the clock's wire from the pin and the glitches that a
zero-delay simulation does not make. A failed flow or replay leaves the row without a figure.

.. list-table::
   :header-rows: 1

   * - Block
     - Power (uW)
     - Plan budget (uW)
   * - DAC switching, both sides
     - 8.4
     - 12
   * - comparator and latch
     - 3.9
     - 6
   * - BF1
     - 21.9
     - 25
   * - BF2
     - 12.3
     - 14
   * - bias tree, VCM replica and hold follower
     - 25.4
     - 15
   * - clock receiver, phases and switch drivers
     - 3.9
     - 15
   * - supply decoupling, gate leakage
     - 2.3
     -
   * - reference current (10 uA at the iref pin)
     - 4.0
     -
   * - analog pins
     - 82.1
     - 87
   * - controller at 32 MHz with the words of the same run (89.0 to 92.8 uW in the four segments)
     - 91.3
     - 50
   * - whole macro, the power row (limit 150)
     - 173.4
     - 137

The controller draws less with the sine run's words than with the flow bench's 64 frames (93.9 uW),
whose pseudo-random comparator input moves in every cycle. In the CI run of commit ``8308a86``, before
the fourth attempt of the design failures (Controller power over its budget), the controller's share
was 93.4 uW and the row 175.5 uW.

The bias tree is over its budget by the hold follower (10 uA, 12 uW), which R22 added.

Supply
------

The DAC references avdd, so the macro carries its own decoupling: four 3000/2 um PMOS gate capacitors
from avdd to avss, 290 to 298 pF from ss to ff, about 0.03 mm^2 with their source and drain strips.
The whole-circuit benches feed avdd and avss each through 0.5 ohm and 1 nH, a package and bond model.
With it the reference moves by at most 0.058, 0.061 and 0.063 LSB at any decision edge at ss, typ and
ff (``forced_frame``, schematic). Those runs were made while the buffer tails turned on at cycle 11,
where they added about 0.01 LSB at the bit-0 decision. They now turn on at cycle 12, after the last
decision, and the forced frame has not been run again. Without the decoupling the same frame moved it by about 1 LSB at every decision. The
dc and sine benches set ``package = 0`` and feed the die straight from the board, because one sine
segment at typical on the final extracted cores stopped with the package at the benches' tolerances
(``package_whole_circuit`` in ``signoff/pending``).

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - avdd, avss
     - supply
     - 1.08 to 1.32 V, analog supply and DAC reference
   * - dvdd, dvss
     - supply
     - controller, same range
   * - vinp, vinn
     - input
     - 0.5 V peak a side about avdd/2, from a 200 ohm source
   * - iref
     - input
     - 10 uA sunk into the macro
   * - clk
     - input
     - 32 MHz
   * - rst_n
     - input
     - asynchronous assert, synchronous release, clears the integrators
   * - cal_skip
     - input
     - keeps the preset weights and raises ready at once
   * - dout[13:0]
     - output
     - two's complement word, 1 LSB is 1/64 of the 8-bit LSB
   * - dvalid
     - output
     - high for one clock a word
   * - ready
     - output
     - weights valid

Full scale (0 dBFS) is 1.0 V peak differential. The DAC references avdd, so the 8-bit LSB is
2 avdd/256. The word is the sum of (2 b_i - 1) W_i / 2 over the eight bits, rounded once (half up) to
1/64 LSB and clipped to 14 bits. With the preset weights W_i = 2^i it is 64 code - 8160.

Frame
-----

.. list-table::
   :header-rows: 1

   * - Cycles
     - Phase
     - Action
   * - 15, 0 to 3
     - sample
     - bottom plates track the input, top plates at VCM, the capacitor written last is stacked
   * - 4 to 11
     - convert
     - one bit a cycle from the MSB, the comparator decides in the second half-cycle
   * - 12
     - integrate, start
     - the tail bias lines and the followers turn on (``bias_en``), their gates parked at VCM, while
       the DAC settles the last bit
   * - 13
     - integrate, fast
     - the follower gates join the nodes that they read and the write switches close, the rppd
       resistor of BF1 bypassed
   * - 14
     - integrate, slow
     - the rppd resistor in series with BF1 limits its noise bandwidth
   * - 15
     - swap
     - buffers off, ping-pong and flip toggle, bottom plates back to the input; in a window of about
       6 ns every stack switch opens, the comparator nodes are tied to their top plates (held at VCM),
       each new capacitor joins its comparator node, the tie opens, and the DAC plates are stacked

The bit drivers keep the frame's code through cycle 15 and take the next pattern at the start of
cycle 0. Until their write switches have opened, the written capacitors take up part of any move of
the top plates, which the followers read, and a new code at the start of cycle 15 would move the top
plates by an amount that follows the input. The top-plate reset opens about 1 ns before the input
gates, and ``pp`` and ``chop`` change about 1.5 ns after the buffers turn off. ``dout`` is updated at
the start of cycle 13, when ``dvalid`` is high.

Calibration
-----------

After reset the controller measures weights 5, 6 and 7 of the DAC itself, unless ``cal_skip`` is
high. Each weight k is measured from two complementary windows of 41 frames, and each window follows
a clear frame. The whole calibration takes 252 frames (126 us at 2 MS/s), and ``ready`` rises in
frame 253. Frames are counted from the first clock edge after the synchronised release of
``rst_n``.

.. list-table::
   :header-rows: 1

   * - Frames
     - Content
   * - 0, 1 to 41
     - clear frame, then window A of weight 5
   * - 42, 43 to 83
     - clear frame, then window B of weight 5
   * - 84 to 167
     - weight 6 in the same order, W_5 written at the end of cycle 4 of frame 85
   * - 168 to 251
     - weight 7 in the same order, W_6 written at the end of cycle 4 of frame 169
   * - 252
     - first conversion of the input, its word still with the preset W_7
   * - 253
     - ``ready`` asserted at the clock edge that ends cycle 0, W_7 written at the edge that ends cycle 4

``cal`` is high from cycle 0 of frame 0 to cycle 14 of frame 251, and like ``pp`` it changes at the
start of cycle 15, when the next frame's sampling begins. While it is high the phases hold the input
gates open-circuit (the track line is the NOR of the delayed sampling pulse and ``cal``), so the bit
drivers alone set the sampled charge, from the start of cycle 0, when they take the window's pattern.
In a calibration frame ``sample`` falls one cycle early, at the
end of cycle 2, so the top plates are open for a whole cycle before the bit drivers move from the
window's pattern to the trial at the start of cycle 4. In window A the P-side bit k is
high during sampling and every other P bit and the P terminating unit (``tp``) are low. In window B
the P bits below k and ``tp`` are high and the rest low. The N side samples the complement.
The conversion resolves bits k to 0 with noise shaping on, while the bits above k stay low on the P
side and ``tp`` and ``tn`` are low. Bit k is decided in the cycle in which a normal frame decides it,
so the frame timing is unchanged. Every window starts on an odd frame, so all six start in the same
flip state. A clear frame samples and converts like the window that follows it, and it keeps
``clr`` asserted from its cycle 12 to cycle 12 of the next frame, as after reset, so both integrators
start that frame cleared. The buffers stay off in a clear frame (``bias_en``, ``bf_en`` and ``fast``
low), so they never drive into the shorted capacitors. Its code is not used.

In each window, with b_k(n) the decided bit k of frame n = 0 to 40 and L(n) the sum of the weights
of the lower bits that are set, the frames are averaged with the triangle (sinc^2) weights
w(n) = min(n + 1, 41 - n), which add up to 441:

.. code-block:: text

   N = sum w(n) L(n)        P = sum w(n) b_k(n)
   W_k = round((441 S + N_A - N_B) / (441 - P_A + P_B))

S is the sum of the weights below k, the measured W_5 and W_6 included, plus the terminating unit.
The converter's offset cancels between the two windows. The controller accumulates the numerator
and denominator directly: window A adds w(n) L(n) and counts w(n) for every frame with bit k clear,
and window B adds w(n) (S - L(n)) and counts w(n) for every frame with bit k set. A restoring divider
then forms the quotient, rounded half up, in 19 cycles. The weight is written at the edge that ends
cycle 4 of the second frame after the last window frame, before the word of that frame first reads
it. The controller reference applies the weight from that frame on, which gives the same words.

Every weight is an unsigned 18-bit integer with 10 fraction bits below the 8-bit LSB, so the preset
W_i is 2^i x 1024 and the terminating unit weighs 1024. A measured weight saturates at 2^18 - 1 when
the quotient does not fit or the denominator is zero.

``dvalid`` pulses once a frame during the calibration too, and ``dout`` then carries the partial
code of the frame with the weights held at that moment. You should ignore the words until ``ready``
is high. Every word delivered while ``ready`` is high uses all three measured weights.

``cal_skip`` is read at the first clock edge after the synchronised release. When it is high, the
calibration is skipped, the preset weights are kept, ``cal`` stays low and ``ready`` follows
``cal_skip`` at every clock edge, so every output is the same, cycle for cycle, as in the controller
before the calibration was added, except the buffer controls, which now start a cycle later
(``make rtl-baseline`` compares them with the earlier ones started the same way). You should hold
``cal_skip`` steady while ``rst_n`` is high, because raising it during the calibration raises
``ready`` at once with the weights measured so far.

Controller ports
~~~~~~~~~~~~~~~~

Every output is registered on the rising edge of ``clk``, except ``dn``, which is the inverse of
``dp``.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - clk
     - input
     - 32 MHz clock
   * - rst_n
     - input
     - asynchronous assert, released through two flip-flops
   * - cal_skip
     - input
     - skips the calibration, keeps the preset weights and raises ``ready``
   * - cmp
     - input
     - comparator decision, taken at the rising edge that ends each conversion cycle
   * - sample, conv
     - output
     - sampling (cycles 15 and 0 to 3) and conversion (cycles 4 to 11) phases
   * - bias_en, bf_en, fast
     - output
     - tail bias lines and followers (cycles 12 to 14), buffer write (13 and 14), rppd bypass (13)
   * - pp, chop
     - output
     - flip state and chopper, toggled at the start of cycle 15
   * - clr
     - output
     - integrator clear, asserted in reset and in clear frames
   * - cal
     - output
     - high in every calibration frame, input gates open-circuit
   * - dp[7:0], dn[7:0]
     - output
     - P-side and N-side bit drivers, which keep the frame's code through cycle 15 and take the next
       pattern at the start of cycle 0
   * - tp, tn
     - output
     - P-side and N-side terminating units, high only in the sampling phase of a calibration frame
   * - dout[13:0]
     - output
     - word, updated at the start of cycle 13
   * - dvalid
     - output
     - high in cycle 13
   * - ready
     - output
     - weights valid

Verification of the logic
~~~~~~~~~~~~~~~~~~~~~~~~~

``nssar/controller.py`` is the bit-true reference of the word, the schedule and the weight
estimator. ``tools/logic_vectors.py`` writes the logic bench's vectors from it
(``tests/cases/logic_vectors.txt``). Their comparator decisions come from a behavioural converter
inside the script (0.5% unit mismatch with seed 20, a 2.7 LSB comparator offset and a1 = a2 = 0.9),
which stands in for the project's numpy model until that model replaces it. The logic bench drives
the RTL in Icarus with a reset, a full calibration and 48 conversions, then a reset with
``cal_skip`` high and 48 conversions, and compares every output in every cycle and the weight
registers at the end. The reset test starts two controllers, one with each ``cal_skip``, with every
register unknown and counts the output bits that are X or Z from the assertion of reset through six
frames after its release. You can run both with ``make logic``, and the rows logic_bench and
logic_reset read their figures from the ``logic`` bench of ``signoff/nssar.toml``.

.. list-table::
   :header-rows: 1

   * - Run
     - Result
   * - ``signoff sim signoff/nssar.toml logic --corner typ_1p20V_27C`` (RTL in Icarus, 85674 checks over
       348 frames)
     - failures 0, reset_unknowns 0
   * - ``make rtl-baseline``: ``cal_skip`` high, 56 frames of pseudo-random decisions and a reset in
       cycle 7, against the controller before the calibration (RTL in Icarus)
     - 0 mismatches in 1815 samples
   * - the logic bench with the planted fault ``tests/faults/flip_stuck.patch`` (``pp`` and ``chop``
       held)
     - 5568 failures
   * - ``make rtl-synth`` (yosys, generic gates, the kit's clock gates as black boxes)
     - 1339 cells
   * - weights of the vectors against the stand-in converter's capacitor ratios (behavioural model,
       not the project's numpy model)
     - W_5 -0.0007, W_6 +0.0006, W_7 +0.0006 LSB

Blocks
------

.. list-table::
   :header-rows: 1

   * - Leaf
     - Contents
   * - dac
     - one side: 255 distinct 2 x 2 um cap_cmim units in a binary tree and a terminating unit (1.62 pF),
       0.3 um long input transmission gates, bit drivers on avdd, a ``term`` drive for the terminating
       unit, a minimum-length top-plate reset
   * - comparator
     - PMOS-input StrongARM with a clock gate and an SR latch
   * - bf1
     - two PMOS flipped voltage followers (40 uA each, bulk tied to source, input 24/0.5 um at
       1.7 uA/um, feedback 2/0.13 um at 20 uA/um), switched 5 kohm rppd series resistors, C_o1 and C_e1
       (1 pF), write, stack, chopper, reset and clear switches, half-size release dummies on every
       plate, hold switches that keep a disabled follower at vhold, and park switches that hold the
       follower gates at VCM until the write; the followers start one cycle ahead of the write, on
       ``bias_en``; drawn (see below)
   * - bf2
     - the same without the resistors, 20 uA each at the same current densities, C_o2 and C_e2 (1 pF,
       equal to C1), 3/0.13 um write switches whose resistance keeps the loop's phase margin, with the
       same release dummies, parked gates and early start; drawn (see below)
   * - bias
     - cascoded reference and mirrors from iref, gated tail bias lines, and a replica follower half at
       1/8 of BF1 in a loop that sets VCM so that the replica's feedback device keeps its VDSsat plus
       about 50 mV; a second follower half at 10 uA, outside the loop, sets the hold level vhold and
       sinks the leak of the four held halves
   * - phases
     - clock receiver, break-before-make delays, the swap window (``stk``, ``stkn``, ``cres``) and
       switch drivers

Drawn cores
-----------

BF1 and BF2, each with its two integration capacitors, are drawn by ``layout/buffer.py``, a short
gdstk script that reads the device sizes from the cell's schematic and places every device by the
core's table of rows (``python3 layout/buffer.py bf2``). ``make layout`` writes
``build/gds/bf1.gds`` and ``build/gds/bf2.gds``. The rest of this section describes BF1, and BF2
follows at its end. The follower input devices are split into single fingers placed A B B A in
common centroid, each group in its own n-well tied to its source. C_o1 and C_e1 (25.8 x 25.8 um) sit
side by side in the lower row of a 2 x 2 array, with two dummy capacitors whose plates are tied to
avss above them. Each device group has its own guard ring, and every port is labelled on Metal3 in
the top cell.

The core is drawn as a mirror image about its centre line, so that the two flip states see the same
parasitics. Each net that the flip exchanges has a twin on the other side of that line:

.. list-table::
   :header-rows: 1

   * - P side and C_o1 (left)
     - N side and C_e1 (right)
   * - p_top
     - n_top
   * - p_cmp
     - n_cmp
   * - o_a (DAC plate)
     - e_b (DAC plate)
   * - o_b (comparator plate)
     - e_a (comparator plate)

The stack, reset, chopper and clear switches and the write switches are placed in rows 2 and 3
opposite their twins, with source and drain swapped where the mirror needs it. A pair of twins shares
one routing row in each channel, the P net left of the centre line and the N net right of it, and a
row tied to avss lies between every two such rows. The twins' spines stand beside the rows that they
pass, with a grounded column between every two. The follower gates ga and gb, which the flip leaves
in place, span the centre line symmetrically and cross the write-switch row there. The other nets keep
the channel router, and xa, xb, ibias and vhold keep a track and a spine column of their own with a
free one beside it, because charge coupled into them at the enable or at the end of the fast phase
must settle again through the rppd. The core measures 103.8 x 150.6 um, about three times the area
that the plan allows, because the routing channels take about 100 tracks, 25 of them the twins' rows
and the grounded and covering rows between them.

The DAC plates o_a and e_b are the MIM top plates and join the stack last. When a plate joins, it
falls by about 0.6 V, and every fF that it faces at a fixed potential leaves about 0.6 fC on its
capacitor. Their rows therefore lie between two rows of the comparator plate of the same capacitor
(o_b on the left, e_a on the right) instead of grounded rows, and the two columns beside their spines
are tied to those plates too. Their wiring capacitance then lies mostly across their own capacitors,
which only adds to the capacitor's value. Each twin's row is drawn as the mirror image of its twin's,
because the well of a PMOS row puts its devices 0.15 um off the centre line.

``make couplings`` extracts the core (``signoff extract``) and lists the wiring capacitance between
every two of these nets, ga and gb included, beside the same pair after the flip. On this drawing every pair
equals its image to within 0.005 fF. It also lists each plate's wiring capacitance to the nets that
the stack leaves fixed, among them the supplies, the switch gates, the follower outputs held at vhold
and the follower gates parked at VCM. Only the comparator and top-plate nodes and the four plates
count as moving.

.. list-table::
   :header-rows: 1

   * - Plate that joins last
     - To fixed nets
     - To the supplies
     - In all
   * - BF1 o_a, e_b
     - 12.6 fF
     - 7.3 fF
     - 55.7 fF
   * - BF2 o_b, e_a
     - 13.7 fF
     - 7.1 fF
     - 51.2 fF

With grounded rows and columns beside them, the same plates had 49.7 fF (BF1) and 47.9 fF (BF2) to
fixed nets, 44.4 and 40.4 fF of it to the supplies. Of BF1's 12.6 fF, 3.7 fF is the top plate's own
area, which Magic gives to the substrate although the MIM's bottom plate lies beneath it. About
5 fF lies beside the write switches, between their drain and source strips (oa, ob) and on the PMOS
row's n-well ring, and 0.8 fF faces the dummy MIM above the capacitor. The devices on each plate add
18 to 21 fF that no wiring can shield.

The flip bench was run at typical with both cores extracted (``signoff sim`` with bf1 and bf2 given
their layouts in ``[[cell]]`` entries), before and after the covers:

.. list-table::
   :header-rows: 1

   * - Figure
     - Goal
     - Grounded rows
     - Covered plates
     - Schematics
   * - ``flip.a1``
     -
     - 0.829
     - 0.841
     - 0.891
   * - ``flip.a2``
     -
     - 0.838
     - 0.846
     - 0.896
   * - ``flip.threshold_diff_lsb``
     - 0.2 LSB
     - 0.121 LSB
     - 0.143 LSB
     - 0.12 LSB
   * - ``flip.int1_error_diff_lsb``
     - 0.3 LSB
     - 1.452 LSB
     - 0.484 LSB
     - 2.11 LSB
   * - ``flip.int2_error_diff_lsb``
     - 0.4 LSB
     - 0.324 LSB
     - 0.049 LSB
     - 2.20 LSB

``signoff/nssar_bf1.toml`` checks DRC and LVS of the drawn core and holds ``bf1_gain`` on its
extracted netlist (capacitance only) at the three corners with ``benches/bf1_drawn.sp``, which
places the core alone and takes VCM, the hold level and the tail bias from the bias tree's
schematic. The bias tree is not drawn, so the deck includes ``cells/bias.spice`` itself. Listed in
the configuration's ``[library] cells`` with no layout, it would make signoff hold the row to the
schematic and fail it ("bias has no layout yet"). ``signoff/nssar.toml`` gives bf1 and bf2 their
layouts in ``[[cell]]`` entries, so every BF row, the whole-circuit benches and the model's block
runs simulate both extracted cores, with ``bf1_half`` and ``bf2_half`` taken from the schematics
for the loop-break halves of the bf1 and bf2 benches. ``make pictures`` renders the picture below
with the kit's layer colours.

.. image:: bf1_layout.png
   :width: 240

BF1 on its extracted core and on its schematic (``signoff sim`` with BF1 given its layout, and the
clean-clone CI run for the schematic column). Both columns were made before the write release
dummies. The extracted column was made on the previous routing of the core, before the mirror, and
has not been run again on the mirrored one. The gain of the core alone comes from
``signoff run signoff/nssar_bf1.toml`` on the mirrored core.

.. list-table::
   :header-rows: 1

   * - Figure
     - Corner
     - Extracted
     - Schematic
   * - bf1_settle, 0.05% of a 100 mV step (row at ss, 60 ns)
     - ss_1p08V_m40C
     - 51.9 ns
     - 32.4 ns
   * - bf1 gain (row 0.90)
     - ff_1p32V_85C
     - 0.972
     - 0.959
   * - bf1 gain shift for a 10% supply step (row 0.3%)
     - ff_1p32V_85C
     - 0.0065%
     - 0.466%
   * - bf1 loop phase margin (row 45 deg)
     - ff_1p32V_85C
     - 63.2 deg
     - 63.2 deg
   * - bf1_drawn gain, core alone (``signoff/nssar_bf1.toml``)
     - typ, ss, ff
     - 0.979, 0.981, 0.966
     -

The phase margin comes from the bench's loop-break halves, which are schematic in both columns. The
schematic's supply step at ff was the write switches' release charge (see the failure notes), and
the half-size dummies brought it to 0.0066% (bf1 bench, schematic, ``signoff sim`` on commit
``e8f76bc``). The extracted figure of 0.0065% comes from a routing that no longer exists and says
nothing about the headroom. The flip bench on the extracted core is described in the failure notes.

BF2 drawn core
~~~~~~~~~~~~~~

BF2 is drawn as BF1's twin: the same capacitor array with its dummies, the same switch rows, guard
rings and mirrored routing, without BF1's rppd row, its comparator-node reset (XR1, XR2, XD5, XD6) and
the inverters that only BF1 has. Its stack switches put C_o on the N side, so n_top and n_cmp are the
left twins beside C_o, and each capacitor keeps its top plate on the net that the schematic gives it
(o_b for C_o2, e_a for C_e2). These top plates are covered by o_a and e_b as BF1's are by o_b and
e_a. The input devices' n-wells are tied to the follower outputs, as the schematic's bulk connection
asks. The core measures 98.9 x 143.8 um, and every coupling between its flip nets equals its flip
image to within 0.005 fF.

.. image:: bf2_layout.png
   :width: 240

``signoff/nssar_bf2.toml`` checks DRC and LVS and holds ``bf2_stability`` on the extracted core at
the three corners. A loop break cannot be placed in an extracted netlist, so ``benches/bf2_drawn.sp``
takes the phase margin from the closed loop. With the followers on and writing, it steps the read
nodes by 10 mV, differentially and in common mode, in both write states, and reads the first
overshoot of the written plates. The damping ratio of a two-pole loop with that overshoot gives the
phase margin, and the least of the four steps is the figure. A step without overshoot counts as
critically damped (76.3 deg). The deck runs unchanged on the schematic (``signoff sim
signoff/nssar_bf2.toml bf2 --schematic``), which checks the method against the loop break of
``benches/bf2.sp`` (``signoff sim signoff/nssar.toml bf2 --schematic``). The extracted column comes
from ``signoff run signoff/nssar_bf2.toml``. Differential and common-mode figures are given as
DM / CM.

.. list-table::
   :header-rows: 1

   * - Corner
     - Loop break, schematic (bf2)
     - Closed-loop step, schematic
     - Closed-loop step, extracted core
   * - typ_1p20V_27C
     - 70.9 / 76.8 deg
     - 61.8 / 69.6 deg
     - 59.7 / 54.1 deg
   * - ss_1p08V_m40C
     - 88.3 / 80.2 deg
     - 76.3 / 70.5 deg
     - 76.3 / 56.3 deg
   * - ff_1p32V_85C
     - 59.6 / 74.5 deg
     - 51.1 / 68.0 deg
     - 49.4 / 52.9 deg

On the schematic the closed-loop figure lies 8.5 to 12 deg below the loop break. The two benches
do not hold the same loop: the loop break drives the follower gate from an ideal source and loads
the output with one write switch and 2 pF, while the closed-loop bench runs the whole cell, with the
gate fed through its chopper switch and the output loaded by every switch on it. A loop broken
inside a copy of the cell agreed with the closed-loop step to within 1 to 4 deg, so the closed-loop
figure is the one to trust, and the drawn core's row holds it. The extracted core loses another 0 to
2 deg differentially and 14 to 16 deg in common mode, where the plates' and outputs' wiring is the
follower's only load. The first drawn core, with 6/0.13 write switches, gave 39.0 deg at ff (see the
design failures). Every figure above comes from the cells with 3/0.13 write switches: the loop break
from ``signoff sim`` of the bf2 bench in ``signoff/nssar.toml``, the closed-loop step from
``signoff sim signoff/nssar_bf2.toml bf2 --schematic`` and, extracted, from ``signoff run
signoff/nssar_bf2.toml``.

Controller implementation
-------------------------

The controller adds the measured bits one a cycle. A decided bit is added one cycle after its
decision, so cycles 5 and 6 add (2 b_i - 1) W_i for bits 7 and 6 into a 25-bit accumulator through
one adder. Bit 5's term stands at the adder from cycle 7 to 11, and the accumulator takes it at the
end of cycle 11, so the adder moves once between cycle 7 and cycle 12. Weights 0 to 4 are the constants 2^i, so bits 4 to 0 add (2 b - 31) 2^10 with b their 5-bit
value, whose two's complement is the wired pattern {~b_4, b_3..b_0, 1} extended by its sign; cycle 12
adds it, and ``dout`` takes the rounded and clipped adder output at the end of that cycle. The
accumulator starts from the rounding half (16), so rounding needs no adder of its own, and the weight
multiplexer chooses only among W_5, W_6 and W_7. The adder's terms enter only in the cycles where the
accumulator or ``dout`` takes its output, so it stays still in the rest of a normal frame. In a
calibration frame the bits above k are low on the P side, so they enter the word as -W_i, as the
reference has it.

The calibration reuses the same adder. In a window frame the bits above k and bit k carry known
preset weights, so the word less these terms is the signed sum of the lower bits. In cycles 13 to 15
the accumulator turns the word into twice the frame's level (2 L in window A, 2 (S - L) in window B):
cycle 13 adds a constant chosen by k, b_k and the window, negating the word in window B, and
cycles 14 and 15 add W_5 and W_6 where they lie below k. The level is even, so bit 0 then carries
the match of bit k (clear in window A, set in window B). Over cycles 0 to 4 of the next frame the
accumulator shifts left once a cycle and a 30-bit dividend register adds it whenever the
corresponding bit of the triangle weight w(n) is set. The dividend register thus collects 2 N + D
with N the numerator of the estimate, and a 10-bit register collects the denominator D, so their
quotient is the weight rounded half up.

The last frame of window B has w = 1, so its product is in at cycle 0 of the next frame. A restoring
divider then runs 19 steps on the dividend register itself, from cycle 1 of that frame to cycle 3 of
the frame after. Each step compares the register with 2 D placed at bit 18, subtracts when it fits
and shifts the quotient bit in at the bottom. A quotient of 2^18 or more leaves its first bit at
bit 18, which saturates the weight. The weight is written at the end of cycle 4, and both registers
are cleared for the next weight.

Every register group has a clock gate whose enable is the group's update condition, so that only
the trial drivers ``tp`` and ``tn``, whose gate passes the bit drivers' edges while they may move,
need a hold multiplexer. The cycle count alone runs on every edge, held in Gray code so that one of
its registers toggles a cycle. The gates are instances of the kit's latch clock gate
``sg13g2_lgcp_1``, whose Liberty view the flow takes. Icarus takes ``rtl/sg13g2_lgcp_1.sv`` instead,
a latch that is open while the clock is low and an AND gate, and every compile of the controller
lists it. The calibration gates sit behind the calibration gate, so after ``ready`` their clock
stops as well and nothing in the calibration datapath toggles.

.. list-table::
   :header-rows: 1

   * - Gate
     - Registers
     - Clock edges passed (end of cycle)
   * - none
     - cycle count (4)
     - every edge
   * - phase
     - ``sample``, ``conv``, ``bias_en``, ``bf_en``, ``fast``, ``pp``, ``chop``, ``clr``, ``dvalid`` (9)
     - 2, 3 and 11 to 14
   * - word (behind phase)
     - ``dout`` (14)
     - 12
   * - bits
     - ``dp`` (8)
     - 4 to 11 while a bit is resolved, 15, and 3 in a calibration frame
   * - trial (behind bits)
     - ``tp``, ``tn`` (2)
     - the bit drivers' edges while ``cal``, ``tp`` or ``tn`` is high, and before the first frame
   * - accumulator
     - accumulator (25)
     - 5, 6 and 11, and 12 to 4 around a window frame
   * - calibration
     - triangle weight, k, divider phase, calibrated flag (11), and the clocks of the gates below
     - from the first edge until the last weight is written, and where the sync gate passes
   * - sync (behind calibration)
     - reset synchroniser, ``ready`` (3)
     - until the release has passed both stages, and where ``ready`` changes
   * - step (behind calibration)
     - frame position, window, ``cal``, started flag (11)
     - first edge, then 14 in calibration frames
   * - remainder (behind calibration)
     - dividend (30)
     - additions and division steps
   * - denominator (behind calibration)
     - denominator (10)
     - 13 in window frames, and the weight write
   * - weight 5, 6, 7 (behind calibration)
     - W_5, W_6, W_7 (18 each)
     - the write of that weight

The controller is placed and routed by the kit's stock OpenROAD flow for ihp-sg13g2. ``make flow``
runs ``tools/flow.py``, which takes ``rtl/nssar_ctrl.sv`` as it stands through every stage of the
flow with ``flow/config.mk`` and ``flow/nssar_ctrl.sdc`` in ``build/flow``, on 2 cores. Synthesis
maps with the area script and ripple-carry adders (``flow/lcu_ripple.v``), because the clock leaves
ample slack. The clock tree takes only 2x buffers and no insertion delay, so the gated
registers see the clock later than the ungated ones and the hold repair covers the paths between
them. The flow repairs timing at the slow and fast cell libraries together (1.08 V and 125 C,
1.32 V and -40 C, the kit's standard-cell corners) with a hold margin of 0.1 ns. After routing, the
script opens the routed design once for each library, with only that library loaded, reads the
committed constraints again with the clock propagated and the flow's own extraction
(``6_final.spef``, nominal RC), and reports the worst setup and hold slacks. Every cell and net delay
is derated by 5% (0.95 early, 1.05 late) at both corners. The ``flow`` bench of
``signoff/nssar.toml`` runs the same script and prints the router's remaining violations, the worse
slack of the two corners for setup and for hold, and the controller's power.

The clock is 32 MHz (31.25 ns) on ``clk``. The other ports are constrained as follows:

.. list-table::
   :header-rows: 1

   * - Ports
     - Max delay
     - Min delay
     - Reason
   * - ``cmp``
     - 26.0 ns
     - 15.6 ns
     - the comparator evaluates from mid-cycle and resolves 1 mV within 10 ns, and its SR latch
       holds the last decision until then
   * - ``cal_skip`` and any other input
     - 15.6 ns
     - 0 ns
     - driven by a register of the chip's logic on ``clk``, with half a period for the route
   * - ``rst_n``
     - 5 ns bound
     - none
     - clears only the two synchroniser stages, whose release is resynchronised
   * - ``dout``, ``dvalid``, ``ready``
     - 15.6 ns
     - 0 ns
     - taken by a register of the chip's logic on ``clk``
   * - every other output
     - 26.25 ns
     - 0 ns
     - switch drivers and DAC bits settle within 5 ns of the edge, so the DAC has settled before the
       comparator evaluates

Routed controller (the ``flow`` bench of the clean-clone CI run of commit ``b66b0ee``, routed layout
with the flow's extraction):

.. list-table::
   :header-rows: 1

   * - Figure
     - Slow library
     - Fast library
     - Typical library
   * - worst setup slack (row at least 0)
     - 3.036 ns
     - 4.181 ns
     - 3.756 ns
   * - worst hold slack (row at least 0)
     - 0.288 ns
     - 0.121 ns
     - 0.176 ns
   * - slew, capacitance and fanout violations
     - 0
     - 0
     -
   * - router violations after routing (row 0)
     - 0
     -
     -
   * - power at 32 MHz in normal operation, simulated activity (budget 50 uW)
     -
     -
     - 93.9 uW
   * - power at 32 MHz in calibration, simulated activity
     -
     -
     - 198.4 uW
   * - power at 32 MHz, default toggle rates
     -
     -
     - 491.8 uW

The design has 1529 cells with 181 registers, 13 clock gates, 43 clock buffers, 19 clock load cells,
the port and repair buffers and the logic. They take 21101 um^2 at 38% core utilization after routing (the floorplan is set for 35% before the repair buffers), against
about 15000 um^2 planned, in a die of 273.3 x 273.3 um that includes the flow's 17.5 um margin for
the supply rings. The registers alone take 8867 um^2, because the kit has no flip-flop smaller than
``sg13g2_dfrbpq_1`` (49 um^2). The flow took 272 s of wall time and 337 s of CPU in that CI run, on
the machine that the other benches shared.

The power comes from OpenROAD's ``report_power`` at the typical library (1.2 V, 25 C) on the routed
design with its extraction. For the two simulated figures, ``tools/flow.py`` simulates the routed
netlist (``6_final.v``) in Icarus with the flow's cell models, whose specify blocks it removes
because Icarus cannot build their delayed signals, and ``flow/nssar_ctrl_activity_tb.sv`` drives it
from reset with ``cal_skip`` low and a pseudo-random comparator. The VCD of the 252 calibration frames
and the VCD of 64 frames after ``ready`` each give every pin its activity, so a gated clock runs only
in its enabled cycles. The default figure gives every net 0.1 toggles a cycle,
the static inputs none and ``cmp`` 0.25, and OpenSTA then clocks every gated register on every edge,
so it bounds the power from above.

The table below splits the normal-operation power by group: OpenSTA's report by instance with the
normal-operation activity, each logic cell counted with the registers that it feeds
(``tools/flow.py`` on the source of commit ``b66b0ee``, run before that commit, 93.9 uW in all, the
figure that the CI run's flow bench gave as well).

.. list-table::
   :header-rows: 1

   * - Group
     - Registers (uW)
     - Logic before them (uW)
     - Clock tree and gates (uW)
   * - accumulator: 25 registers in cycles 5, 6 and 11
     - 11.9
     - 18.1 (adder, weight multiplexer, rounding)
     - 2.3
   * - bit drivers ``dp``: 8 registers in cycles 15 and 4 to 11
     - 9.6
     - 4.0
     - 2.9
   * - cycle count: 4 registers in every cycle, Gray code
     - 7.3
     - 6.3 (decoding shared by every group)
     -
   * - phases: 9 registers at the edges ending cycles 2, 3 and 11 to 14
     - 7.2
     -
     - 2.3
   * - word ``dout``: 14 registers in cycle 12
     - 2.6
     -
     - 0.3
   * - calibration, synchroniser, ``ready``, trial drivers
     - 0.2
     - 0.9
     -
   * - output ports (``dp``, ``dn``, ``dout`` and the phases into 30 and 50 fF)
     -
     - 3.4
     -
   * - root clock tree and the clock gates
     -
     -
     - 10.3
   * - clock loads, and cells that this split does not place in a group
     -
     - 3.3
     - 0.5

A register of the kit's smallest flip-flop costs about 1 uW at 32 MHz for its clock pin alone, and
the four registers of the cycle count also drive the decoding of every group. The controller is
therefore almost twice its budget of 50 uW in normal operation, and the power row, which holds the
whole macro, is missed (``controller_power`` and the power row in ``signoff/pending``; attempts in
the design failures).

Design benches
--------------

These benches gate no locked row. The flip, bf1_hold and cal_window benches hold the configuration's
own goals, and so does the whole-circuit dc bench with ``buffer_idle`` (described after the table). Each of their figures has a stretch row in ``signoff/nssar.toml`` (``flip_threshold``,
``flip_integrator1`` and ``flip_integrator2`` at ff_1p32V_85C, ``c1_droop`` at the three corners,
``cal_window`` at typical), so ``signoff run`` runs these benches, and each goal bounds its row's figure as
``spec.ROW``. A goal that is not met stands in ``signoff/pending``. The comparator, dac_track and
stack_step benches gate nothing. ``make design-benches`` runs all six at the three corners with
``signoff sim`` and stops at the first bench that fails. The flip and bf1_hold figures below come from
``signoff sim`` of the schematic on commit ``e8f76bc``, with the write release dummies, and the others
from the runs that each row names.

With both cores extracted, the plates that join the stack last covered, BF2's comparator-side
plates balanced and the buffers writing in cycles 13 and 14, the flip bench gives a threshold
difference of 0.104 LSB, integrator differences of 0.513 and 0.304 LSB and a1, a2 of 0.807 and
0.810 at ff_1p32V_85C (clean-clone CI run of commit ``eea9d74``), 0.131, 0.492 and 0.276 LSB at
typ_1p20V_27C and 0.089, 1.023 and 0.681 LSB at ss_1p08V_m40C (``signoff sim``). While the
followers started in cycle 11 the same runs gave 0.104, 0.516 and 0.315 LSB at ff, 0.131, 0.495 and
0.285 LSB at typ and 0.089, 1.049 and 0.710 LSB at ss, and at typical before the balance 0.143,
0.484 and 0.049 LSB. The threshold difference is within its 0.2 LSB at the three corners.

.. list-table::
   :header-rows: 1

   * - Bench
     - What it shows
     - typ_1p20V_27C
     - ss_1p08V_m40C
     - ff_1p32V_85C
   * - flip
     - difference between the flip states of the comparator threshold (goal 0.2 LSB)
     - 0.087 LSB
     - 0.032 LSB
     - 0.054 LSB
   * - flip
     - the same of integrator 1's error (goal 0.3 LSB)
     - 1.84 LSB
     - 2.20 LSB
     - 1.29 LSB
   * - flip
     - the same of integrator 2's error (goal 0.4 LSB)
     - 1.95 LSB
     - 2.34 LSB
     - 1.40 LSB
   * - flip
     - gain of each integrator to the comparator (buffer gain times stacking loss), a1 and a2
     - 0.89, 0.89
     - 0.90, 0.90
     - 0.87, 0.87
   * - bf1_hold
     - droop of a held C1 in 0.5 us, stacked on the N side (goal 0.01 LSB)
     - 0.0051 LSB
     - 0.00095 LSB
     - 0.023 LSB
   * - cal_window
     - worst difference between the comparator input at a calibration window's first trial and the
       model's sampled charge (goal 0.1 LSB), typical only
     - 0.054 LSB
     -
     -
   * - stack_step
     - error at the comparator node 15.6 ns after an MSB step through C_o1, and its settling to 0.1 LSB,
       ``make design-benches`` before the write release dummies
     - 0.0007 LSB, 4.8 ns
     - 0.0006 LSB, 7.6 ns
     - 0.011 LSB, 8.9 ns
   * - bf1
     - VSD - VDSsat of the feedback device, of the input device, and the tail's margin over 50 mV (CI run)
     - 0.022, 0.258, 0.172 V
     - 0.015, 0.425, -0.012 V
     - -0.017, 0.137, 0.356 V
   * - dac_track
     - worst on-resistance of the input gates over the input range (limit 2 kohm at ss), first-cut run
     - 303 ohm
     - 905 ohm
     - 201 ohm
   * - comparator
     - time to resolve 1 mV, first-cut run (the cell has not changed)
     - 0.78 ns
     - 1.57 ns
     - 0.50 ns

The dac_track and comparator figures come from runs of the first cut, before the bias tree changed
VCM, and were not repeated. The integrator differences of the flip bench come from the common-mode
step at stacking: each stacked capacitor keeps an error of about 1 LSB in its own orientation, which
cancels at the comparator, where the two capacitors sit on opposite sides, but which the bench counts
for each integrator on its own. Opposite stack orders on the two sides met every goal of the bench
(0.15, 0.20 and 0.20 LSB at typical) but doubled the worst sine word error, so the words, not the
bench, decided the design (see the failure notes). Before the write release dummies the same bench
gave threshold differences of 0.12, 0.09 and 0.17 LSB and integrator 1 differences of 2.11, 2.30 and
1.79 LSB at typ, ss and ff (``make design-benches``).

The buffers draw current only in the integration phase, cycles 12 to 14. The dc bench holds this at
the three corners. For every frame of its three points it takes the mean current of the BF1, BF2 and
bias pins in each conversion cycle, less the same pin's mean over sampling cycles 0 and 1 of that
frame, and ``buffer_idle`` is the largest magnitude of the three pins' sum in any conversion cycle
(goal 4 uA, a tenth of one follower half's tail). The tails and followers draw from the BF pins. The
gated tail lines take their charge from the reference diode, which starves the bias tree's mirrors
while they charge, so they show on the bias pin. The pins add with their signs, because at ff, 85 C
the held halves' leak into vhold, which the hold follower sinks from the bias pin, is about 1.2 uA
higher in conversion than in sampling, so up to 0.8 uA more flows in BF1's pin and 1.2 uA less in
the bias pin. With both cores extracted (``signoff sim``) the figure is 0.11 uA at typ_1p20V_27C,
0.11 uA at ss_1p08V_m40C and 0.20 uA at ff_1p32V_85C. While the followers started in cycle 11, the
same bench gave 77.1 uA at typical, with mean excesses of 53.3 uA on BF1, 28.8 uA on BF2 and
-10.8 uA on the bias pin in that cycle.

Model
-----

The numpy model (``nssar/model.py``) converts frame by frame with the parameters that the model
bench measures on the blocks at the same corner and seed. It holds each DAC side's eight bit
capacitors, terminating unit and top-plate total, the kT/C of top-plate sampling, both integrators
as buffer gain and offset, stacking gain and offset and droop, each taken separately in the two flip
states so that the flip differences and a crossed chopper appear as they do on transistors, the
buffers' written noise (BF1 unshaped, BF2 first-order shaped by the loop), and the comparator's
threshold and noise. It forms the 14-bit word and runs the start-up calibration through the
controller's own reference, ``nssar.controller``. Every random draw comes from a numpy generator
seeded with the run's mismatch seed, so a run repeats exactly.

The bench (``benches/model.py``) runs four short decks, two at a time: the two DAC sides with one
element stepped at a time, BF1, BF2 and the bias tree writing and stacking +3 and -3 LSB in each flip
state with the comparator as load, the comparator on a 40-cycle ramp (1.5 mV steps), and ``.noise``
of the buffers and the comparator. The parameters go to ``model_parameters.json`` in the run folder,
which the model reads back. The noise figures are estimates, because ngspice has no periodic noise
analysis: the buffer noise is integrated across the written capacitor with the follower on, and the
comparator's thermal input density in its integration phase is taken over a bandwidth of 1/(2 T),
T being the phase's length in the ramp run. The threshold difference between the flip states is not
measured by this bench (the flip bench holds it), so the model uses one threshold in both states.

You run it with ``signoff sim signoff/nssar.toml model --corner typ_1p20V_27C``. One invocation takes
about 50 s of wall time and 80 s of CPU on a shared machine, most of it in the integrator deck.

Block-run parameters at the nominal seed (schematic, model bench on this commit; errors in LSB at
the run's supply, noise in mV rms):

.. list-table::
   :header-rows: 1

   * - Corner and supply
     - a1 (A, B)
     - a2 (A, B)
     - Integrator 1 error (A, B)
     - Integrator 2 error (A, B)
     - BF1, BF2 noise
     - Comparator noise
   * - typ_1p20V_27C, 1.08 V
     - 0.928, 0.927
     - 0.923, 0.924
     - +1.23, -1.23
     - -1.29, +1.29
     - 0.093, 0.194
     - 0.266
   * - typ_1p20V_27C, 1.32 V
     - 0.928, 0.927
     - 0.923, 0.924
     - +1.06, -1.06
     - -1.09, +1.08
     - 0.093, 0.223
     - 0.287
   * - ss_1p08V_m40C, 1.08 V
     - 0.934, 0.933
     - 0.929, 0.931
     - +1.22, -1.22
     - -1.28, +1.28
     - 0.075, 0.153
     - 0.215
   * - ss_1p08V_m40C, 1.32 V
     - 0.936, 0.934
     - 0.931, 0.933
     - +1.06, -1.06
     - -1.08, +1.08
     - 0.076, 0.184
     - 0.236
   * - ff_1p32V_85C, 1.08 V
     - 0.916, 0.916
     - 0.913, 0.913
     - +1.22, -1.23
     - -1.29, +1.29
     - 0.111, 0.233
     - 0.311
   * - ff_1p32V_85C, 1.32 V
     - 0.910, 0.910
     - 0.914, 0.914
     - +0.99, -0.99
     - -1.03, +1.03
     - 0.111, 0.258
     - 0.327

Each integrator loses about 2% in its buffer and 5 to 6% when its capacitor is stacked, so the NTF
zeros sit near 0.91 to 0.93. The errors of the two states differ by 2 to 2.6 LSB, which is the
stacking error that the flip bench reports against its goals.

SNDR at -1 dBFS after calibration (model, nominal seed, model bench on this commit) and the in-band
noise at 23 kHz by source, in dBFS:

.. list-table::
   :header-rows: 1

   * - Corner and supply
     - 23 kHz
     - 61 kHz
     - Quantization
     - DAC
     - Sampling
     - BF1
     - BF2
     - Comparator
   * - typ_1p20V_27C, 1.08 V
     - 77.35 dB
     - 77.80 dB
     - -81.6
     - -87.7
     - -88.8
     - -86.4
     - -92.8
     - -100.6
   * - typ_1p20V_27C, 1.32 V
     - 76.59 dB
     - 77.86 dB
     - -79.9
     - -87.4
     - -88.8
     - -86.3
     - -91.6
     - -100.0
   * - ss_1p08V_m40C, 1.08 V
     - 78.31 dB
     - 78.70 dB
     - -78.5
     - below quantization
     - -90.2
     - -88.2
     - -94.9
     - -102.6
   * - ss_1p08V_m40C, 1.32 V
     - 75.76 dB
     - 77.28 dB
     - -80.8
     - -85.1
     - -90.3
     - -88.2
     - -93.3
     - -101.7
   * - ff_1p32V_85C, 1.08 V
     - 77.92 dB
     - 77.04 dB
     - -80.6
     - -89.8
     - -87.6
     - -84.8
     - -91.0
     - -99.2
   * - ff_1p32V_85C, 1.32 V
     - 73.91 dB
     - 77.39 dB
     - -79.7
     - -86.6
     - -87.6
     - -84.8
     - -90.1
     - -98.7

Quantization is taken from a noise-free run on exact capacitors, and the DAC term is what the
measured capacitors add to it after calibration, so the two can trade places from one run to the
next. The random terms are computed from their variances through their transfers and referred to
the input. The 23 kHz tone is the worse one wherever its harmonics grow, most at ff and 1.32 V,
where the sum of the noise terms alone would allow about 76 dB.

The calibrated weights lie within 0.003 to 0.008 LSB of the capacitor ratios at the nominal seed
(``model.cal_error_lsb``), and within 0.0056 to 0.0095 LSB in three mismatch samples at typical
(``signoff sim`` with ``--samples 3``, seeds 1 to 3). The row's 30 samples (seeds 1 to 30) ran in the
clean-clone CI run of the performance table and gave at most 0.026 LSB. The ratio is taken on the mean
of both DAC sides, because the calibration windows weigh each bit by the sum of its P and N
capacitors.

The model also serves the dc bench. ``model.dc_run`` returns the words and end residues of the dc
stimulus, and ``model.dc_gain`` forms the gain from the +0.5 and -0.5 points corrected by those
residues.

Crossed corners
---------------

Beyond the three corners of ``signoff/nssar.toml``, each block's shortest bench is run once at the
crossings that the specification's ranges allow. These runs gate no row and are not part of CI.
``make crossings`` runs them, keeps every deck, log and ``results.json`` under ``build/crossings``,
and rewrites the table below. It fails when a run fails (an ngspice error, or a figure that a bench
did not print), but not when a figure misses its limit, because such a case is a result.

.. list-table::
   :header-rows: 1

   * - Case
     - Devices
     - Supply
     - Temperature
     - Resistors and capacitors
     - Run with
   * - the locked slow corner, for reference
     - ss
     - 1.08 V
     - -40 C
     - wcs
     - ``signoff sim --corner ss_1p08V_m40C``
   * - fast devices at the low supply
     - ff
     - 1.08 V
     - 85 C
     - bcs
     - ``signoff sim --corner ff_1p32V_85C --at vdd=1.08``
   * - slow devices at the high supply
     - ss
     - 1.32 V
     - -40 C
     - wcs
     - ``signoff sim --corner ss_1p08V_m40C --at vdd=1.32``
   * - slow passives with fast devices
     - ff
     - 1.32 V
     - 85 C
     - wcs
     - ngspice, header of ``tools/crossings.py``
   * - fast passives with slow devices
     - ss
     - 1.08 V
     - -40 C
     - bcs
     - ngspice, header of ``tools/crossings.py``

signoff builds each run's header from the corner. It loads the sections ``mos_ss``, ``mos_tt`` or
``mos_ff`` of the kit's ``cornerMOSlv.lib`` and ``cornerMOShv.lib``, ``res_wcs``, ``res_typ`` or
``res_bcs`` of ``cornerRES.lib``, the sections of the same name in ``cornerCAP.lib`` and
``cornerHBT.lib``, and ``dio_ss``, ``dio_tt`` or ``dio_ff`` of ``cornerDIO.lib``, then sets
``.option seed``, the options of ``[spice]``, ``.temp`` and the parameters. ``--at`` can set the
supply and the temperature (signoff refuses ``dvdd``, which no block deck uses), but the passive
sections follow the corner, and the locked corners tie wcs to ss and bcs to ff. For the last two
cases ``tools/crossings.py`` therefore writes a header of the same form with the resistor and
capacitor sections swapped (the bipolar section follows them, and the design has no bipolar device),
includes the cell netlists that signoff wrote for the reference case, and runs the unchanged bench
decks with ngspice. The script also runs this direct path at the reference case, where it must give
signoff's figures to 1 ppm, or the target fails. The direct path takes the bench decks as signoff
wrote them for the reference case, because signoff renames the probes of an extracted cell
(``xdut.xha.raw`` becomes ``xdut.xha_raw``), and in the run below every figure of the seven benches
came out identical.

A figure is judged against the row of ``signoff/nssar.limits.toml`` that holds it. ``bf1_settling``
holds at ss alone in the specification, and it is applied at every crossing here. Where no row
exists, the design's own figures stand in: the headroom margins of the bf1 bench (at least 0), a
1 mV input resolved within 10 ns of the 15.6 ns half-cycle, no wrong decision and no failed measure
in the comparator bench, input gates under 2 kohm, and an MSB step settled to 0.1 LSB within 5 ns at
the top plate (dac_track) and at the comparator node (stack_step). Figures without a limit are
reported beside them.

.. begin crossings

.. list-table::
   :header-rows: 1

   * - Figure (bench)
     - Limit
     - ss, 1.08 V, -40 C, res and cap wcs
     - ff, 1.08 V, 85 C, res and cap bcs
     - ss, 1.32 V, -40 C, res and cap wcs
     - ff, 1.32 V, 85 C, res and cap wcs
     - ss, 1.08 V, -40 C, res and cap bcs
   * - ``gain`` (bf1), row bf1_gain
     - at least 0.9 V/V
     - 0.9809
     - 0.9671
     - 0.982
     - 0.9674
     - 0.9808
   * - ``supply_shift_pct`` (bf1), row bf1_supply_step
     - at most 0.3 %
     - 0.07302
     - 0.05383
     - 0.03966
     - 0.05385
     - 0.05445
   * - ``settle_ns`` (bf1_settle), row bf1_settling
     - at most 60 ns
     - 48.76
     - 35.86
     - 34.58
     - 35.92
     - 37.12
   * - ``phase_margin_deg`` (bf1), row bf1_stability
     - at least 45 deg
     - 70.85
     - 64.3
     - 68.4
     - 64.28
     - 70.87
   * - ``phase_margin_deg`` (bf2), row bf2_stability
     - at least 45 deg
     - 80.14
     - 71.1
     - 71.51
     - 70.94
     - 80.21
   * - ``startup_us`` (bias), row bias_startup
     - at most 2 us
     - 1.5
     - 0.7365
     - 1.073
     - 0.8295
     - 1.284
   * - ``feedback_margin_v`` (bf1), feedback device VSD over VDSsat
     - at least 0 V
     - 0.01357
     - 0.02288
     - 0.02039
     - 0.02288
     - 0.01357
   * - ``input_margin_v`` (bf1), input device VSD over VDSsat
     - at least 0 V
     - 0.4265
     - 0.09324
     - 0.4189
     - 0.09324
     - 0.4265
   * - ``tail_margin_v`` (bf1), tail VDS over VDSsat and 50 mV
     - at least 0 V
     - 0.01105
     - 0.1742
     - 0.2397
     - 0.1742
     - 0.01105
   * - ``resolve_ns`` (comparator), 1 mV resolved within the half-cycle budget
     - at most 10 ns
     - 1.391
     - 0.7019
     - 0.8195
     - 0.7262
     - 1.357
   * - ``wrong_decisions`` (comparator), decisions at 1 mV
     - at most 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - ``failed_measures`` (comparator), measures of the comparator bench
     - at most 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - ``ron_max_ohm`` (dac_track), input gates over the input range
     - at most 2000 ohm
     - 905.4
     - 290.5
     - 320.1
     - 296.1
     - 889.2
   * - ``msb_settle_ns`` (dac_track), MSB step at the top plate to 0.1 LSB
     - at most 5 ns
     - 1.632
     - 1.003
     - 1.165
     - 1.133
     - 1.446
   * - ``settle_ns`` (stack_step), MSB step at the comparator node to 0.1 LSB
     - at most 5 ns
     - 9.917 (missed)
     - 7.131 (missed)
     - 9.532 (missed)
     - 8.001 (missed)
     - 8.247 (missed)
   * - ``vcm_v`` (bf1)
     - reported, V
     - 0.2352
     - 0.3261
     - 0.456
     - 0.3282
     - 0.2337
   * - ``offset_mv`` (comparator)
     - reported, mV
     - 0.009292
     - -0.009297
     - -0.00931
     - -0.009298
     - 0.009291
   * - ``sample_error_lsb`` (dac_track)
     - reported, LSB
     - 0.0008423
     - 0.001416
     - 0.0003302
     - 0.001518
     - 0.001
   * - ``error_at_half_cycle_lsb`` (stack_step)
     - reported, LSB
     - 0.005725
     - 0.003787
     - 0.005347
     - 0.001721
     - 0.001699
   * - Case
     - 
     - missed ``stack_step.settle_ns``
     - missed ``stack_step.settle_ns``
     - missed ``stack_step.settle_ns``
     - missed ``stack_step.settle_ns``
     - missed ``stack_step.settle_ns``

.. end crossings

The table comes from ``make crossings`` on the working tree after commit 7fb43dc, with both BF cores
extracted as ``signoff/nssar.toml`` simulates them, the buffers writing in cycles 13 and 14 and the
bias bench loading VCM with both DAC top plates. It took 21.7 minutes of wall time while other
simulations shared the machine. ``make crossings`` on the working tree after commit ``8308a86``, with
the same cells and block benches, wrote the same table again (14.3 minutes; a CI run started beside it in
its last minutes). Every row of the specification held at every crossing. BF1's supply
step stays within 0.040% to 0.073%, where the design before the write release dummies gave 0.40%
with fast devices at 1.32 V and worst-case passives. BF1 settles in 34.6 to 48.8 ns, slowest at the
locked slow corner, and the bias tree in 0.74 to 1.50 us. BF1's feedback, input and tail margins are
positive at every case, the least being the tail's 11 mV with slow devices at 1.08 V. The earlier
run missed the feedback margin by 17 to 18 mV with fast devices and the tail margin by 12 mV.

Among the design's own figures, only the stack path misses. It settles to 0.1 LSB in 7.1 to 9.9 ns
against the 5 ns of the plan at every case, and is within 0.006 LSB half a cycle after the MSB step
everywhere. That figure stands in ``signoff/pending`` (``crossings_stack_step``).

Mismatch
--------

The comparator's offset and the three flip differences vary from one die to the next, and the model
takes their spread from 30 mismatch samples at typ_1p20V_27C. signoff draws mismatch from the kit's
``_mismatch`` sections (``mos_tt_mismatch``, ``res_typ_mismatch`` and ``cap_typ_mismatch``) with
``.option seed=N`` for sample N, so the samples are the fixed seeds 1 to 30, and ``--seed S`` on
``signoff sim`` draws seeds 10000 S + N instead. A deck gets this header directly, and a command bench
includes it through ``$SIGNOFF_HEADER`` and sees the seed in ``SIGNOFF_SEED``. ``make mismatch`` runs
``signoff sim signoff/nssar.toml comparator --samples 30`` and the same for flip, keeps the runs and
``results.json`` under ``build/mismatch``, and rewrites the table below. It fails when a sample
prints no figure.

The comparator bench searches its offset after its other figures, by a bisection of 12 steps over
about +/-40 mV of differential input. Each step is a fresh run of two clock cycles at a dc input, and
the second decision is read. The inputs float as in the macro: each sits behind a 1 pF stacked
capacitor and a 1.62 pF DAC top plate, both are tied to VCM from the bias tree's schematic until the
run starts, and the input steps in through the bottom plates. ``offset_mv`` is the differential input
(inp - inn), read at the comparator just before the deciding edge, at which the decision changes, to
within 10 uV. Under mismatch an offset above
1 mV decides the bench's 1 mV pattern one way, so such a sample prints wrong decisions and no
resolution time, and the bench lists those measures in ``may_fail``.

A flip sample runs its four simulations side by side (``FLIP_WORKERS=4``), and signoff runs two
samples at a time, so the sweep fills 8 cores: the 30 comparator samples took 1.8 minutes of wall
time and a flip sample about 3 minutes. The flip figures are magnitudes, so their mean is above zero
even where the difference itself averages out.

.. begin mismatch

.. list-table::
   :header-rows: 1

   * - Figure
     - Seeds
     - Mean
     - Standard deviation
     - Worst
   * - ``comparator.offset_mv``
     - 30
     - -1.941 mV
     - 6.554 mV
     - 14.678 mV
   * - ``flip.threshold_diff_lsb``
     - 16
     - 0.140 LSB
     - 0.046 LSB
     - 0.239 LSB
   * - ``flip.int1_error_diff_lsb``
     - 16
     - 2.006 LSB
     - 0.489 LSB
     - 2.436 LSB
   * - ``flip.int2_error_diff_lsb``
     - 16
     - 2.236 LSB
     - 0.368 LSB
     - 2.801 LSB

.. end mismatch

The table comes from ``make mismatch`` on the schematic of this design, stopped after the first 16
flip samples (seeds 1 to 16) for want of time and read back with ``tools/mismatch.py --collect``; the
comparator row holds all 30 seeds. The offset's standard deviation of 6.55 mV is 0.70 LSB at 1.2 V,
and the worst sample reached 14.7 mV, the same figures as the sweep on the earlier cells (the
comparator has not changed). In that sweep the four samples with an offset under 1 mV decided the
1 mV pattern right, and every other sample decided 3 or 4 of its 7 decisions wrong. Without mismatch the search gives +/-0.01 mV at every crossing, which is its
resolution.

Against the goals of 0.2, 0.3 and 0.4 LSB, the threshold difference reached 0.24 LSB in the worst of
the 16 flip samples (0.12 LSB without mismatch), and the integrator differences stayed near their
values without mismatch (2.11 and 2.20 LSB), which the common-mode error of the stacking sets (see
the failure notes). The model measures its own integrator differences at each seed in its block
runs, and takes one comparator threshold for both states.

DC gain over 16 words
---------------------

The mean of 8 words depends on where the record starts, because one word of 1 LSB in either mean moves
the gain error by about 0.1%. ``make dc-windows`` therefore runs the dc bench with 16 words at +0.5
and -0.5 of full scale at the three corners side by side (``--at words=16``, both cores extracted,
about 28 minutes of wall time on 8 cores) and gives the gain error of each of the nine 8-word windows,
counted from the first word after reset. dc_gain is the worst window, and CI judges these windows at
ss_1p08V_m40C only. The record below comes from ``make dc-windows`` on the working tree after commit
``e24c9a6``, with the circuit and controller of this datasheet.

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain error of each window, %
     - Worst, %
     - Model agreement, %
   * - typ_1p20V_27C
     - 0.039 0.195 0.156 0.039 0.039 0.039 0.039 0.078 0.039
     - 0.195
     - 0.0055
   * - ss_1p08V_m40C
     - 0.016 0.016 0.016 0.121 0.016 0.016 0.016 0.016 0.016
     - 0.121
     - 0.014
   * - ff_1p32V_85C
     - 0.031 0.098 0.031 0.098 0.031 0.031 0.098 0.031 0.031
     - 0.098
     - 0.0047

Whole-circuit SNDR over 128 words
---------------------------------

``make sndr128`` simulates the whole circuit at typ_1p20V_27C on transistors (schematic) for two
settling words and 128 counted words of a -1 dBFS tone in bin 3 (46.875 kHz), in one continuous run,
and computes the SNDR of the counted words over the 8 bins of the 125 kHz band with a rectangular
window. The record is too long for CI. The table below is written by that target, failure included.

.. begin sndr128

No record has been made yet. ``make sndr128`` was started twice on this design, each time beside a
clean-clone CI run and other simulations, and both runs were stopped before the end: the first
reached 3.7 us of its 66 us in 75 minutes, because the whole circuit took three to four minutes of
wall time a frame on the shared machine. Alone it needs about 130 frames of 50 s, nearly two hours of
one core.

.. end sndr128

Simulation cost
---------------

The sine and dc benches share one testbench include, ``benches/nssar_tb.inc``, which holds the whole
wiring around the macro core: the supply ramped from zero, a 0 V ammeter on each block's supply pin
and on ``iref``, the 32 MHz clock with 100 ps edges through 100 ohm, the reset released at
``release_time`` (0.984 us), the input through 200 ohm a side (a sine or a dc level, set by
parameters), and the controller in d_cosim behind bridges with 10 ps and 100 ps edges. The release
comes earlier than the hold time that Using the macro asks for. In the bias bench with the reset load
(``signoff sim``, schematic), VCM at 0.984 us still lies 11 mV above its final value at
ss_1p08V_m40C and 21 mV below it at ff_1p32V_85C, and it settles within the first frame. The benches
have not been run with a later release. Both decks report their progress every two frames with ngspice's timepoint and
iteration counts, so the cost of one frame is read from a single run, away from the reset, and does
not depend on how busy the machine is. The analysis seconds do: one Newton iteration of the 550 PSP
transistors costs 4.7 ms on a quiet machine and 5 to 6.5 ms while a few other simulations run, and
up to twice that on a loaded machine (see the end of this section).

Cost of one frame at typical (schematic, -1 dBFS sine or dc input, frames after the second):

.. list-table::
   :header-rows: 1

   * - Simulator settings
     - Accepted
     - Rejected
     - Iterations
     - Analysis time
   * - reltol 1e-4, trtol 1, 1 ns step cap (the reference), dc bench
     - 5056
     - 1864
     - 22940
     - 121 to 125 s
   * - reltol 5e-4, trtol cut to 1 by the XSPICE devices, 1 ns step cap (the first cut)
     - 3155
     - 1062
     - 14700
     - 99 s
   * - the same with ``xtrtol=7``
     - 1757
     - 389
     - 8080
     - 66 s
   * - the same with a 5 ns step cap
     - 1485
     - 400
     - 7450
     - 33 to 48 s
   * - the same with reltol 1e-3, dc bench
     - 1200
     - 268
     - 6170
     - 31 to 38 s
   * - the same, sine bench
     - 1209
     - 269
     - 6127
     - 29.7 to 31.9 s

The second and third rows are differences between runs of 2.5 us and 3.5 us, the others come from
the progress marks. The load average of the machine was 5 to 7 during the second to fourth rows and
2.5 to 5 during the others, so a frame alone costs about 6130 iterations at 4.7 ms, or 29 s, against
the 30 s allowed.

Rejected timepoints were traced to their edges by stopping a run at 11 points in every cycle of one
frame and reading the counts. Of about 400 a frame, 176 fall on the clock edges themselves (5 at
every rising and 6 at every falling edge, in idle cycles too), 40 more on the rising edges of the
conversion cycles, 93 between 0.5 and 5 ns after a rising edge where the controller's outputs switch
the DAC and the phases, 74 during the comparator's regeneration after a falling edge, and 14 in the
swap window. The four clock receiver inverters, simulated by themselves, reject 17 timepoints a
cycle, and 50 ps or 200 ps clock edges changed that by less than 10%. A clock without breakpoints (a
tanh of a sine) halved the accepted points at the edges but raised the rejections and saved only 11%
of the iterations, so the bench keeps its pulse source.

Each relaxed setting was held against a reference run at the project's reltol 1e-4, trtol 1 and a
1 ns step cap. On a frame with forced decisions (``benches/forced_frame.sp``, the controller reads a
fixed pattern in place of the comparator, dc input 0, three frames, 90560 iterations at the
reference settings), the comparator input before each of the 49 clock edges moved from the reference
by at most:

.. list-table::
   :header-rows: 1

   * - Settings against the reference
     - Largest difference
     - Iterations of the run
   * - xtrtol 7, reltol 5e-4
     - 0.022 LSB
     - 33530
   * - and a 5 ns step cap
     - 0.034 LSB
     - 30447
   * - and reltol 1e-3
     - 0.047 LSB
     - 24571

A frame with forced decisions cannot show whether the comparator decides right, and it did not at
reltol 5e-4 with trtol 7: a free-running five-word sine segment at typical (schematic, the
comparator's inner nodes saved) decided 8 of 40 bits against the sign of its input, on inputs of up
to 0.66 LSB, and its words moved by up to 4 LSB from the reference run. Held against the reference
settings on the same segment:

.. list-table::
   :header-rows: 1

   * - Settings against the reference
     - Words that differ
     - Largest comparator difference before a decision
     - Run time
   * - xtrtol 7, reltol 5e-4
     - 4 of 5
     - 5.0 LSB
     - 254 s
   * - xtrtol 3, reltol 5e-4
     - 0 of 5
     - 0.053 LSB
     - 330 s
   * - xtrtol 7, reltol 2e-4 (the benches now)
     - 0 of 5
     - 0.056 LSB
     - 354 s
   * - the reference (reltol 1e-4, trtol 1, 1 ns step cap)
     -
     -
     - 664 s

The runs shared the machine with other simulations, so the run times compare only roughly.
``make tolerance-check`` repeats both comparisons and fails above 0.1 LSB or on any differing word. The sine and dc benches
take the reference settings with ``--at strict=1``. The dc bench at typical was run both ways side by
side. Single words differed where a decision flipped, but every 8-word mean was the same to the word
LSB (+53.750, -53.000 and +0.375 LSB), so dc_gain and dc_codes do not move. The input is read at the
source, ahead of the 200 ohm resistors, because at the macro pins it carries a kick at the sampling
edge that the relaxed run resolved 0.06 LSB differently. The sine bench was not run at the reference
settings, which would take about an hour.

Run times at typical (``signoff sim``, schematic, reltol 1e-3, on the cells before the flip was made
symmetric):

.. list-table::
   :header-rows: 1

   * - Run
     - Simulated time
     - Wall time
     - CPU time
   * - sine, reset and 32 words
     - 17.05 us
     - 16.7 to 17.7 min
     - 16.5 to 17.5 min
   * - sine, reset and 16 words (``make typical``)
     - 9.05 us
     - 8.0 min
     - 7.9 min
   * - dc, three points side by side
     - 5.05 us each
     - 4.8 to 5.5 min
     - 13.7 to 15.8 min
   * - dc at the reference settings, three points side by side
     - 5.05 us each
     - 17.9 min
     - 52.8 min

On the symmetric cells one sine run in four and none of nine dc runs stopped at reltol 1e-3 with a
time step too small, in comparator regeneration, so the benches moved to reltol 5e-4 (about 20% more
iterations), and then to 2e-4 for right decisions (see the tolerance table above). The benches take
reltol 2e-4 with ``xtrtol=7`` and a 5 ns step cap (``benches/nssar_tb.inc``), and a run that stops
anyway is repeated once at reltol 1e-4. Under the load of a whole
``signoff run`` on 8 cores a continuous 32-word sine run reached only 9 us of its 17 us in
15 minutes, so the sine bench now runs four segments side by side, each a reset, two settling words
and eight counted words, with the input a quarter period later in each. The loop fit takes every
segment from its cleared state, and the power is averaged over the counted frames of all four.
``make typical`` runs one continuous segment of 16 words.

At reltol 5e-4 a frame of the cells before the follower gates were parked cost about 7,950 Newton
iterations. The benches then took reltol 2e-4 for right decisions, and the followers ran for four
cycles a frame instead of three, so a frame cost about 10,600 iterations (the sine segments and dc
points of the CI run below: 2,070 to 2,100 accepted and 660 to 685 rejected timepoints a frame, 97
to 106 s of analysis with eight to twelve simulations sharing the machine). That is about 50 s of one
core at 4.7 ms an iteration, against the 30 s allowed, and stands in ``signoff/pending``. With both
cores extracted and the followers on for three cycles a frame again (cycles 12 to 14), a frame at
typ_1p20V_27C costs 10,670 to 11,110 iterations in the dc points and 10,810 to 10,900 in the sine
segments (``signoff sim``), where the dc points of the design that started them in cycle 11 cost
10,600 to 10,970 (``signoff sim`` of the same bench).

A clean-clone ``bash .ci/run`` of this design on the 8-core machine took 32.0 minutes of wall time
and 237 minutes of CPU in all (``/usr/bin/time``), with every step of the test command: unit tests,
controller testbenches, logic bench, smoke run, the drawn core's configuration, and every bench of
``signoff/nssar.toml`` including the 36 model runs (30 mismatch seeds and three corners at two
supplies), the flow and the three faults. In the clean-clone run before it (37.1 minutes, 246
CPU-minutes, the same figures) the whole circuit ran at 150 to 178 s of analysis a frame (10,400 to
11,500 iterations), three times its cost alone, because up to 20 simulations shared the 8 cores. An
earlier run with 30 minutes for the dc bench failed when its ss point ran out of time (38.0 minutes
of wall time, 251 minutes of CPU), so the benches now allow 75 minutes a bench and 70 minutes a
simulation. No sine segment and no dc point needed its second try. ``bash .ci/run`` now prints its
own wall time and the CPU time of everything that it waited for at its end.

The whole-circuit benches were not timed apart in that run. They simulate 13 resets and about 112
frames: nine dc points of 5.05 us and four sine segments of 6.05 us, each with a reset of 1.06 us.
A reset costs about 10,450 Newton iterations (a two-word sine run at typ_1p20V_27C, ``signoff sim``
on commit ``e8f76bc``, schematic) and a frame about 10,600, so the whole-circuit simulations of the
dc and sine benches take about 1.32 million iterations, an estimated 105 CPU-minutes at 4.7 ms an
iteration. The runs for this note shared the machine with other simulations (load average 5 to 8.5)
and cost 9.2 to 9.6 ms an iteration, so the same work can take twice that CPU time on a loaded
machine.

The configuration's own goals add the flip, bf1_hold and cal_window benches to ``signoff run`` (see
Design benches). Each was run once for its cost with ``signoff sim`` of the schematic on commit
``e8f76bc``, on the shared machine, with at most two simulations at a time:

.. list-table::
   :header-rows: 1

   * - Run
     - Newton iterations
     - Wall time
     - CPU time
   * - flip at typ_1p20V_27C, four decks, two at a time
     - 252,500
     - 20.8 min
     - 40.5 min
   * - flip at ss_1p08V_m40C
     - 258,000
     - 23.3 min
     - 46.0 min
   * - flip at ff_1p32V_85C
     - 245,100
     - 20.4 min
     - 40.1 min
   * - cal_window at typ_1p20V_27C, the window deck, then the model's block runs
     - 90,400 and 59,100
     - 16.0 min
     - 16.7 min
   * - bf1_hold at ff_1p32V_85C
     -
     - 0.5 min
     - 0.5 min
   * - sine at typ_1p20V_27C, reset and two words
     - 32,300
     - 5.0 min
     - 5.0 min

In CI the flip bench runs its four decks side by side and cal_window its window deck beside the block
runs, so their wall time is shorter, but the CPU time is the same. The loop fit rows add no run,
because they read the sine run that ``sine_typical`` and ``power`` already make at typical.

With the flip bench at the three corners, which its goals need, and cal_window at typical, the
whole-circuit benches take about 2.17 million iterations, an estimated 170 CPU-minutes at 4.7 ms an
iteration, against the 2 CPU-hours allowed (``cpu_frame`` in ``signoff/pending``). cal_window and
the loop fit therefore run at typical only, as a budget choice: cal_window at ss and ff would add
about 25 CPU-minutes, and a loop fit there would need two more sine runs of about 44 frames each,
about 75 CPU-minutes. The new benches add about 70 CPU-minutes at 4.7 ms an iteration, and 145 at
the rate measured here, to a CI run that took 32.0 minutes and 237 CPU-minutes on 8 cores, so CI is
estimated at 41 to 52 minutes of wall time against the 45 allowed. The CI runs of the final design below give the
measured figures.

With both cores extracted the whole circuit got more expensive. A sine run at typ_1p20V_27C on both
extracted cores, before the package model, took about 11,090 Newton iterations a frame (``signoff
sim``), and the dc points of a clean-clone CI run on commit ``a0d8b6b``, with the package model and
the macro's decoupling, took about 11,700. That CI run ran eight to twenty simulations at a time
(load average 18 to 21) and two more whole-circuit simulations of other work beside it for its first
40 minutes, and an iteration cost about 33 ms there. Its dc points reached 56% of their frames in
50 minutes and would have run past their 70 minutes a simulation, so the run was stopped after 62
minutes, before the flip and cal_window benches had started. The whole-circuit simulations now get
105 minutes (110 a bench), the flip and cal_window benches 100, the model's block runs 20 minutes
each, and the flip rows run at ff_1p32V_85C only, as a budget choice, because that corner gave the
largest threshold and integrator 1 differences. The
package model and the decoupling cost 23% more Newton iterations and 18% more time an iteration over
the first 400 ns of a sine run at typ_1p20V_27C on both extracted cores (5,090 against 4,145
iterations, 111 s against 77 s, two runs side by side), and BF1 settles at ss_1p08V_m40C in 56.6 ns
on the final extracted cores against 32.4 ns on its schematic (``signoff sim`` of bf1_settle).

Three clean-clone runs of ``bash .ci/run`` on the design that started the followers in cycle 11
finished, one on the design that starts them in cycle 12, and one on this design, whose bit drivers
hold their code through cycle 15 and whose dc bench converts 16 words at ss, each with every step of
the test command: unit tests, controller testbenches, logic bench, smoke run, both drawn cores'
configurations, and every bench of ``signoff/nssar.toml`` with the 36 model runs, the flow and the
three faults. Wall and CPU times below are as ``.ci/run`` printed them.

.. list-table::
   :header-rows: 1

   * - Commit
     - Wall time
     - CPU time
     - Whole-circuit iteration
     - Result
   * - ``498ad58``
     - 106.1 min
     - 682 min
     - not recorded (about 33 ms at a load average of 18 to 21 in the stopped run on ``a0d8b6b``)
     - failed: two faults no longer planted, the flow out of its 10 minutes, model_gain_agreement
   * - ``6ff5110``
     - 51.2 min
     - 352.6 min
     - 8.6 ms, load average about 8
     - SIGNOFF OPEN, every failure pending
   * - ``3b5bd0b``
     - 60.4 min
     - 390.6 min
     - not recorded; two dc simulations of other work shared the machine for about 15 minutes
     - SIGNOFF OPEN, the same failures and figures
   * - ``eea9d74``
     - 92.3 min
     - 589.6 min
     - about 9.8 ms, load average about 8
     - SIGNOFF OPEN, every failure pending
   * - ``903e77c``
     - 51.9 min
     - 351.3 min
     - about 6.0 ms
     - SIGNOFF OPEN, every failure pending, every row of the specification met
   * - ``8308a86``
     - 47.1 min
     - 323.6 min
     - about 5.5 ms
     - SIGNOFF OPEN, every failure pending; the power row, with the controller now counted, missed
   * - ``b66b0ee``
     - 48.5 min
     - 327.0 min
     - about 5.6 ms
     - SIGNOFF OPEN, every failure pending; ``make crossings`` shared the machine for its first minutes

Without a cap each bench and corner starts its simulations at once, and in the stopped run on
``a0d8b6b`` some twenty shared the 8 cores. An iteration of the whole circuit then cost seven
times what it costs alone, and the CPU time grew with it. The whole-circuit benches now take a
core slot for each ngspice run (``nssar/runner.py``, one lock file a core under
``build/slots``), so at most eight of their simulations run at a time. signoff's own deck benches
run beside them. In the second run the whole-circuit benches took 12,610 s of analysis (210
CPU-minutes) for 1.97 million Newton iterations: the nine dc points with their block runs
7,246 s, the four sine segments 3,058 s, the flip bench at ff 1,668 s and cal_window 635 s. That
is over the 2 CPU-hours allowed, and the run is over the 45 minutes that CI may take. Both stand
in ``cpu_frame`` in ``signoff/pending``.

The run on ``eea9d74`` took longer for two reasons. The zero point of the dc bench at
ff_1p32V_85C stops with a time step too small at 2.25 us, a decision edge, at the benches'
tolerances and at reltol 1e-4, so the runner runs it a third time at the reference tolerances,
where a frame costs 22,656 iterations. And an iteration cost about 9.8 ms across the whole-circuit
benches, whose final runs took 20,216 s of analysis (337 CPU-minutes) for 2.06 million Newton
iterations: dc with its block runs 11,079 s, sine 4,882 s, flip at ff 3,040 s and cal_window
1,215 s. The two stopped attempts of the ff zero point are not in those sums, because each attempt
overwrites the log of the one before.

In the run on ``903e77c`` every dc point ran through at the benches' tolerances, the ff zero point
included. Its whole-circuit benches took 12,919 s of analysis (215 CPU-minutes) for 2.14 million
Newton iterations, about 6.0 ms an iteration: dc with its block runs and the two 16-word records at
ss 7,495 s, sine 3,008 s, flip at ff 1,740 s and cal_window 676 s. A frame cost 10,508 to 11,796
iterations in the dc points and 10,878 to 10,923 in the sine segments. In the run on ``8308a86``
they took 11,692 s (195 CPU-minutes) for 2.14 million iterations, about 5.5 ms an iteration: dc
6,941 s, sine 2,761 s, flip at ff 1,404 s and cal_window 586 s, with the same iterations a frame. The
sine bench also ran the controller's flow beside its segments. In the run on ``b66b0ee`` they took
12,040 s (201 CPU-minutes) for the same 2.14 million iterations, about 5.6 ms an iteration: dc
7,109 s, sine 2,834 s, flip at ff 1,495 s and cal_window 602 s.
