Whole circuit, -1 dBFS sine at 62.5 kHz, 32 words after reset
.param fin=62.5k
.param amp={0.891*0.5}
.param tstop=17.25u
.csparam vdd={vdd}
* Relaxed from the project's 1e-4: 2.3 times faster, and the words move by under 0.1 LSB.
.option reltol=5e-4
.csparam tstop={tstop}
.csparam dvdd={dvdd}

* supplies ramp up in 100 ns, the reset is released after the bias has settled
Vavdd avdd 0 pwl(0 0 100n {vdd})
Vdvdd dvdd 0 pwl(0 0 100n {dvdd})
Vref vref 0 {vdd}
Iref vref iref 10u
Rref vref iref 10meg

* input through 200 ohm a side
Vip vip_s 0 sin({vdd/2} {amp} {fin})
Vin vin_s 0 sin({vdd/2} {-amp} {fin})
Rip vip_s vinp 200
Rin vin_s vinn 200

* 32 MHz clock, 100 ps edges through 100 ohm
Vclk clk_s 0 pulse(0 {dvdd} 0 100p 100p 15.525n 31.25n)
Rclk clk_s clk 100

* reset and mode
Vrst rst_n 0 pwl(0 0 999.95n 0 1000.05n {dvdd})
Vcal cal_skip 0 {dvdd}

* the macro
.include cells/nssar.spice
XDUT avdd 0 vinp vinn iref clk clk_ctrl cmp sample_i conv_i bfen_i fast_i pp_i chop_i clr_i biasen_i dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 tp tn nssar

* controller through d_cosim; the bridges give 100 ps edges into the drivers
.model tologic adc_bridge(in_low={dvdd/2} in_high={dvdd/2} rise_delay=10p fall_delay=10p)
.model toanalog dac_bridge(out_low=0 out_high={dvdd} t_rise=100p t_fall=100p)
.model ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/nssar_ctrl_cosim.vvp"]
Ain [clk_ctrl rst_n cal_skip cmp] [d_clk d_rst_n d_cal_skip d_cmp] tologic
Actrl [d_clk d_rst_n d_cal_skip d_cmp] [d_sample d_conv d_biasen d_bfen d_fast d_pp d_chop d_clr d_dp7 d_dp6 d_dp5 d_dp4 d_dp3 d_dp2 d_dp1 d_dp0 d_dn7 d_dn6 d_dn5 d_dn4 d_dn3 d_dn2 d_dn1 d_dn0 d_tp d_tn d_dout13 d_dout12 d_dout11 d_dout10 d_dout9 d_dout8 d_dout7 d_dout6 d_dout5 d_dout4 d_dout3 d_dout2 d_dout1 d_dout0 d_dvalid d_ready] ctrl
Aout [d_sample d_conv d_biasen d_bfen d_fast d_pp d_chop d_clr d_dp7 d_dp6 d_dp5 d_dp4 d_dp3 d_dp2 d_dp1 d_dp0 d_dn7 d_dn6 d_dn5 d_dn4 d_dn3 d_dn2 d_dn1 d_dn0 d_tp d_tn] [sample_i conv_i biasen_i bfen_i fast_i pp_i chop_i clr_i dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 tp tn] toanalog
Aword [d_dout13 d_dout12 d_dout11 d_dout10 d_dout9 d_dout8 d_dout7 d_dout6 d_dout5 d_dout4 d_dout3 d_dout2 d_dout1 d_dout0 d_dvalid d_ready] [dout13 dout12 dout11 dout10 dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 dvalid ready] toanalog

.control
set num_threads=1
set noinit
save vinp vinn xdut.xcore.tp_reset xdut.xcore.p_cmp xdut.xcore.n_cmp dvalid ready dout13 dout12 dout11 dout10 dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 vavdd#branch vdvdd#branch iref
tran 1n $&tstop

rusage

* charge from each supply over the frames after the first
meas tran qavdd integ i(vavdd) from=1.5u to=$&tstop
meas tran qdvdd integ i(vdvdd) from=1.5u to=$&tstop
meas tran viref avg v(iref) from=1.5u to=$&tstop
echo "qavdd $&qavdd" > sine_power.txt
echo "qdvdd $&qdvdd" >> sine_power.txt
echo "viref $&viref" >> sine_power.txt

* words and sampling edges for the post script
linearize vinp vinn xdut.xcore.tp_reset xdut.xcore.p_cmp xdut.xcore.n_cmp dvalid dout13 dout12 dout11 dout10 dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0
wrdata sine_words.txt vinp vinn xdut.xcore.tp_reset xdut.xcore.p_cmp xdut.xcore.n_cmp dvalid dout13 dout12 dout11 dout10 dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0
.endc
.end
