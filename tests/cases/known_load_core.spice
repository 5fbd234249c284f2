* Known load in place of the macro core

.subckt nssar_core avdd_dac avdd_cmp avdd_bf1 avdd_bf2 avdd_bias avdd_ph avss vinp vinn iref clk clk_ctrl cmp
+ sample_i conv_i bfen_i fast_i pp_i chop_i clr_i biasen_i cal_i
+ dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 tp tn

* Supply loads, one value a block
Rdac avdd_dac avss 12k
Rcmp avdd_cmp avss 24k
Rbf1 avdd_bf1 avss 100k
Gbf1 avdd_bf1 avss bfen_i avss 50u
Rbf2 avdd_bf2 avss 48k
Rbias avdd_bias avss 96k
Rph avdd_ph avss 120k
Rref iref avss 50k

* Nodes that the sine bench reads
Rclk clk clk_ctrl 1
Rclk_cmp clk clk_cmp 1k
Rclk_cmp_load clk_cmp avss 1meg
Rcmp_out cmp avss 1k
Rtp sample_i tp_reset 1k
Rtp_load tp_reset avss 1meg
Rp vinp p_cmp 1k
Rp_load p_cmp avss 1meg
Rn vinn n_cmp 1k
Rn_load n_cmp avss 1meg
.ends nssar_core

* Decoupling load
.subckt nssar_decoupling avdd avss
Rdec avdd avss 200k
Cdec avdd avss 300p
.ends nssar_decoupling
