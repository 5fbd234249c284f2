* Phase generator and switch drivers

* Inverter
.subckt phases_inv avdd avss in out wn=0.15u wp=0.3u l=0.13u
xn out in avss avss sg13_lv_nmos w={wn} l={l} as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*(wn+0.34e-6)} pd={2*(wn+0.34e-6)}
xp out in avdd avdd sg13_lv_pmos w={wp} l={l} as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*(wp+0.34e-6)} pd={2*(wp+0.34e-6)}
.ends phases_inv

* Two-input NOR
.subckt phases_nor2 avdd avss a b out wn=0.15u wp=0.6u
xpa mid a avdd avdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*(wp+0.34e-6)} pd={2*(wp+0.34e-6)}
xpb out b mid avdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*(wp+0.34e-6)} pd={2*(wp+0.34e-6)}
xna out a avss avss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*(wn+0.34e-6)} pd={2*(wn+0.34e-6)}
xnb out b avss avss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*(wn+0.34e-6)} pd={2*(wn+0.34e-6)}
.ends phases_nor2

* Two-input NAND
.subckt phases_nand2 avdd avss a b out wn=0.3u wp=0.3u
xpa out a avdd avdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*(wp+0.34e-6)} pd={2*(wp+0.34e-6)}
xpb out b avdd avdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*(wp+0.34e-6)} pd={2*(wp+0.34e-6)}
xna out a mid avss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*(wn+0.34e-6)} pd={2*(wn+0.34e-6)}
xnb mid b avss avss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*(wn+0.34e-6)} pd={2*(wn+0.34e-6)}
.ends phases_nand2

* Exclusive OR from a NOR of the inputs and of their AND
.subckt phases_xor2 avdd avss a b out
xnor avdd avss a b both_low phases_nor2 wn=0.3u wp=1.2u
xnand avdd avss a b not_both_high phases_nand2
xand avdd avss not_both_high both_high phases_inv wn=0.3u wp=0.6u
xout avdd avss both_low both_high out phases_nor2 wn=0.3u wp=1.2u
.ends phases_xor2

* Delay line
* Two slow stages, each a long-channel inverter loaded by a unit cap_cmim, are followed by two
* minimum inverters that restore the edges.
.subckt phases_delay avdd avss in out l=1u
xslow1 avdd avss in slow1 phases_inv wn=0.15u wp=0.3u l={l}
xload1 slow1 avss cap_cmim w=2u l=2u
xslow2 avdd avss slow1 slow2 phases_inv wn=0.15u wp=0.3u l={l}
xload2 slow2 avss cap_cmim w=2u l=2u
xsharp1 avdd avss slow2 sharp phases_inv wn=0.15u wp=0.3u
xsharp2 avdd avss sharp out phases_inv wn=0.15u wp=0.3u
.ends phases_delay

.subckt phases avdd avss clk clk_ctrl clk_cmp sample_i conv_i bfen_i fast_i pp_i chop_i clr_i biasen_i cal_i
+ tp_reset track cmp_en bf_en fast pp chop clr bias_en stk stkn cres

* Clock receiver
* output stages 2/4 for about 50 fF of controller or comparator clock load, 0.17 ns from clk at tt
xclk1 avdd avss clk clk_b phases_inv wn=0.5u wp=1u
xclk2 avdd avss clk_b clk_buf phases_inv wn=1u wp=2u
xclk_ctrl avdd avss clk_b clk_ctrl phases_inv wn=2u wp=4u
xclk_cmp avdd avss clk_buf clk_cmp phases_inv wn=2u wp=4u

* Top-plate reset
* output 1/2: the input inverters of both DACs and wiring, about 30 fF
xtp_reset1 avdd avss sample_i sample_b phases_inv wn=0.3u wp=0.6u
xtp_reset2 avdd avss sample_b tp_reset phases_inv wn=1u wp=2u

* Track, falling edge delayed
* The NOR of sample_i and its delayed copy rises with sample_i and falls only with the copy.
* delay L 0.65u: track falls 1.0 ns after tp_reset at tt, 0.8 to 1.4 ns over the corners
* output NOR 1/4: the inverter's 1u pull-down keeps the falling edge, and cal_i holds the input
* gates open in calibration frames, so the bit drivers set the sampled pattern
xtrack_delay avdd avss sample_i sample_late phases_delay l=0.65u
xtrack_nor avdd avss sample_i sample_late track_b phases_nor2 wn=0.3u wp=1.2u
xtrack avdd avss track_b cal_i track phases_nor2 wn=1u wp=4u

* Buffered controls
* outputs 1/2: a few switch gates, tens of fF
xcmp_en1 avdd avss conv_i conv_b phases_inv wn=0.3u wp=0.6u
xcmp_en2 avdd avss conv_b cmp_en phases_inv wn=1u wp=2u
xbf_en1 avdd avss bfen_i bfen_b phases_inv wn=0.3u wp=0.6u
xbf_en2 avdd avss bfen_b bf_en phases_inv wn=1u wp=2u
xfast1 avdd avss fast_i fast_b phases_inv wn=0.3u wp=0.6u
xfast2 avdd avss fast_b fast phases_inv wn=1u wp=2u
xclr1 avdd avss clr_i clr_b phases_inv wn=0.3u wp=0.6u
xclr2 avdd avss clr_b clr phases_inv wn=1u wp=2u
xbias_en1 avdd avss biasen_i biasen_b phases_inv wn=0.3u wp=0.6u
xbias_en2 avdd avss biasen_b bias_en phases_inv wn=1u wp=2u

* Delayed pp and chop
* pp and chop must change only after bf_en has fallen (break before make).
* delay L 1.05u: pp and chop change 1.5 ns after bf_en at tt, 1.3 to 2.0 ns over the corners
xpp_delay avdd avss pp_i pp_late phases_delay l=1.05u
xpp1 avdd avss pp_late pp_b phases_inv wn=0.3u wp=0.6u
xpp2 avdd avss pp_b pp phases_inv wn=1u wp=2u
xchop_delay avdd avss chop_i chop_late phases_delay l=1.05u
xchop1 avdd avss chop_late chop_b phases_inv wn=0.3u wp=0.6u
xchop2 avdd avss chop_b chop phases_inv wn=1u wp=2u

* Swap window
* At every pp edge each stack switch opens at once. The comparator nodes are then tied to their top
* plates, held at VCM (cres), the new capacitors join their comparator node (stkn) while it is still
* tied, the tie opens, and only then are their DAC plates stacked (stk). Without the tie the
* comparator nodes keep about 0.1 pF charged to the last frame's value, which leaks 10 to 17% of one
* integrator and of the residue into the other.
xpp_later avdd avss pp_late pp_later phases_delay l=1.05u
xpp_latest avdd avss pp_later pp_latest phases_delay l=1.05u
xpp_last avdd avss pp_latest pp_last phases_delay l=1.05u
xstk_xor avdd avss pp_i pp_last stk_b phases_xor2
xstk avdd avss stk_b stk phases_inv wn=1u wp=2u
xstkn_xor avdd avss pp_i pp_later stkn_b phases_xor2
xstkn avdd avss stkn_b stkn phases_inv wn=1u wp=2u
xcres_xor avdd avss pp_late pp_latest cres phases_xor2
.ends phases
