* nssar second integrator buffer BF2
.subckt bf2 avdd avss p_top n_top p_cmp n_cmp ibias vhold en pp chop clr stk

* local complements
XI0 ppb pp avdd avss bf2_inv
XI1 chopb chop avdd avss bf2_inv
XI3 clrb clr avdd avss bf2_inv

* write enables, active low
XG0 wr_e_ab en pp chop avdd avss bf2_nand3
XG1 wr_e_ba en pp chopb avdd avss bf2_nand3
XG2 wr_o_ab en ppb chop avdd avss bf2_nand3
XG3 wr_o_ba en ppb chopb avdd avss bf2_nand3

* stack enables, off in the swap window
XG4 stk_ob pp stk avdd avss bf2_nand2
XG5 stk_eb ppb stk avdd avss bf2_nand2
XI5 stk_o stk_ob avdd avss bf2_inv
XI6 stk_e stk_eb avdd avss bf2_inv

* input choppers, both gates on the comparator nodes
* W/L 1/1: long channel for overdrive at VCM, loads only a follower gate
XN0 ga chop p_cmp avss sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XN1 gb chop n_cmp avss sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XN2 ga chopb n_cmp avss sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XN3 gb chopb p_cmp avss sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* followers
XHA avdd avss ga oa xa xa ibias en bf2_half
XHB avdd avss gb ob xb xb ibias en bf2_half

* integration capacitors
* cmim 18.2 x 18.2: 0.5 pF, the top plate on the comparator side
XCO o_a o_b cap_cmim w=18.2u l=18.2u
XCE e_b e_a cap_cmim w=18.2u l=18.2u

* write switches
* W/L 3/0.13: about 0.8 kohm, the series resistance that keeps the follower loop stable with 1 pF a side
XW0 e_b wr_e_ab oa avdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XW1 e_a wr_e_ab ob avdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XW2 e_b wr_e_ba ob avdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XW3 e_a wr_e_ba oa avdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XW4 o_b wr_o_ab oa avdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XW5 o_a wr_o_ab ob avdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XW6 o_b wr_o_ba ob avdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XW7 o_a wr_o_ba oa avdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u

* stack switches, C_o on the N side and C_e on the P side
* W/L 4/1: long channel, about 2 kohm at 0.3 V overdrive
XS0 o_b stk_o n_top avss sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XS1 o_a stk_o n_cmp avss sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XS2 e_a stk_e p_top avss sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XS3 e_b stk_e p_cmp avss sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* clear switches
* minimum length, so they leak little at 85 C when off
XK0 o_a clr o_b avss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XK1 o_a clrb o_b avdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XK2 e_a clr e_b avss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XK3 e_a clrb e_b avdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* estimated wire load
Cw0 oa avss 10f
Cw1 ob avss 10f
Cw2 o_a avss 5f
Cw3 o_b avss 5f
Cw4 e_a avss 5f
Cw5 e_b avss 5f
.ends bf2

.subckt bf2_half avdd avss in out xd xg ibias en
* W/L 3/0.5: 15 uA at 5 uA/um, the BF1 density
XM1 xd in out out sg13_lv_pmos w=3u l=0.5u as=1.02p ad=1.02p ps=6.68u pd=6.68u
* W/L 0.75/0.13: the BF1 feedback device scaled to 15 uA
XM2 out xg avdd avdd sg13_lv_pmos w=0.75u l=0.13u as=0.26p ad=0.26p ps=2.18u pd=2.18u
* W/L 6/2: 1.5 times the reference diode, 15 uA
XM3 sink ibias avss avss sg13_lv_nmos w=6u l=2u ng=2 as=1.14p ad=1.02p ps=8.28u pd=6.76u
* W/L 1/0.13: enable, turns the tail off outside the integration phase
XM4 xd en sink avss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* W/L 2/2 gate capacitor, about 50 fF in inversion: the dominant pole of the loop
XC0 avdd xd avdd avdd sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* estimated wire load
Cw0 out avss 5f
Cw1 xd avss 3f
.ends bf2_half

.subckt bf2_inv y a avdd avss
XP y a avdd avdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XN y a avss avss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends bf2_inv

.subckt bf2_nand3 y a b c avdd avss
XP0 y a avdd avdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP1 y b avdd avdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP2 y c avdd avdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XN0 y a n1 avss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XN1 n1 b n2 avss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XN2 n2 c avss avss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
.ends bf2_nand3

.subckt bf2_nand2 y a b avdd avss
XP0 y a avdd avdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP1 y b avdd avdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XN0 y a n1 avss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XN1 n1 b avss avss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends bf2_nand2
