* nssar analog top level

* Core with one supply pin a block
* The macro ties every pin to avdd. A bench can instead feed each pin through its own ammeter to
* split the supply charge by block.
.subckt nssar_core avdd_dac avdd_cmp avdd_bf1 avdd_bf2 avdd_bias avdd_ph avss vinp vinn iref clk clk_ctrl cmp
+ sample_i conv_i bfen_i fast_i pp_i chop_i clr_i biasen_i cal_i
+ dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 tp tn

* phases and switch drivers
XPH avdd_ph avss clk clk_ctrl clk_cmp sample_i conv_i bfen_i fast_i pp_i chop_i clr_i biasen_i cal_i
+ tp_reset track cmp_en bf_en fast pp chop clr bias_en stk stkn cres phases

* capacitor DACs
XDP avdd_dac avss vinp p_top vcm track tp_reset tp dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 dac
XDN avdd_dac avss vinn n_top vcm track tp_reset tn dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 dac

* integrators
XBF1 avdd_bf1 avss p_top n_top p_cmp n_cmp ibias1 vhold vcm bias_en bf_en fast pp chop clr stk stkn cres bf1
XBF2 avdd_bf2 avss p_top n_top p_cmp n_cmp ibias2 vhold vcm bias_en bf_en pp chop clr stk stkn bf2

* comparator, wired so that outp keeps the tested bit when the input is above the DAC
XCMP avdd_cmp avss n_cmp p_cmp clk_cmp cmp_en cmp cmp_n comparator

* bias, VCM and the follower hold level
XB avdd_bias avss iref vcm vhold ibias1 ibias2 bias_en bias

* estimated wire load
Cw0 p_cmp avss 10f
Cw1 n_cmp avss 10f
.ends nssar_core

* Supply decoupling
* PMOS gate capacitors, gate on avss and channel on avdd, sit in strong inversion at every corner.
* Each W/L 3000/2 device (300 fingers of 10 um) gives 72 to 75 pF from ss to ff and leaks 0.5 uA at
* typical and 2.6 uA at ff, 85 C through its gate. The four hold the reference within 0.07 LSB at
* every decision, where the package alone let it move by about 1 LSB. L = 2 um keeps the channel's
* series resistance near 0.2 ohm for the array (Rsq L^2 Cox / 12 = 60 ps), which the quasi-static
* model leaves out.
.subckt nssar_decoupling avdd avss
xcap1 avdd avss avdd avdd sg13_lv_pmos w=3000u l=2u ng=300 as=1020p ad=1020p ps=6204u pd=6204u
xcap2 avdd avss avdd avdd sg13_lv_pmos w=3000u l=2u ng=300 as=1020p ad=1020p ps=6204u pd=6204u
xcap3 avdd avss avdd avdd sg13_lv_pmos w=3000u l=2u ng=300 as=1020p ad=1020p ps=6204u pd=6204u
xcap4 avdd avss avdd avdd sg13_lv_pmos w=3000u l=2u ng=300 as=1020p ad=1020p ps=6204u pd=6204u
.ends nssar_decoupling

.subckt nssar avdd avss vinp vinn iref clk clk_ctrl cmp
+ sample_i conv_i bfen_i fast_i pp_i chop_i clr_i biasen_i cal_i
+ dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 tp tn
XDEC avdd avss nssar_decoupling
XCORE avdd avdd avdd avdd avdd avdd avss vinp vinn iref clk clk_ctrl cmp
+ sample_i conv_i bfen_i fast_i pp_i chop_i clr_i biasen_i cal_i
+ dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 tp tn nssar_core
.ends nssar
