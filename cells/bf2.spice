* nssar second integrator buffer BF2
.subckt bf2 avdd avss p_top n_top p_cmp n_cmp ibias vhold vcm ten en pp chop clr stk stkn

* local complements
XI0 ppb pp avdd avss bf2_inv
XI1 chopb chop avdd avss bf2_inv
XI3 clrb clr avdd avss bf2_inv

* follower enable on ten, and late, with the gates parked at VCM until the write, as in BF1
XI14 ten_b1 ten avdd avss bf2_inv
XI15 ten_d1 ten_b1 avdd avss bf2_inv
XI16 ten_b2 ten_d1 avdd avss bf2_inv
XI17 ten_late ten_b2 avdd avss bf2_inv

* gate connection, break before make, as in BF1
XI10 en_b1 en avdd avss bf2_inv
XI11 en_d1 en_b1 avdd avss bf2_inv
XI12 en_b2 en_d1 avdd avss bf2_inv
XI13 en_late en_b2 avdd avss bf2_inv
XG8 conn_ab_b en en_late chop avdd avss bf2_nand3
XG9 conn_ba_b en en_late chopb avdd avss bf2_nand3
XI18 conn_ab conn_ab_b avdd avss bf2_inv
XI19 conn_ba conn_ba_b avdd avss bf2_inv
XG10 park en en_late avdd avss bf2_nor2

* write enables, active low
XG0 wr_e_ab en pp chop avdd avss bf2_nand3
XG1 wr_e_ba en pp chopb avdd avss bf2_nand3
XG2 wr_o_ab en ppb chop avdd avss bf2_nand3
XG3 wr_o_ba en ppb chopb avdd avss bf2_nand3

* release dummy enables, high while a plate is written
XG11 wd_e wr_e_ab wr_e_ba avdd avss bf2_nand2
XG12 wd_o wr_o_ab wr_o_ba avdd avss bf2_nand2

* stack enables, early on the comparator side and late on the DAC side, as in BF1
XG4 stk_ob pp stk avdd avss bf2_nand2
XG5 stk_eb ppb stk avdd avss bf2_nand2
XG6 stkn_ob pp stkn avdd avss bf2_nand2
XG7 stkn_eb ppb stkn avdd avss bf2_nand2
XI5 stk_o stk_ob avdd avss bf2_inv
XI6 stk_e stk_eb avdd avss bf2_inv
XI7 stkn_o stkn_ob avdd avss bf2_inv
XI8 stkn_e stkn_eb avdd avss bf2_inv

* input choppers, both gates on the comparator nodes
* W/L 1/0.13: 3 to 9 kohm at VCM at ss into one follower gate, little channel charge
XN0 ga conn_ab p_cmp avss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XN1 gb conn_ab n_cmp avss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XN2 ga conn_ba n_cmp avss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XN3 gb conn_ba p_cmp avss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* gate park at VCM
* W/L 1/0.13: the chopper's size
XQ0 ga park vcm avss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XQ1 gb park vcm avss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* followers
XHA avdd avss ga oa xa xa ibias vhold ten_late bf2_half
XHB avdd avss gb ob xb xb ibias vhold ten_late bf2_half

* integration capacitors
* cmim 25.8 x 25.8: 1 pF, equal to C1, so that both comparator inputs see the same stack in either
* flip state. The top plate is on the DAC side, which floats during the common-mode step.
XCO o_b o_a cap_cmim w=25.8u l=25.8u
XCE e_a e_b cap_cmim w=25.8u l=25.8u

* write switches
* W/L 3/0.13: about 0.8 kohm, part of the series resistance that keeps the follower loop stable with
* 1 pF a side. At 6/0.13 the closed-loop step of the drawn core gave 39 deg at ff.
XW0 e_b wr_e_ab oa avdd sg13_lv_pmos w=3u l=0.13u ng=2 as=0.57p ad=0.51p ps=5.28u pd=3.76u
XW1 e_a wr_e_ab ob avdd sg13_lv_pmos w=3u l=0.13u ng=2 as=0.57p ad=0.51p ps=5.28u pd=3.76u
XW2 e_b wr_e_ba ob avdd sg13_lv_pmos w=3u l=0.13u ng=2 as=0.57p ad=0.51p ps=5.28u pd=3.76u
XW3 e_a wr_e_ba oa avdd sg13_lv_pmos w=3u l=0.13u ng=2 as=0.57p ad=0.51p ps=5.28u pd=3.76u
XW4 o_b wr_o_ab oa avdd sg13_lv_pmos w=3u l=0.13u ng=2 as=0.57p ad=0.51p ps=5.28u pd=3.76u
XW5 o_a wr_o_ab ob avdd sg13_lv_pmos w=3u l=0.13u ng=2 as=0.57p ad=0.51p ps=5.28u pd=3.76u
XW6 o_b wr_o_ba ob avdd sg13_lv_pmos w=3u l=0.13u ng=2 as=0.57p ad=0.51p ps=5.28u pd=3.76u
XW7 o_a wr_o_ba oa avdd sg13_lv_pmos w=3u l=0.13u ng=2 as=0.57p ad=0.51p ps=5.28u pd=3.76u

* write release dummies
* W/L 1.5/0.13, half the write switch, source and drain on the plate. Each turns on as its plate's write switch
* opens and takes back the channel charge that the switch leaves on the plate, which follows the
* output level and would act as a gain error that moves with the supply.
XWD0 e_a wd_e e_a avdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XWD1 e_b wd_e e_b avdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XWD2 o_a wd_o o_a avdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XWD3 o_b wd_o o_b avdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u

* comparator-side plate balance
* W/L 1/0.5 PMOS gate capacitor to avdd, about 8 fF in inversion at the plates' level. BF1's
* comparator-side plates carry larger write switches and dummies and longer wiring than these, and
* the plates meet on opposite comparator inputs in each flip state, so the difference reaches the
* threshold as an fs/2 term.
XBAL0 avdd o_a avdd avdd sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XBAL1 avdd e_b avdd avdd sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* stack switches, C_o on the N side and C_e on the P side
* DAC side W/L 4/1: long channel, the top plates swing to VCM + 0.45 V and still conduct at ss
XS0 o_b stk_o n_top avss sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XS2 e_a stk_e p_top avss sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* comparator side W/L 2/0.5: as in BF1
XS1 o_a stkn_o n_cmp avss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XS3 e_b stkn_e p_cmp avss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* clear switches
* minimum length, so they leak little at 85 C when off
XK0 o_a clr o_b avss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XK1 o_a clrb o_b avdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XK2 e_a clr e_b avss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XK3 e_a clrb e_b avdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends bf2

.subckt bf2_half avdd avss in out xd xg ibias vhold en
* W/L 12/0.5 x4: 20 uA at 1.7 uA/um, the BF1 input density, so that vhold is BF2's operating level too.
* Its gates load both comparator nodes, so BF2 runs at half the BF1 current.
XM1 xd in out out sg13_lv_pmos w=12u l=0.5u ng=4 as=2.55p ad=2.04p ps=16.7u pd=13.36u
* W/L 1/0.13 x4: 20 uA/um, the BF1 feedback density
XM2 out xg avdd avdd sg13_lv_pmos w=1u l=0.13u ng=4 as=0.21p ad=0.17p ps=2.95u pd=2.36u
* W/L 8/2: twice the reference diode, 20 uA
XM3 sink ibias avss avss sg13_lv_nmos w=8u l=2u ng=2 as=1.36p ad=1.36p ps=9.36u pd=9.36u
* W/L 2/0.13: enable, turns the tail off outside the integration phase
XM4 xd en sink avss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* W/L 4/2 gate capacitor, about 0.1 pF in inversion: the dominant pole of the loop
XC0 avdd xd avdd avdd sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* hold at the operating level while disabled
* W/L 0.5/0.13: on only with the follower off, as in BF1
XH1 out en vhold avdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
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

.subckt bf2_nor2 y a b avdd avss
XP0 n1 a avdd avdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XP1 y b n1 avdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XN0 y a avss avss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XN1 y b avss avss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends bf2_nor2
