BF1 gain, supply step, loop phase margin and headroom
* supply step toward mid-range: up at the low supply, down otherwise
.param ks=1
.param vs={vdd*ks}
.param vd=0.02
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
Vpb pbot_s 0 pwl(0 {vs/2} 30n {vs/2} 30.1n {vs/2+vd/2*1.0194})
Vnb nbot_s 0 pwl(0 {vs/2} 30n {vs/2} 30.1n {vs/2-vd/2*1.0194})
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

* BF2 on the same enables, its inputs at VCM, so that four halves load the hold line as in the macro
XBF2 avdd 0 vcm vcm vcm vcm ibias2 vhold vcm ten en pp chop clr avdd avdd bf2

* loop break: fast and resistor phases, differential (2 pF a side) and common-mode loads
* The halves are bf1_half, the cell's schematic half by its own name, because a loop break cannot be
* placed inside the extracted core that stands in for the cell.
* The break is closed for the transients and opened by alter before the ac run.
Vac acin 0 dc 0 ac 1
XL1 avdd 0 vcm o1 xd1 xg1 ibias1 vhold avdd 0 bf1_half
XL2 avdd 0 vcm o2 xd2 xg2 ibias1 vhold avdd avdd bf1_half
XL3 avdd 0 vcm o3 xd3 xg3 ibias1 vhold avdd 0 bf1_half
XL4 avdd 0 vcm o4 xd4 xg4 ibias1 vhold avdd avdd bf1_half
Lb1 xd1 xg1 1e-12
Lb2 xd2 xg2 1e-12
Lb3 xd3 xg3 1e-12
Lb4 xd4 xg4 1e-12
Cb1 acin xg1 1e-18
Cb2 acin xg2 1e-18
Cb3 acin xg3 1e-18
Cb4 acin xg4 1e-18
* write switch on, as in the cell
XW1 w1 0 o1 avdd sg13_lv_pmos w=8u l=0.13u ng=2 as=1.52p ad=1.36p ps=10.28u pd=8.76u
XW2 w2 0 o2 avdd sg13_lv_pmos w=8u l=0.13u ng=2 as=1.52p ad=1.36p ps=10.28u pd=8.76u
XW3 w3 0 o3 avdd sg13_lv_pmos w=8u l=0.13u ng=2 as=1.52p ad=1.36p ps=10.28u pd=8.76u
XW4 w4 0 o4 avdd sg13_lv_pmos w=8u l=0.13u ng=2 as=1.52p ad=1.36p ps=10.28u pd=8.76u
CL1 w1 vcm 2p
CL2 w2 vcm 2p
CL3 w3 0 10f
CL4 w4 0 10f

.control
set num_threads=1
save xdut.e_a xdut.e_b p_cmp n_top avdd vcm xdut.xha.raw xl1.raw xd1 xl1.sink
let gains = vector(2)
let held = vector(2)
let ks = 1
if vdd < 1.1
  let ks = 1.1
else
  let ks = 0.9
end

* gain at the corner supply, then at the stepped one
let k = 0
while k < 2
  if k = 1
    alterparam ks = $&ks
  end
  let vo = vector(2)
  let vb = vector(2)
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
    meas tran vheld find dvout at=143n
    meas tran vin find dvin at=143n
    let vo[s] = vout
    let vb[s] = vheld
    let vi[s] = vin
    if k = 0
      if s = 0
        let vsdt = v(avdd)-v(xdut.xha.raw)
        meas tran vsd find vsdt at=140n
        meas tran vcmv find v(vcm) at=140n
        echo "feedback_vsd_v = $&vsd"
        echo "vcm_v = $&vcmv"
      end
    end
    let s = s + 1
  end
  let gains[k] = (vo[0]-vo[1])/(vi[0]-vi[1])
  let held[k] = (vb[0]-vb[1])/(vi[0]-vi[1])
  let k = k + 1
end
let g0 = gains[0]
let g1 = gains[1]
let shift = 100*abs(g1/g0-1)

* split of the supply shift: written level before the write switches open, and after
let h0 = held[0]
let h1 = held[1]
let shift_held = 100*abs(h1/h0-1)
echo "gain_before_release = $&h0"
echo "supply_shift_before_release_pct = $&shift_held"
echo "gain = $&g0"
echo "gain_stepped = $&g1"
echo "supply_shift_pct = $&shift"

* headroom of both follower devices and the tail at the corner supply
* The tail margin is the mirror device's VDS - VDSsat less 50 mV, below the enable switch.
alterparam ks = 1
alterparam vd = 0.02
reset
op
let dsat2 = abs(@n.xl1.xm2.nsg13_lv_pmos[vdss])
let dsat1 = abs(@n.xl1.xm1.nsg13_lv_pmos[vdss])
let dsat3 = abs(@n.xl1.xm3.nsg13_lv_nmos[vdss])
let margin2 = v(avdd) - v(xl1.raw) - dsat2
let margin1 = v(xl1.raw) - v(xd1) - dsat1
let margin3 = v(xl1.sink) - dsat3 - 0.05
echo "feedback_margin_v = $&margin2"
echo "input_margin_v = $&margin1"
echo "tail_margin_v = $&margin3"

* loop phase margin
alter lb1 = 1e12
alter lb2 = 1e12
alter lb3 = 1e12
alter lb4 = 1e12
alter cb1 = 1
alter cb2 = 1
alter cb3 = 1
alter cb4 = 1
ac dec 50 1e5 1e11
let pm = vector(4)
let ugf = vector(4)
let t1 = -v(xd1)/v(xg1)
let t2 = -v(xd2)/v(xg2)
let t3 = -v(xd3)/v(xg3)
let t4 = -v(xd4)/v(xg4)
let m1 = mag(t1)
meas ac f1 when m1=1 fall=last
let m2 = mag(t2)
meas ac f2 when m2=1 fall=last
let m3 = mag(t3)
meas ac f3 when m3=1 fall=last
let m4 = mag(t4)
meas ac f4 when m4=1 fall=last
let p1 = cph(t1)
let p2 = cph(t2)
let p3 = cph(t3)
let p4 = cph(t4)
meas ac a1 find p1 at=f1
meas ac a2 find p2 at=f2
meas ac a3 find p3 at=f3
meas ac a4 find p4 at=f4
let pm1 = 180 + a1*180/pi
let pm2 = 180 + a2*180/pi
let pm3 = 180 + a3*180/pi
let pm4 = 180 + a4*180/pi
echo "pm_fast_dm_deg = $&pm1"
echo "pm_slow_dm_deg = $&pm2"
echo "pm_fast_cm_deg = $&pm3"
echo "pm_slow_cm_deg = $&pm4"
let pmw = min(min(pm1,pm2),min(pm3,pm4))
echo "phase_margin_deg = $&pmw"
.endc
.end
