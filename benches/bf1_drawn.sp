BF1 drawn core gain
.param vd=0.02

* supplies, and VCM, the hold level and the tail bias from the bias tree
* The bias tree is not drawn, so the deck includes its schematic. Listed as a cell of the
* configuration without a layout, it would hold the row to the schematic.
Vdd avdd 0 {vdd}
Iref avdd iref 10u
Rref avdd iref 10meg
.include cells/bias.spice
XB avdd 0 iref vcm vhold ibias1 ibias2 avdd bias

* DAC top plates: 1.62 pF each, reset to VCM, then stepped from their bottom plates
XTP p_top tp_reset vcm 0 sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XTN n_top tp_reset vcm 0 sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
CTP p_top pbot 1.62p
CTN n_top nbot 1.62p
Vpb pbot_s 0 pwl(0 {vdd/2} 30n {vdd/2} 30.1n {vdd/2+vd/2*1.0194})
Vnb nbot_s 0 pwl(0 {vdd/2} 30n {vdd/2} 30.1n {vdd/2-vd/2*1.0194})
Rpb pbot_s pbot 200
Rnb nbot_s nbot 200

* comparator input load
CCP p_cmp 0 15f
CCN n_cmp 0 15f

* controls, 100 ps edges through 200 ohm
Vtr tr_s 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)
Rtr tr_s tp_reset 200
Vclr clr_s 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)
Rclr clr_s clr 200
Vten ten_s 0 pwl(0 0 50n 0 50.1n {vdd} 143.75n {vdd} 143.85n 0)
Rten ten_s ten 200
Ven en_s 0 pwl(0 0 81.25n 0 81.35n {vdd} 143.75n {vdd} 143.85n 0)
Ren en_s en 200
Vfa fa_s 0 pwl(0 0 81.25n 0 81.35n {vdd} 112.5n {vdd} 112.6n 0)
Rfa fa_s fast 200
Vpp pp 0 {vdd}
Vch chop 0 {vdd}

XDUT avdd 0 p_top n_top p_cmp n_cmp ibias1 vhold vcm ten en fast pp chop clr avdd avdd 0 bf1

.control
set num_threads=1
save xdut.e_a xdut.e_b p_cmp n_top

* gain from a positive and a negative step
let vo = vector(2)
let vi = vector(2)
let s = 0
while s < 2
  if s = 0
    alterparam vd = 0.02
  else
    alterparam vd = -0.02
  end
  reset
  tran 0.05n 160n
  let dvout = v(xdut.e_b)-v(xdut.e_a)
  let dvin = v(p_cmp)-v(n_top)
  meas tran vout find dvout at=155n
  meas tran vin find dvin at=143n
  let vo[s] = vout
  let vi[s] = vin
  echo "step $&s: in $&vin V, out $&vout V"
  let s = s + 1
end
let g = (vo[0]-vo[1])/(vi[0]-vi[1])
echo "gain = $&g"
.endc
.end
