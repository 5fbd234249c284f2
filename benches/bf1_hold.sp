BF1 hold: droop of a written capacitor over 0.5 us
.csparam vdd={vdd}

* supplies and reference
Vdd avdd 0 {vdd}
Iref avdd iref 10u
Rref avdd iref 10meg
XB avdd 0 iref vcm vhold ibias1 ibias2 avdd bias

* DAC top plates, reset to VCM, then stepped by 100 mV from their bottom plates
XTP p_top tp_reset vcm 0 sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XTN n_top tp_reset vcm 0 sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
CTP p_top pbot 1.62p
CTN n_top nbot 1.62p
Vpb pbot_s 0 pwl(0 {vdd/2} 30n {vdd/2} 30.1n {vdd/2+0.059})
Vnb nbot_s 0 pwl(0 {vdd/2} 30n {vdd/2} 30.1n {vdd/2-0.059})
Rpb pbot_s pbot 200
Rnb nbot_s nbot 200
CCP p_cmp 0 15f
CCN n_cmp 0 15f

* write C_e1 in one integration phase, then hold it
Vtr tr_s 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)
Rtr tr_s tp_reset 200
Vclr clr_s 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)
Rclr clr_s clr 200
* followers start with the integration phase, one cycle ahead of the write, with their gates parked
Vten ten_s 0 pwl(0 0 50n 0 50.1n {vdd} 143.75n {vdd} 143.85n 0)
Rten ten_s ten 200
Ven en_s 0 pwl(0 0 81.25n 0 81.35n {vdd} 143.75n {vdd} 143.85n 0)
Ren en_s en 200
Vfa fa_s 0 pwl(0 0 81.25n 0 81.35n {vdd} 112.5n {vdd} 112.6n 0)
Rfa fa_s fast 200
* the written capacitor is stacked on the N side for the rest of the run
Vpp pp_s 0 pwl(0 {vdd} 145.5n {vdd} 145.6n 0)
Vch ch_s 0 pwl(0 {vdd} 145.5n {vdd} 145.6n 0)
Rpp pp_s pp 200
Rch ch_s chop 200
XDUT avdd 0 p_top n_top p_cmp n_cmp ibias1 vhold vcm ten en fast pp chop clr avdd avdd 0 bf1

* BF2 on the same enables, its inputs at VCM, so that four halves load the hold line as in the macro
XBF2 avdd 0 vcm vcm vcm vcm ibias2 vhold vcm ten en pp chop clr avdd avdd bf2

.control
set num_threads=1
set noinit
save xdut.e_a xdut.e_b
tran 0.1n 660n
let dv = v(xdut.e_b)-v(xdut.e_a)
meas tran v0 find dv at=160n
meas tran v1 find dv at=650n
let droop = abs(v1-v0)/(2*vdd/256)
let written = v0*1000
echo "written_mv = $&written"
echo "droop_lsb = $&droop"
.endc
.end
