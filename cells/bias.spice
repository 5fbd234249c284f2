* nssar bias tree
.subckt bias avdd avss iref vcm vhold ibias1 ibias2 en

* reference diode
* W/L 4/2 x2: 10 uA at about 0.45 V, gate line for every tail
XN0 iref iref avss avss sg13_lv_nmos w=4u l=2u ng=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* replica follower for VCM
* rppd 0.5/76: 40 kohm, 0.2 V at 5 uA, the feedback-device headroom
XR0 avdd vhold avss rppd w=0.5u l=76u
* W/L 1/0.5: the BF input device at the same 5 uA/um
XP0 vcm vcm vhold vhold sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* W/L 2/2: half of the reference, 5 uA
XN1 vcm iref avss avss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* cmim 36.5 x 36.5: 2 pF holds VCM against top-plate resets
XC0 vcm avss cap_cmim w=36.5u l=36.5u

* tail gating
XI0 enb en avdd avss bias_inv
XN2 iref en ibias1 avss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP2 iref enb ibias1 avdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XN3 ibias1 enb avss avss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XN4 iref en ibias2 avss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP4 iref enb ibias2 avdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XN5 ibias2 enb avss avss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* estimated wire load
Cw0 iref avss 10f
Cw1 vcm avss 20f
.ends bias

.subckt bias_inv y a avdd avss
XP y a avdd avdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XN y a avss avss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends bias_inv
