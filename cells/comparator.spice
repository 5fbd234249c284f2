* StrongARM comparator with SR latch

.subckt comparator avdd avss inp inn clk en outp outn

* Gate the clock with en
* W 1: minimum NAND, 70 ps per stage up to the drive inverter, tables ss inverter
xgate_p1 gate_bar clk avdd avdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xgate_p2 gate_bar en avdd avdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xgate_n1 gate_bar clk gate_stack avss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xgate_n2 gate_stack en avss avss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* Wp/Wn 2/1: twice the minimum inverter, a fanout of two into the drive inverter
xgate_buffer_p gate gate_bar avdd avdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xgate_buffer_n gate gate_bar avss avss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* Wp/Wn 4/2: four times the minimum inverter for the 17 fF of tail and clear gates, tables ss inverter
xdrive_p clock_bar gate avdd avdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdrive_n clock_bar gate avss avss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Tail and input pair
* W/L 8/0.13: 60 mV drop at the 250 uA start of evaluation, transient tt
xtail tail clock_bar avdd avdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
* Each input drives the opposite side, because the lower input conducts more and must make the other side win.
* W/L 8/0.13: gm/ID 10 at VSG 0.7 (VCM 0.34 V), 14 uA/um, 13 fF at the input, tables ss
xinput_p drain_n inp tail avdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xinput_n drain_p inn tail avdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
* 31 fF per side: about twice the node's own capacitance, for 0.47 mV rms of input noise at ff (gamma 1)
xintegrate_p drain_p avss cap_cmim w=4.5u l=4.5u
xintegrate_n drain_n avss cap_cmim w=4.5u l=4.5u

* Regenerative latch
* W/L 2/0.13: fT 15 GHz at VSG 0.7, tables ss
xcross_p1 latch_p latch_n drain_p avdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcross_p2 latch_n latch_p drain_n avdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* W/L 2/0.13: 36 uA/um at VGS 0.7, tables ss
xcross_n1 latch_p latch_n avss avss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcross_n2 latch_n latch_p avss avss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Reset every internal node low
* W 0.5: 1.7 kohm near avss, clears 40 fF in well under 1 ns, tables ss switch
xclear_1 drain_p clock_bar avss avss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xclear_2 drain_n clock_bar avss avss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xclear_3 latch_p clock_bar avss avss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xclear_4 latch_n clock_bar avss avss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Invert the latch nodes into active-low set and reset
* Wp/Wn 1/0.5: minimum inverter, so each latch node carries the same 2 fF
xsense_p1 set_bar latch_p avdd avdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsense_n1 set_bar latch_p avss avss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsense_p2 reset_bar latch_n avdd avdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsense_n2 reset_bar latch_n avss avss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Hold the decision in a NAND SR latch
* W 1: minimum NAND, it only drives the output inverters
xhold_p1 held set_bar avdd avdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xhold_p2 held held_bar avdd avdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xhold_n1 held set_bar hold_stack_1 avss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xhold_n2 hold_stack_1 held_bar avss avss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xhold_p3 held_bar reset_bar avdd avdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xhold_p4 held_bar held avdd avdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xhold_n3 held_bar reset_bar hold_stack_2 avss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xhold_n4 hold_stack_2 held avss avss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Buffer the outputs
* Wn/Wp 1/2: twice the minimum inverter, under 70 ps into 5 fF, tables ss inverter
xout_p1 outp held_bar avdd avdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xout_n1 outp held_bar avss avss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xout_p2 outn held avdd avdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xout_n2 outn held avss avss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends comparator
