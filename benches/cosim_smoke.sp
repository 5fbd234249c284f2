nssar controller co-simulation smoke test

* Drive the controller
Vclk clk 0 pulse(0 {dvdd} 0 100p 100p 15.525n 31.25n)
Vrst rst_n 0 pwl(0 0 99.95n 0 100.05n {dvdd})
Vcal cal_skip 0 {dvdd}
Vcmp cmp 0 pulse(0 {dvdd} 15.575n 100p 100p 31.15n 93.75n)

* Cross into logic
* Both thresholds sit at dvdd/2, because a bridge with in_low below in_high
* passes through the unknown state on every edge and Icarus then sees two
* rising clock edges.
.model to_logic adc_bridge(in_low={dvdd/2} in_high={dvdd/2} rise_delay=100p fall_delay=100p)
.model to_analog dac_bridge(out_low=0 out_high={dvdd} t_rise=100p t_fall=100p)
ain [clk rst_n cal_skip cmp] [clk_d rst_n_d cal_skip_d cmp_d] to_logic

* Run the controller in Icarus
* $ROOT is the project root: the sign-off tool and the Makefile both fill it in
.model ctrl_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/nssar_ctrl_cosim.vvp"]
actrl [clk_d rst_n_d cal_skip_d cmp_d]
+ [cal_d sample_d conv_d bias_en_d bf_en_d fast_d pp_d chop_d clr_d
+  dp7_d dp6_d dp5_d dp4_d dp3_d dp2_d dp1_d dp0_d dn7_d dn6_d dn5_d dn4_d dn3_d dn2_d dn1_d dn0_d tp_d tn_d
+  dout13_d dout12_d dout11_d dout10_d dout9_d dout8_d dout7_d dout6_d dout5_d dout4_d dout3_d dout2_d dout1_d dout0_d
+  dvalid_d ready_d] ctrl_model

* Return the outputs
aout [cal_d sample_d conv_d bias_en_d bf_en_d fast_d pp_d chop_d clr_d
+  dp7_d dp6_d dp5_d dp4_d dp3_d dp2_d dp1_d dp0_d dn7_d dn6_d dn5_d dn4_d dn3_d dn2_d dn1_d dn0_d tp_d tn_d
+  dout13_d dout12_d dout11_d dout10_d dout9_d dout8_d dout7_d dout6_d dout5_d dout4_d dout3_d dout2_d dout1_d dout0_d
+  dvalid_d ready_d]
+ [cal sample conv bias_en bf_en fast pp chop clr
+  dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 tp tn
+  dout13 dout12 dout11 dout10 dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0
+  dvalid ready] to_analog

.csparam dvdd={dvdd}

.control
set num_threads=1
save cal sample dvalid ready
tran 50p 3.2u
linearize v(cal) v(sample) v(dvalid) v(ready)

* Find the edges
let threshold = dvdd / 2
let points = length(time)
let last = points - 1
let before = last - 1
let sample_high = v(sample) gt threshold
let dvalid_high = v(dvalid) gt threshold
let sample_falls = sample_high[0,before] and not(sample_high[1,last])
let dvalid_rises = not(dvalid_high[0,before]) and dvalid_high[1,last]
let sample_pulses = floor(mean(sample_falls) * last + 0.5)
let dvalid_pulses = floor(mean(dvalid_rises) * last + 0.5)

* Check the sample period
* Every fall but the last must be followed by another exactly 500 ns later,
* within one linearized step, so the check holds for each period.
let step = time[1] - time[0]
let shift = floor(500n / step + 0.5)
let span = last - shift - 1
let early = shift - 1
let late = shift + 1
let span_end = span - 1
let early_end = early + span_end
let exact_end = shift + span_end
let late_end = late + span_end
let followed = sample_falls[early,early_end] + sample_falls[shift,exact_end] + sample_falls[late,late_end]
let periods = floor(mean(sample_falls[0,span_end] * followed) * span + 0.5)
let fall_times = sample_falls * time[1,last]
let first_fall = vecmin(fall_times + not(sample_falls))
let last_fall = vecmax(fall_times)
let sample_period = (last_fall - first_fall) / (sample_pulses - 1)
let sample_period_ok = sample_pulses ge 3 and periods eq sample_pulses - 1 and abs(sample_period - 500n) lt step

* Check that Icarus ran
* A missing vvp file only raises a warning, and the outputs then stay dead.
let controller_ran = dvalid_pulses ge 1 and v(ready)[last] gt threshold

* Check that cal stays low with cal_skip high
* cal is the first output of the vector, so a shifted vector would show here.
let cal_idle = vecmax(v(cal)) lt threshold

echo "dvalid_pulses = $&dvalid_pulses"
echo "sample_pulses = $&sample_pulses"
echo "sample_period = $&sample_period"
echo "sample_period_ok = $&sample_period_ok"
echo "controller_ran = $&controller_ran"
echo "cal_idle = $&cal_idle"
.endc

.end
