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
     - integrate, fast
     - BF1 and BF2 on, the rppd resistor of BF1 bypassed
   * - 13 and 14
     - integrate, slow
     - the rppd resistor in series with BF1 limits its noise bandwidth
   * - 15
     - swap
     - buffers off, ping-pong and flip toggle, bottom plates back to the input; in a window of about
       5 ns every stack switch is open and the comparator nodes are shorted to their top plates

The top-plate reset opens about 1 ns before the input gates, and ``pp`` and ``chop`` change about
1.5 ns after the buffers turn off. ``dout`` is updated at the start of cycle 13, when ``dvalid`` is high.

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
     - two PMOS flipped voltage followers (40 uA, bulk tied to source), switched 5 kohm rppd series
       resistors, C_o1 and C_e1 (1 pF), flip, chopper and clear switches
   * - bf2
     - the same without the resistors, 15 uA, C_o2 and C_e2 (0.5 pF)
   * - bias
     - reference diode from iref, gated tail bias lines, VCM from a replica of the follower input device
       with 0.2 V across an rppd resistor
   * - phases
     - clock receiver, break-before-make delays, the swap window (``stk``, ``cres``) and switch drivers

Design benches
--------------

These benches gate no row, so ``signoff run`` leaves them out. ``make design-benches`` runs them at the
three corners, and the figures below were read from those ``signoff sim`` runs of the schematic.

.. list-table::
   :header-rows: 1

   * - Bench
     - What it shows
     - typ_1p20V_27C
     - ss_1p08V_m40C
     - ff_1p32V_85C
   * - dac_track
     - worst on-resistance of the input gates over the input range (limit 2 kohm at ss)
     - 303 ohm
     - 905 ohm
     - 201 ohm
   * - dac_track
     - MSB step at the top plate settled to 0.1 LSB
     - 1.10 ns
     - 1.63 ns
     - 0.74 ns
   * - stack_step
     - error at the comparator node 15.6 ns after an MSB step through C_o1
     - 0.009 LSB
     - 0.009 LSB
     - 0.034 LSB
   * - bf1_hold
     - droop of a held C1 in 0.5 us, stacked on the N side (design rule 0.01 LSB at ff)
     - 0.36 LSB
     - 0.08 LSB
     - 0.64 LSB
   * - comparator
     - time to resolve 1 mV
     - 0.78 ns
     - 1.57 ns
     - 0.50 ns
   * - bf1
     - VSD of the feedback device less its VDSsat (R1 headroom)
     - -0.056 V
     - -0.025 V
     - -0.089 V

The droop and the headroom are open and listed in ``signoff/pending``.

Simulation cost
---------------

A whole-circuit frame (500 ns) costs 60 to 100 s of one core at typical, against the 30 s that the
plan allows. About 97% of the analysis time is spent evaluating the roughly 470 PSP transistors, at
4 to 5 ms a Newton iteration, with 4 to 5 iterations a timepoint and about a quarter of the timepoints
rejected. The whole-circuit decks relax reltol from 1e-4 to 5e-4, which cut the iterations by a factor
of 1.5 with words that moved by less than 0.1 LSB. Measured run times (``signoff sim``, schematic,
with other simulations sharing the machine):

.. list-table::
   :header-rows: 1

   * - Run
     - Simulated time
     - CPU time
   * - sine, typ_1p20V_27C, before the swap window
     - 17.25 us (reset and 32 frames)
     - 3228 s
   * - sine, typ_1p20V_27C, with the swap window, controls shifted by one (see failures)
     - 6.25 us (reset and 10 frames)
     - 1273 s
   * - sine, typ_1p20V_27C, final wiring, 17 other simulations on 8 cores
     - 6.25 us (reset and 10 frames)
     - 1947 s
   * - dc, one point of three (run side by side), typ_1p20V_27C
     - 5.35 us
     - 795 to 812 s
   * - dc, one point, ss_1p08V_m40C
     - 5.35 us
     - 1132 to 1141 s
   * - dc, one point, ff_1p32V_85C
     - 5.35 us
     - 975 to 1005 s

In the CI run of this session the sine bench had not finished after its 60-minute time-out, with
the nine dc simulations sharing the machine for its first 25 minutes. A 10-word run alone took about
23 minutes, so the full 32 words need about 70, and the bench's time-out is now 100 minutes.

The first microsecond of every whole-circuit run ramps the supplies and holds the reset while the bias
tree starts (0.6 to 0.7 us), because an operating point solved with the controller's outputs undefined
left the top plates near 1.1 V.
