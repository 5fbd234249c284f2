* nssar first integrator buffer BF1
.subckt bf1 avdd avss p_top n_top p_cmp n_cmp ibias vhold vcm ten en fast pp chop clr stk stkn cres

* local complements
XI0 ppb pp avdd avss bf1_inv
XI1 chopb chop avdd avss bf1_inv
XI2 fastb fast avdd avss bf1_inv
XI3 clrb clr avdd avss bf1_inv
XI4 cresb cres avdd avss bf1_inv

* follower enable, late
* The followers start one cycle ahead of the write, on ten, with their gates parked at VCM, so that
* their start-up charge goes to vcm and not to a floating node that a buffer or the comparator reads.
* They turn off and go to their hold level only after the write switches have opened, because a
* follower output that moves first is copied onto both plates of the written capacitor.
XI14 ten_b1 ten avdd avss bf1_inv
XI15 ten_d1 ten_b1 avdd avss bf1_inv
XI16 ten_b2 ten_d1 avdd avss bf1_inv
XI17 ten_late ten_b2 avdd avss bf1_inv

* gate connection, break before make
* The choppers close only once en_late has risen and open as soon as en falls, and the park
* switches close only when both en and en_late are low, so a read node never meets vcm.
XI10 en_b1 en avdd avss bf1_inv
XI11 en_d1 en_b1 avdd avss bf1_inv
XI12 en_b2 en_d1 avdd avss bf1_inv
XI13 en_late en_b2 avdd avss bf1_inv
XG8 conn_ab_b en en_late chop avdd avss bf1_nand3
XG9 conn_ba_b en en_late chopb avdd avss bf1_nand3
XI18 conn_ab conn_ab_b avdd avss bf1_inv
XI19 conn_ba conn_ba_b avdd avss bf1_inv
XG10 park en en_late avdd avss bf1_nor2

* write enables, active low
XG0 wr_e_ab en pp chop avdd avss bf1_nand3
XG1 wr_e_ba en pp chopb avdd avss bf1_nand3
XG2 wr_o_ab en ppb chop avdd avss bf1_nand3
XG3 wr_o_ba en ppb chopb avdd avss bf1_nand3

* release dummy enables, high while a plate is written
XG11 wd_e wr_e_ab wr_e_ba avdd avss bf1_nand2
XG12 wd_o wr_o_ab wr_o_ba avdd avss bf1_nand2

* stack enables
* Each capacitor joins its comparator node on the early edge (stkn), while that node is still tied
* to its top plate and held, and its DAC plate follows on the late edge (stk). The channel charge of
* the comparator-side switch and the common-mode step then go to held nodes, and only the DAC plate's
* own parasitic keeps a share of the step.
XG4 stk_ob pp stk avdd avss bf1_nand2
XG5 stk_eb ppb stk avdd avss bf1_nand2
XG6 stkn_eb ppb stkn avdd avss bf1_nand2
XG7 stkn_ob pp stkn avdd avss bf1_nand2
XI5 stk_o stk_ob avdd avss bf1_inv
XI6 stk_e stk_eb avdd avss bf1_inv
XI7 stkn_e stkn_eb avdd avss bf1_inv
XI8 stkn_o stkn_ob avdd avss bf1_inv

* input choppers
* W/L 1/0.13: 3 to 9 kohm at VCM at ss into one follower gate, little channel charge
XN0 ga conn_ab p_cmp avss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XN1 gb conn_ab n_top avss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XN2 ga conn_ba n_cmp avss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XN3 gb conn_ba p_top avss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* gate park at VCM
* W/L 1/0.13: the same switch as the chopper, so the gate sits at the read nodes' level when the
* chopper closes
XQ0 ga park vcm avss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XQ1 gb park vcm avss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* followers with their series resistors
XHA avdd avss ga oa xa xa ibias vhold ten_late fastb bf1_half
XHB avdd avss gb ob xb xb ibias vhold ten_late fastb bf1_half

* integration capacitors
* cmim 25.8 x 25.8: 1 pF, the top plate on the DAC side, because that plate floats during the step
XCO o_a o_b cap_cmim w=25.8u l=25.8u
XCE e_b e_a cap_cmim w=25.8u l=25.8u

* write switches
* W/L 8/0.13: about 0.3 kohm at avdd - 0.2 V
XW0 e_b wr_e_ab oa avdd sg13_lv_pmos w=8u l=0.13u ng=2 as=1.52p ad=1.36p ps=10.28u pd=8.76u
XW1 e_a wr_e_ab ob avdd sg13_lv_pmos w=8u l=0.13u ng=2 as=1.52p ad=1.36p ps=10.28u pd=8.76u
XW2 e_b wr_e_ba ob avdd sg13_lv_pmos w=8u l=0.13u ng=2 as=1.52p ad=1.36p ps=10.28u pd=8.76u
XW3 e_a wr_e_ba oa avdd sg13_lv_pmos w=8u l=0.13u ng=2 as=1.52p ad=1.36p ps=10.28u pd=8.76u
XW4 o_b wr_o_ab oa avdd sg13_lv_pmos w=8u l=0.13u ng=2 as=1.52p ad=1.36p ps=10.28u pd=8.76u
XW5 o_a wr_o_ab ob avdd sg13_lv_pmos w=8u l=0.13u ng=2 as=1.52p ad=1.36p ps=10.28u pd=8.76u
XW6 o_b wr_o_ba ob avdd sg13_lv_pmos w=8u l=0.13u ng=2 as=1.52p ad=1.36p ps=10.28u pd=8.76u
XW7 o_a wr_o_ba oa avdd sg13_lv_pmos w=8u l=0.13u ng=2 as=1.52p ad=1.36p ps=10.28u pd=8.76u

* write release dummies
* W/L 4/0.13, half the write switch, source and drain on the plate. Each turns on as its plate's write switch
* opens and takes back the channel charge that the switch leaves on the plate, which follows the
* output level and would act as a gain error that moves with the supply.
XWD0 e_a wd_e e_a avdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XWD1 e_b wd_e e_b avdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XWD2 o_a wd_o o_a avdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XWD3 o_b wd_o o_b avdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* stack switches, C_o on the P side and C_e on the N side
* DAC side W/L 4/1: long channel, the top plates swing to VCM + 0.45 V and still conduct at ss
XS0 o_a stk_o p_top avss sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XS2 e_b stk_e n_top avss sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* comparator side W/L 2/0.5: a quarter of the 4/1 channel on the comparator node, whose capacitance sets
* the stacking loss. At 2/0.13 the switch stopped conducting at ss once an MSB step lifted the node,
* and 3.4 LSB were still missing half a cycle later (stack_step bench); at 2/0.5, 0.22 LSB.
XS1 o_b stkn_o p_cmp avss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XS3 e_a stkn_e n_cmp avss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* comparator-node reset in the swap window, to the top plates held at VCM
* W/L 1/0.13: 0.1 pF settles well inside the 3 ns pulse
XR1 p_cmp cres p_top avss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XR2 n_cmp cres n_top avss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* half-size dummies for the half of the reset charge that stays on the comparator node
XD5 p_cmp cresb p_cmp avss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XD6 n_cmp cresb n_cmp avss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* clear switches
* minimum length, so they leak little at 85 C when off
XK0 o_a clr o_b avss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XK1 o_a clrb o_b avdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XK2 e_a clr e_b avss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XK3 e_a clrb e_b avdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends bf1

.subckt bf1_half avdd avss in out xd xg ibias vhold en fastb
* W/L 24/0.5 x8: 40 uA at 1.7 uA/um, eight times the replica's input device. Weak inversion keeps its
* VDSsat near 0.19 V at ff, and its gm settles the step within 60 ns at ss (half the width took 77 ns).
XM1 xd in raw raw sg13_lv_pmos w=24u l=0.5u ng=8 as=5.1p ad=4.08p ps=33.4u pd=26.7u
* W/L 2/0.13 x8: 20 uA/um, eight fingers of the replica's feedback device; short, so its VSG comes
* from threshold and leaves the input device its VDSsat at ff, while the tail keeps 0.27 V at ss
XM2 raw xg avdd avdd sg13_lv_pmos w=2u l=0.13u ng=8 as=0.425p ad=0.34p ps=5.9u pd=4.72u
* W/L 16/2: four times the reference diode, 40 uA
XM3 sink ibias avss avss sg13_lv_nmos w=16u l=2u ng=4 as=2.72p ad=2.72p ps=19.36u pd=19.36u
* W/L 4/0.13: enable, turns the tail off outside the integration phase; at 2 um its drop left the
* tail 12 mV short of its VDSsat plus 50 mV at ss
XM4 xd en sink avss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* W/L 4/2 gate capacitor, about 0.1 pF in inversion: sets the loop's dominant pole, because the common mode has no
* other load. A cap_cmim here made ngspice stop with a timestep too small at every enable edge.
XC0 avdd xd avdd avdd sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* series resistor, bypassed in the fast phase
* rppd 1/19: 5 kohm, with 2 pF a side gives 10 ns and limits the noise bandwidth
XR0 raw out avss rppd w=1u l=19u
* W/L 4/0.13: about 0.6 kohm, part of the fast-phase series resistance that keeps the loop stable
XP0 raw fastb out avdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* hold at the operating level while disabled
* W/L 0.5/0.13: on only with the follower off. The off write switches then see a reverse VSG of
* VSD(feedback), and the source does not move at enable.
XH0 raw en vhold avdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XH1 out en vhold avdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends bf1_half

.subckt bf1_inv y a avdd avss
XP y a avdd avdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XN y a avss avss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends bf1_inv

.subckt bf1_nand3 y a b c avdd avss
XP0 y a avdd avdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP1 y b avdd avdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP2 y c avdd avdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XN0 y a n1 avss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XN1 n1 b n2 avss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XN2 n2 c avss avss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
.ends bf1_nand3

.subckt bf1_nor2 y a b avdd avss
XP0 n1 a avdd avdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XP1 y b n1 avdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XN0 y a avss avss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XN1 y b avss avss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends bf1_nor2

.subckt bf1_nand2 y a b avdd avss
XP0 y a avdd avdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP1 y b avdd avdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XN0 y a n1 avss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XN1 n1 b avss avss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends bf1_nand2
