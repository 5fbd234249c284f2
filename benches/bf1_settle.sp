BF1 two-phase settling of a 100 mV step
.param vs={vdd}
.param vd=0.1
.csparam vdd={vdd}

* supplies and reference
Vdd avdd 0 {vs}
Iref avdd iref 10u
Rref avdd iref 10meg
XB avdd 0 iref vcm vhold ibias1 ibias2 avdd bias

* DAC top plates: 1.62 pF each, reset to VCM, then stepped from their bottom plates
XTP p_top tp_reset vcm 0 sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XTN n_top tp_reset vcm 0 sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
CTP p_top pbot 1.62p
CTN n_top nbot 1.62p
Vpb pbot_s 0 pwl(0 {vs/2} 30n {vs/2} 30.1n {vs/2+vd/2*1.18})
Vnb nbot_s 0 pwl(0 {vs/2} 30n {vs/2} 30.1n {vs/2-vd/2*1.18})
Rpb pbot_s pbot 200
Rnb nbot_s nbot 200
* comparator input load
CCP p_cmp 0 15f
CCN n_cmp 0 15f

* controls, 100 ps edges through 200 ohm
Vtr tr_s 0 pwl(0 {vs} 20n {vs} 20.1n 0)
Rtr tr_s tp_reset 200
Vclr clr_s 0 pwl(0 {vs} 20n {vs} 20.1n 0)
Rclr clr_s clr 200
* followers start with the integration phase, one cycle ahead of the write, with their gates parked
Vten ten_s 0 pwl(0 0 50n 0 50.1n {vs} 143.75n {vs} 143.85n 0)
Rten ten_s ten 200
Ven en_s 0 pwl(0 0 81.25n 0 81.35n {vs} 143.75n {vs} 143.85n 0)
Ren en_s en 200
Vfa fa_s 0 pwl(0 0 81.25n 0 81.35n {vs} 112.5n {vs} 112.6n 0)
Rfa fa_s fast 200
Vpp pp 0 {vs}
Vch chop 0 {vs}

XDUT avdd 0 p_top n_top p_cmp n_cmp ibias1 vhold vcm ten en fast pp chop clr avdd avdd 0 bf1

.control
set num_threads=1
save xdut.e_a xdut.e_b
tran 0.02n 160n
let dv = v(xdut.e_b)-v(xdut.e_a)
meas tran vfinal find dv at=143.5n
meas tran vstart find dv at=80n
let step = abs(vfinal - vstart)
let err = abs(dv - vfinal)
let outside = (err gt 50u) * (time lt 143.5n)
let tl = maximum(time*outside)
let settle = (tl - 81.25n)*1e9
let step_mv = step*1000
let final_mv = vfinal*1000
echo "step_mv = $&step_mv"
echo "final_mv = $&final_mv"
echo "settle_ns = $&settle"
.endc
.end
