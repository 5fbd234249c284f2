* nssar bias tree
.subckt bias avdd avss iref vcm vhold ibias1 ibias2 en

* reference diode, low-voltage cascode
* W/L 4/2 x2: 10 uA at about 0.45 V, gate line for every tail
XN0 nref iref avss avss sg13_lv_nmos w=4u l=2u ng=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* W/L 4/0.5: cascode, holds the diode's drain near the tails' drain level
XC0 iref ncas nref avss sg13_lv_nmos w=4u l=0.5u ng=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* cascode gate
* W/L 0.5/4: weak device at 1.25 uA, about one overdrive above the cascodes' gate-source voltage
XN9 ncas ncas avss avss sg13_lv_nmos w=0.5u l=8u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* PMOS gate line
* W/L 0.5/2: 1.25 uA out of the reference. No cascode here, because this branch starts the
* cascode gate and a cascode would give the tree a state with no current.
XN5 pb iref avss avss sg13_lv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* W/L 1/1: PMOS diode for the cascode gate and the loop amplifier's tail
XP5 pb pb avdd avdd sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP6 ncas pb avdd avdd sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* replica follower half at 1/8 of BF1, inside the VCM loop
* W/L 3/0.5: one finger of the BF1 input device, 5 uA
XR1 xr vcm vrep vrep sg13_lv_pmos w=3u l=0.5u as=1.02p ad=1.02p ps=6.68u pd=6.68u
* W/L 0.25/0.13: one finger of the BF1 feedback device, 5 uA
XR2 vrep xr avdd avdd sg13_lv_pmos w=0.25u l=0.13u as=0.085p ad=0.085p ps=1.18u pd=1.18u
* W/L 2/2: half the reference, 5 uA. Not cascoded, so that it sits at the same drain voltage
* as the BF tails and the replica keeps their current density.
XN1 xr iref avss avss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* W/L 2/2 gate capacitor: dominant pole of the replica loop
XK1 avdd xr avdd avdd sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* saturation sense
* W/L 1/0.13 x4: feedback-device fingers at 1/32 of their density. The VSG difference to the
* replica's feedback device is its VDSsat plus about 50 mV, and tracks it over the corners.
XS1 sense sense vrep vrep sg13_lv_pmos w=1u l=0.13u ng=4 as=0.255p ad=0.17p ps=3.54u pd=2.36u
* W/L 0.5/4 and cascode: 0.6 uA
XN2 n2 iref avss avss sg13_lv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XC2 sense ncas n2 avss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* loop amplifier, drives VCM until the sense node meets the replica's feedback gate
* W/L 1/1: 1.25 uA tail
XP7 tail pb avdd avdd sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* W/L 4/1: weak inversion, low offset
XA1 da xr tail tail sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XA2 vcm sense tail tail sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* W/L 1/2: mirror load
XA3 da da avss avss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XA4 vcm da avss avss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* cmim 36.5 x 36.5: 2 pF, dominant pole of the VCM loop, holds VCM against top-plate resets
XCV vcm avss cap_cmim w=36.5u l=36.5u

* hold level from its own replica half, outside the VCM loop
* The four held follower halves leak into vhold, about 1 uA each at 85 C. On the replica inside the
* loop that leak moved VCM, so the hold line has a follower of its own, whose feedback device sinks
* the leak and whose input device alone sets the level.
* W/L 6/0.5 x2: two fingers of the BF1 input device, 10 uA, so vhold is the followers' source level
XR3 xh vcm vhold vhold sg13_lv_pmos w=6u l=0.5u ng=2 as=1.53p ad=1.02p ps=9.9u pd=6.68u
* W/L 0.5/0.13 x2: two fingers of the BF1 feedback device; it keeps 6 uA with the four halves' leak
XR4 vhold xh avdd avdd sg13_lv_pmos w=0.5u l=0.13u ng=2 as=0.1275p ad=0.085p ps=1.77u pd=1.18u
* W/L 4/2 x2: the reference diode's size, 10 uA, more than twice the halves' leak at ff hot
XN8 xh iref avss avss sg13_lv_nmos w=4u l=2u ng=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* W/L 2/2 gate capacitor: dominant pole of the hold follower, as on the VCM replica
XK2 avdd xh avdd avdd sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* tail gating
* Transmission gates W/L 8/0.13: at enable each tail leaves triode and returns part of its channel
* charge to its gate line, and at ss a 1/0.13 gate took 30 ns to pull ibias1 back (bf1_settle
* bench); at 8/0.13 the reference diode holds the line within the fast phase.
XI0 enb en avdd avss bias_inv
XN3 iref en ibias1 avss sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XP3 iref enb ibias1 avdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XN4 ibias1 enb avss avss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XN6 iref en ibias2 avss sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XP4 iref enb ibias2 avdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XN7 ibias2 enb avss avss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* estimated wire load
Cw0 iref avss 10f
Cw1 vcm avss 20f
Cw2 vhold avss 20f
.ends bias

.subckt bias_inv y a avdd avss
XP y a avdd avdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XN y a avss avss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends bias_inv
