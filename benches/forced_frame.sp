Whole circuit, three frames with forced decisions, for judging the simulator tolerances
.param release_time=984.375n
.param vin_offset=0 vin_amplitude=0 vin_frequency=62.5k vin_phase=0
.param cmp_forced=1
.param strict=0

.include cells/nssar.spice
.include benches/nssar_tb.inc

.csparam strict={strict}

.control
set num_threads=1

* Take the reference tolerances when strict is set
* They are set here because ngspice applies an .option line even inside a false .if block.
let step_cap = 5n
if strict eq 1
  option reltol=1e-4 xtrtol=1
  let step_cap = 1n
end

save xdut.p_cmp xdut.n_cmp clk
tran 1n 2.6u 0 $&step_cap
rusage all
wrdata forced_frame.txt xdut.p_cmp xdut.n_cmp clk
.endc
.end
