* nssar analog top level
.subckt nssar avdd avss vinp vinn iref clk clk_ctrl cmp
+ sample_i conv_i bfen_i fast_i pp_i chop_i clr_i biasen_i
+ dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 tp tn

* phases and switch drivers
XPH avdd avss clk clk_ctrl clk_cmp sample_i conv_i bfen_i fast_i pp_i chop_i clr_i biasen_i
+ tp_reset track cmp_en bf_en fast pp chop clr bias_en stk cres phases

* capacitor DACs
XDP avdd avss vinp p_top vcm track tp_reset tp dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 dac
XDN avdd avss vinn n_top vcm track tp_reset tn dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 dac

* integrators
XBF1 avdd avss p_top n_top p_cmp n_cmp ibias1 bf_en fast pp chop clr stk cres bf1
XBF2 avdd avss p_top n_top p_cmp n_cmp ibias2 bf_en pp chop clr stk bf2

* comparator, wired so that outp keeps the tested bit when the input is above the DAC
XCMP avdd avss n_cmp p_cmp clk_cmp cmp_en cmp cmp_n comparator

* bias and VCM
XB avdd avss iref vcm ibias1 ibias2 bias_en bias

* estimated wire load
Cw0 p_cmp avss 10f
Cw1 n_cmp avss 10f
.ends nssar
