* Capacitor DAC, one side

* Unit capacitor and binary tree
.subckt dac_unit1 top plate
xc top plate cap_cmim w=2u l=2u
.ends dac_unit1

.subckt dac_unit2 top plate
x1 top plate dac_unit1
x2 top plate dac_unit1
.ends dac_unit2

.subckt dac_unit4 top plate
x1 top plate dac_unit2
x2 top plate dac_unit2
.ends dac_unit4

.subckt dac_unit8 top plate
x1 top plate dac_unit4
x2 top plate dac_unit4
.ends dac_unit8

.subckt dac_unit16 top plate
x1 top plate dac_unit8
x2 top plate dac_unit8
.ends dac_unit16

.subckt dac_unit32 top plate
x1 top plate dac_unit16
x2 top plate dac_unit16
.ends dac_unit32

.subckt dac_unit64 top plate
x1 top plate dac_unit32
x2 top plate dac_unit32
.ends dac_unit64

.subckt dac_unit128 top plate
x1 top plate dac_unit64
x2 top plate dac_unit64
.ends dac_unit128

* Inverter
.subckt dac_inv avdd avss in out wn=0.15u wp=0.3u
xn out in avss avss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*(wn+0.34e-6)} pd={2*(wn+0.34e-6)}
xp out in avdd avdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*(wp+0.34e-6)} pd={2*(wp+0.34e-6)}
.ends dac_inv

* Bit slice: input gate, driver and its logic
* Every size is set at the instance. The pull-up is gated by NAND(d, tgp) and the pull-down by NOR(d, tgn).
* A driver and the gate overlap for about one gate delay at each track edge, which is harmless because
* the top plate is either held by the reset switch or already open at those times.
.subckt dac_slice avdd avss vin plate d tgn tgp
+ wgn=0.15u lgn=0.3u wgp=0.15u lgp=0.3u wdn=0.15u wdp=0.15u wan=0.15u wap=0.15u won=0.15u wop=0.15u

* input transmission gate
xgn plate tgn vin avss sg13_lv_nmos w={wgn} l={lgn} as={wgn*0.34e-6} ad={wgn*0.34e-6} ps={2*(wgn+0.34e-6)} pd={2*(wgn+0.34e-6)}
xgp plate tgp vin avdd sg13_lv_pmos w={wgp} l={lgp} as={wgp*0.34e-6} ad={wgp*0.34e-6} ps={2*(wgp+0.34e-6)} pd={2*(wgp+0.34e-6)}

* plate driver
xdp plate up_b avdd avdd sg13_lv_pmos w={wdp} l=0.13u as={wdp*0.34e-6} ad={wdp*0.34e-6} ps={2*(wdp+0.34e-6)} pd={2*(wdp+0.34e-6)}
xdn plate down avss avss sg13_lv_nmos w={wdn} l=0.13u as={wdn*0.34e-6} ad={wdn*0.34e-6} ps={2*(wdn+0.34e-6)} pd={2*(wdn+0.34e-6)}

* up_b = NAND(d, tgp)
xap1 up_b d avdd avdd sg13_lv_pmos w={wap} l=0.13u as={wap*0.34e-6} ad={wap*0.34e-6} ps={2*(wap+0.34e-6)} pd={2*(wap+0.34e-6)}
xap2 up_b tgp avdd avdd sg13_lv_pmos w={wap} l=0.13u as={wap*0.34e-6} ad={wap*0.34e-6} ps={2*(wap+0.34e-6)} pd={2*(wap+0.34e-6)}
xan1 up_b d nand_mid avss sg13_lv_nmos w={wan} l=0.13u as={wan*0.34e-6} ad={wan*0.34e-6} ps={2*(wan+0.34e-6)} pd={2*(wan+0.34e-6)}
xan2 nand_mid tgp avss avss sg13_lv_nmos w={wan} l=0.13u as={wan*0.34e-6} ad={wan*0.34e-6} ps={2*(wan+0.34e-6)} pd={2*(wan+0.34e-6)}

* down = NOR(d, tgn)
xop1 nor_mid d avdd avdd sg13_lv_pmos w={wop} l=0.13u as={wop*0.34e-6} ad={wop*0.34e-6} ps={2*(wop+0.34e-6)} pd={2*(wop+0.34e-6)}
xop2 down tgn nor_mid avdd sg13_lv_pmos w={wop} l=0.13u as={wop*0.34e-6} ad={wop*0.34e-6} ps={2*(wop+0.34e-6)} pd={2*(wop+0.34e-6)}
xon1 down d avss avss sg13_lv_nmos w={won} l=0.13u as={won*0.34e-6} ad={won*0.34e-6} ps={2*(won+0.34e-6)} pd={2*(won+0.34e-6)}
xon2 down tgn avss avss sg13_lv_nmos w={won} l=0.13u as={won*0.34e-6} ad={won*0.34e-6} ps={2*(won+0.34e-6)} pd={2*(won+0.34e-6)}
.ends dac_slice

.subckt dac avdd avss vin top vcm track tp_reset term d7 d6 d5 d4 d3 d2 d1 d0

* Capacitor array
xc7 top plate7 dac_unit128
xc6 top plate6 dac_unit64
xc5 top plate5 dac_unit32
xc4 top plate4 dac_unit16
xc3 top plate3 dac_unit8
xc2 top plate2 dac_unit4
xc1 top plate1 dac_unit2
xc0 top plate0 dac_unit1
xcterm top plate_term dac_unit1

* Local track controls
* track_b input 0.6/1.2: a few fF on the phases line
* tgn 2/4 and tgp 3/6: about 110 and 160 fF of gates, edges 90 to 140 ps at ss
xtrack_b avdd avss track track_b dac_inv wn=0.6u wp=1.2u
xtgn avdd avss track_b tgn dac_inv wn=2u wp=4u
xtgp avdd avss tgn tgp dac_inv wn=3u wp=6u

* Bit slices
* Gates W/L 8/0.3 and 12.8/0.3 for the MSB, halved per bit: 0.9 kohm for all gates at ss, worst near 0.6 V.
* L = 0.3u gives the least gate area for that resistance, and its lower threshold closes the mid-supply gap.
* Bits 1 and 0 keep the W/L ratio with minimum width and a longer channel.
* Drivers N 4u and P 10u for the MSB (about 250 ohm each at ss), halved per bit down to minimum.
* NAND and NOR turn the driver gates in about 100 ps at ss.
xbit7 avdd avss vin plate7 d7 tgn tgp dac_slice wgn=8u lgn=0.3u wgp=12.8u lgp=0.3u wdn=4u wdp=10u wan=2u wap=1u won=0.5u wop=2u
xbit6 avdd avss vin plate6 d6 tgn tgp dac_slice wgn=4u lgn=0.3u wgp=6.4u lgp=0.3u wdn=2u wdp=5u wan=1u wap=0.5u won=0.3u wop=1u
xbit5 avdd avss vin plate5 d5 tgn tgp dac_slice wgn=2u lgn=0.3u wgp=3.2u lgp=0.3u wdn=1u wdp=2.5u wan=0.5u wap=0.3u won=0.15u wop=0.5u
xbit4 avdd avss vin plate4 d4 tgn tgp dac_slice wgn=1u lgn=0.3u wgp=1.6u lgp=0.3u wdn=0.5u wdp=1.2u wan=0.3u wap=0.15u won=0.15u wop=0.3u
xbit3 avdd avss vin plate3 d3 tgn tgp dac_slice wgn=0.5u lgn=0.3u wgp=0.8u lgp=0.3u wdn=0.3u wdp=0.6u
xbit2 avdd avss vin plate2 d2 tgn tgp dac_slice wgn=0.25u lgn=0.3u wgp=0.4u lgp=0.3u wdn=0.15u wdp=0.3u
xbit1 avdd avss vin plate1 d1 tgn tgp dac_slice wgn=0.15u lgn=0.36u wgp=0.2u lgp=0.3u
xbit0 avdd avss vin plate0 d0 tgn tgp dac_slice wgn=0.15u lgn=0.72u wgp=0.15u lgp=0.45u
xterm avdd avss vin plate_term term tgn tgp dac_slice wgn=0.15u lgn=0.72u wgp=0.15u lgp=0.45u

* Top-plate reset
* W/L 16/0.13, ng=4: 300 to 550 ohm at ss for vcm 0.34 to 0.4 V, 40 pA off at ff, 85 C
xtp_reset_b avdd avss tp_reset tp_reset_b dac_inv wn=0.6u wp=1.2u
xreset_gate avdd avss tp_reset_b reset_gate dac_inv wn=1.5u wp=3u
xreset top reset_gate vcm avss sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u

* estimated wire load
cw_top top avss 20f
cw_plate7 plate7 avss 8f
cw_plate6 plate6 avss 5f
cw_plate5 plate5 avss 3f
cw_plate4 plate4 avss 2f
cw_plate3 plate3 avss 2f
cw_plate2 plate2 avss 2f
cw_plate1 plate1 avss 2f
cw_plate0 plate0 avss 2f
cw_plate_term plate_term avss 2f
cw_tgn tgn avss 10f
cw_tgp tgp avss 10f
.ends dac
