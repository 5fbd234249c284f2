BF2 loop phase margin
.csparam vdd={vdd}

* supplies and reference
Vdd avdd 0 {vdd}
Iref avdd iref 10u
Rref avdd iref 10meg
XB avdd 0 iref vcm vhold ibias1 ibias2 avdd bias

* the cell itself, enabled and idle, as the load that the bias tree sees
XDUT avdd 0 vcm vcm vcm vcm ibias2 vhold vcm avdd avdd avdd avdd 0 avdd avdd bf2

* loop break: differential (2 pF a side) and common-mode loads
* The halves are bf2_half, the cell's schematic half by its own name, because a loop break cannot be
* placed inside the extracted core that stands in for the cell.
Vac acin 0 dc 0 ac 1
XL1 avdd 0 vcm o1 xd1 xg1 ibias2 vhold avdd bf2_half
XL2 avdd 0 vcm o2 xd2 xg2 ibias2 vhold avdd bf2_half
Lb1 xd1 xg1 1e12
Lb2 xd2 xg2 1e12
Cb1 acin xg1 1
Cb2 acin xg2 1
* write switch on, as in the cell
XW1 w1 0 o1 avdd sg13_lv_pmos w=3u l=0.13u ng=2 as=0.57p ad=0.51p ps=5.28u pd=3.76u
XW2 w2 0 o2 avdd sg13_lv_pmos w=3u l=0.13u ng=2 as=0.57p ad=0.51p ps=5.28u pd=3.76u
CL1 w1 vcm 2p
CL2 w2 0 10f

.control
set num_threads=1
op
let vsdl = v(avdd)-v(o1)
let vdsat = abs(@n.xl1.xm2.nsg13_lv_pmos[vdss])
let margin = vsdl - vdsat
echo "feedback_margin_v = $&margin"
ac dec 50 1e5 1e11
let t1 = -v(xd1)/v(xg1)
let t2 = -v(xd2)/v(xg2)
let m1 = mag(t1)
let m2 = mag(t2)
let p1 = cph(t1)
let p2 = cph(t2)
meas ac f1 when m1=1 fall=last
meas ac f2 when m2=1 fall=last
meas ac a1 find p1 at=f1
meas ac a2 find p2 at=f2
let pm1 = 180 + a1*180/pi
let pm2 = 180 + a2*180/pi
echo "pm_dm_deg = $&pm1"
echo "pm_cm_deg = $&pm2"
let pmw = min(pm1,pm2)
echo "phase_margin_deg = $&pmw"
.endc
.end
