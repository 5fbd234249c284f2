Whole circuit, three frames with forced decisions: simulator tolerances and reference excursion
.param release_time=984.375n
.param vin_offset=0 vin_amplitude=0 vin_frequency=62.5k vin_phase=0
.param package=1
.param cmp_forced=1
.param strict=0

.include cells/nssar.spice
.include benches/nssar_tb.inc

.csparam strict={strict}
.csparam vdd={vdd}
.csparam frame_start={frame_start}

.control
set num_threads=1

* Take the reference tolerances when strict is set
* They are set here because ngspice applies an .option line even inside a false .if block.
let step_cap = 5n
if strict eq 1
  option reltol=1e-4 xtrtol=1
  let step_cap = 1n
end

save xdut.p_cmp xdut.n_cmp clk avdd_dac avss xdut.clk_cmp

* Simulate, reporting the cost of each frame
let mark = frame_start
stop when time > $&mark
tran 1n 2.6u 0 $&step_cap
while mark lt 2.6u
  echo progress $&mark
  rusage accept rejected traniter trantime
  delete all
  let mark = mark + 500n
  if mark lt 2.6u
    stop when time > $&mark
  end
  resume
end
rusage all
wrdata forced_frame.txt xdut.p_cmp xdut.n_cmp clk

* Measure the reference's excursion at each decision, in 8-bit LSB
* The reference (avdd less avss at the DACs) is held against its level 1 ns before the frame, over
* each half-cycle in which the comparator evaluates, from its clock edge to the next DAC move. That
* half-cycle holds the comparator's own charge and the step of the tails, which turn on at the start
* of the bit-0 cycle.
let lsb = 2*vdd/256
let mid = vdd/2
let reference = v(avdd_dac) - v(avss)
let failed = 0
let worst = 0
let worst_bit0 = 0
let frame = 0
while frame lt 3
  let first = frame_start + frame*500n
  let before = first - 1n
  let level = -1
  meas tran level find reference at=$&before >> measures.txt
  if level lt 0
    let failed = failed + 1
  end
  let cycle = 4
  while cycle lt 12
    let from = first + cycle*31.25n
    let until = from + 31.25n
    let edge = -1
    meas tran edge when v(xdut.clk_cmp)=$&mid rise=1 td=$&from >> measures.txt
    if edge lt from
      let failed = failed + 1
      let edge = from
    end
    let low = -1
    let high = -1
    meas tran low min reference from=$&edge to=$&until >> measures.txt
    meas tran high max reference from=$&edge to=$&until >> measures.txt
    if low lt 0
      let failed = failed + 1
    end
    let excursion = abs(high - level)/lsb
    if abs(low - level)/lsb gt excursion
      let excursion = abs(low - level)/lsb
    end
    if excursion gt worst
      let worst = excursion
    end
    if cycle eq 11
      if excursion gt worst_bit0
        let worst_bit0 = excursion
      end
    end
    echo frame $&frame cycle $&cycle excursion $&excursion LSB
    let cycle = cycle + 1
  end
  let frame = frame + 1
end
echo failed_measures = $&failed
echo reference_excursion_lsb = $&worst
echo reference_excursion_bit0_lsb = $&worst_bit0
.endc
.end
