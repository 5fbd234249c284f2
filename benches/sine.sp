Whole circuit, -1 dBFS sine at 62.5 kHz, 32 words after reset
.param release_time=984.375n
.param vin_offset=0 vin_amplitude=0.891 vin_frequency=62.5k vin_phase=0
.param package=0
.param cmp_forced=0
.param strict=0
.param words=32

.include cells/nssar.spice
.include benches/nssar_tb.inc

* Stop just after the last word's dvalid pulse
.param tstop={frame_start+(words-1)*500n+487.5n}
.csparam tstop={tstop}
.csparam frame_start={frame_start}
.csparam strict={strict}

.control
set num_threads=1
set noinit
save vip_s vin_s xdut.tp_reset xdut.p_cmp xdut.n_cmp xdut.clk_cmp bfen_i dvalid
+ dout13 dout12 dout11 dout10 dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0
+ avdd_dac avdd_cmp avdd_bf1 avdd_bf2 avdd_bias avdd_ph avdd_dec iref
+ vsup_dac#branch vsup_cmp#branch vsup_bf1#branch vsup_bf2#branch vsup_bias#branch vsup_ph#branch vsup_dec#branch
+ vsup_ref#branch

* Take the reference tolerances when strict is 1, and a tighter reltol for a second try when it is 2
* The step is capped at 5 ns rather than the 1 ns print step, which had added about 15% of the
* timepoints between clock edges.
let step_cap = 5n
if strict eq 1
  option reltol=1e-4 xtrtol=1
  let step_cap = 1n
end
if strict eq 2
  option reltol=1e-4
end

* Simulate, reporting progress and cost every two frames
let mark = frame_start
stop when time > $&mark
tran 1n $&tstop 0 $&step_cap
while mark lt tstop
  echo progress $&mark
  rusage accept rejected traniter trantime
  delete all
  let mark = mark + 1u
  if mark lt tstop
    stop when time > $&mark
  end
  resume
end
rusage all

* Write the supply pins on the simulator's own timepoints
* The supply current is integrated from these, because a resampled current would miss the charge of
* its sub-nanosecond edges.
wrdata sine_supply.txt bfen_i avdd_dac vsup_dac#branch avdd_cmp vsup_cmp#branch avdd_bf1 vsup_bf1#branch avdd_bf2 vsup_bf2#branch avdd_bias vsup_bias#branch avdd_ph vsup_ph#branch avdd_dec vsup_dec#branch iref vsup_ref#branch

* Write the words and sampling edges
* The input is read at the source, ahead of the 200 ohm, because the pins carry a kick at the
* sampling edge whose value depends on the time step.
linearize
wrdata sine_words.txt vip_s vin_s xdut.tp_reset xdut.p_cmp xdut.n_cmp xdut.clk_cmp dvalid dout13 dout12 dout11 dout10 dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0
.endc
.end
