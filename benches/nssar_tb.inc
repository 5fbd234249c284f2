* Whole-circuit testbench wiring
* A deck that includes this file sets release_time, vin_offset, vin_amplitude, vin_frequency,
* vin_phase, cmp_forced and package, and includes cells/nssar.spice itself.

* Tolerances
* XSPICE devices cut trtol to 1 for the whole circuit unless it is given back here. Both settings
* were held against the project's reltol=1e-4 with trtol=1, on a frame with forced decisions and on
* a free-running sine segment. At reltol=5e-4 with trtol=7 the comparator's regeneration was
* integrated so coarsely that decisions on inputs of up to 0.7 LSB came out wrong, so the benches
* take 2e-4.
.option xtrtol=7
.option reltol=2e-4

* Analog supply ramped from zero
Vavdd avdd_board 0 pwl(0 0 100n {vdd})

* Package and bond, 1 nH and 0.5 ohm a pin
* The inductance is a gyrator (g = 10 mS, L = C/g^2) rather than an inductor. ngspice holds an
* inductor's flux to reltol of its own value, tens of nA of pin current, and traced the package
* ringing at three points a nanosecond, which doubled the iterations of a frame. The gyrator's charge
* stays below chgtol, which holds its current to about 1 uA. On a forced frame at ss the reference's
* excursion at the decisions came out within 0.01 LSB of the inductor's.
.subckt package_pin board die
Rbond board bond 0.5
Gbond bond die state 0 10m
Gstate 0 state bond die 10m
Cstate state 0 0.1p
.ends package_pin

* Supply pins
* The decoupling current returns through avss, so avss gets a pin of its own. The controller runs in
* d_cosim and draws nothing, and the bridges take their levels from the dvdd parameter, so dvdd has
* no net to feed here.
* A deck sets package = 0 to feed the die straight from the board. The dc and sine benches do so,
* because one sine segment at typ stopped with the package at the benches' tolerances and its retry
* would not fit in CI; the forced frame keeps the package for the reference's excursion.
.if (package == 1)
Xpin_avdd avdd_board avdd package_pin
Xpin_avss 0 avss package_pin
.else
Vpin_avdd avdd_board avdd 0
Vpin_avss 0 avss 0
.endif

* One ammeter a block supply pin, the macro's decoupling included
Vsup_dac avdd avdd_dac 0
Vsup_cmp avdd avdd_cmp 0
Vsup_bf1 avdd avdd_bf1 0
Vsup_bf2 avdd avdd_bf2 0
Vsup_bias avdd avdd_bias 0
Vsup_ph avdd avdd_ph 0
Vsup_dec avdd avdd_dec 0
Xdecoupling avdd_dec avss nssar_decoupling

* Reference current, 10 uA into iref, ramped with the supplies
Vref vref 0 {vdd}
Iref vref iref_s pwl(0 0 100n 10u)
Vsup_ref iref_s iref 0

* Input through 200 ohm a side
Vip vip_s 0 sin({vdd/2+vin_offset/2} {vin_amplitude/2} {vin_frequency} 0 0 {vin_phase})
Vin vin_s 0 sin({vdd/2-vin_offset/2} {-vin_amplitude/2} {vin_frequency} 0 0 {vin_phase})
Rip vip_s vinp 200
Rin vin_s vinn 200

* 32 MHz clock, 100 ps edges through 100 ohm
Vclk clk_s 0 pulse(0 {dvdd} 0 100p 100p 15.525n 31.25n)
Rclk clk_s clk 100

* Reset and mode
* The first frame starts on the third clock edge after the release.
Vrst rst_n 0 pwl(0 0 {release_time} 0 {release_time+100p} {dvdd})
.param frame_start={(floor(release_time/31.25n)+3)*31.25n}
Vcal cal_skip 0 {dvdd}

* Macro core with its supply pins split
XDUT avdd_dac avdd_cmp avdd_bf1 avdd_bf2 avdd_bias avdd_ph avss vinp vinn iref clk clk_ctrl cmp
+ sample_i conv_i bfen_i fast_i pp_i chop_i clr_i biasen_i cal_i
+ dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 tp tn nssar_core

* Bridges with explicit edges
.model tologic adc_bridge(in_low={dvdd/2} in_high={dvdd/2} rise_delay=10p fall_delay=10p)
.model toanalog dac_bridge(out_low=0 out_high={dvdd} t_rise=100p t_fall=100p)

* Comparator decision into the controller
* With cmp_forced = 1 the controller reads a fixed pattern instead of the comparator: the MSB is kept
* and every lower bit dropped (code 128). The pattern is high across the MSB's clock edge, the eighth
* after the reset release, and repeats every frame.
.if (cmp_forced == 1)
Vpattern cmp_pattern 0 pulse(0 {dvdd} {(floor(release_time/31.25n)+7.5)*31.25n} 100p 100p 31.15n 500n)
Ain [clk_ctrl rst_n cal_skip cmp_pattern] [d_clk d_rst_n d_cal_skip d_cmp] tologic
.else
Ain [clk_ctrl rst_n cal_skip cmp] [d_clk d_rst_n d_cal_skip d_cmp] tologic
.endif

* Controller through d_cosim
.model ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/nssar_ctrl_cosim.vvp"]
Actrl [d_clk d_rst_n d_cal_skip d_cmp] [d_cal d_sample d_conv d_biasen d_bfen d_fast d_pp d_chop d_clr
+ d_dp7 d_dp6 d_dp5 d_dp4 d_dp3 d_dp2 d_dp1 d_dp0 d_dn7 d_dn6 d_dn5 d_dn4 d_dn3 d_dn2 d_dn1 d_dn0 d_tp d_tn
+ d_dout13 d_dout12 d_dout11 d_dout10 d_dout9 d_dout8 d_dout7 d_dout6 d_dout5 d_dout4 d_dout3 d_dout2
+ d_dout1 d_dout0 d_dvalid d_ready] ctrl
Aout [d_cal d_sample d_conv d_biasen d_bfen d_fast d_pp d_chop d_clr
+ d_dp7 d_dp6 d_dp5 d_dp4 d_dp3 d_dp2 d_dp1 d_dp0 d_dn7 d_dn6 d_dn5 d_dn4 d_dn3 d_dn2 d_dn1 d_dn0 d_tp d_tn]
+ [cal_i sample_i conv_i biasen_i bfen_i fast_i pp_i chop_i clr_i
+ dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 tp tn] toanalog
Aword [d_dout13 d_dout12 d_dout11 d_dout10 d_dout9 d_dout8 d_dout7 d_dout6 d_dout5 d_dout4 d_dout3
+ d_dout2 d_dout1 d_dout0 d_dvalid d_ready]
+ [dout13 dout12 dout11 dout10 dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 dvalid ready]
+ toanalog
