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

.subckt nssar avdd avss vinp vinn iref clk clk_ctrl cmp
+ sample_i conv_i bfen_i fast_i pp_i chop_i clr_i biasen_i cal_i
+ dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 tp tn
XCORE avdd avdd avdd avdd avdd avdd avss vinp vinn iref clk clk_ctrl cmp
+ sample_i conv_i bfen_i fast_i pp_i chop_i clr_i biasen_i cal_i
+ dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 tp tn nssar_core
.ends nssar
