BF2 loop phase margin from the closed-loop step of the drawn core
.param vd=0.01
.param vc=0
.param write_o=0
.csparam vdd={vdd}

* supplies, and VCM, the hold level and the tail bias from the bias tree
* The bias tree is not drawn, so the deck includes its schematic, as the BF1 gain bench does.
Vdd avdd 0 {vdd}
Iref avdd iref 10u
Rref avdd iref 10meg
.include cells/bias.spice
XB avdd 0 iref vcm vhold ibias1 ibias2 avdd bias

* top plates at VCM, the stack being open
Rtp p_top vcm 1k
Rtn n_top vcm 1k

* read nodes at VCM, stepped at 20 ns, differential (vd) or common-mode (vc)
* They follow VCM through buffers, so that their charging current does not move VCM.
Vst step 0 pwl(0 0 20n 0 20.1n 1)
Epc pc_s 0 value={v(vcm)+(vd/2+vc)*v(step)}
Enc nc_s 0 value={v(vcm)+(-vd/2+vc)*v(step)}
Rpc pc_s p_cmp 200
Rnc nc_s n_cmp 200
CCP p_cmp 0 15f
CCN n_cmp 0 15f

* controls held, so that the operating point has the followers on and writing
* C_e through its ab switches, or C_o with write_o = 1
Vten ten 0 {vdd}
Ven en 0 {vdd}
Vpp pp 0 {vdd*(1-write_o)}
Vch chop 0 {vdd}

XDUT avdd 0 p_top n_top p_cmp n_cmp ibias2 vhold vcm ten en pp chop 0 0 0 bf2

.control
set num_threads=1
save xdut.e_a xdut.e_b xdut.o_a xdut.o_b

* Overshoot of the written plates, and the phase margin of a two-pole loop with the same damping.
* No overshoot is taken as critical damping, whose margin (76.3 deg) the relation then gives.
let pm = vector(4)
let os = vector(4)
let k = 0
while k < 4
  if k = 0
    alterparam write_o = 0
  end
  if k = 2
    alterparam write_o = 1
  end
  if k % 2 = 0
    alterparam vd = 0.01
    alterparam vc = 0
  else
    alterparam vd = 0
    alterparam vc = 0.01
  end
  reset
  tran 0.01n 80n
  if k = 0
    let plates = v(xdut.e_b) - v(xdut.e_a)
  end
  if k = 1
    let plates = (v(xdut.e_b) + v(xdut.e_a))/2
  end
  if k = 2
    let plates = v(xdut.o_b) - v(xdut.o_a)
  end
  if k = 3
    let plates = (v(xdut.o_b) + v(xdut.o_a))/2
  end
  meas tran before find plates at=19n
  meas tran after avg plates from=70n to=80n
  meas tran peak max plates from=20n to=70n
  let os[k] = (peak - after)/(after - before)
  let zeta = 1
  if os[k] gt 1e-4
    let decrement = -ln(os[k])
    let zeta = decrement/sqrt(pi^2 + decrement^2)
  end
  let pm[k] = atan(2*zeta/sqrt(sqrt(1 + 4*zeta^4) - 2*zeta^2))*180/pi
  let k = k + 1
end

let os_dm = max(os[0], os[2])
let os_cm = max(os[1], os[3])
let pm_dm = min(pm[0], pm[2])
let pm_cm = min(pm[1], pm[3])
let pmw = min(pm_dm, pm_cm)
echo "overshoot_dm = $&os_dm"
echo "overshoot_cm = $&os_cm"
echo "pm_dm_deg = $&pm_dm"
echo "pm_cm_deg = $&pm_cm"
echo "phase_margin_deg = $&pmw"
.endc
.end
