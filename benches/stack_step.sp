Stack path: MSB step from the DAC to the comparator node through C_o1
.csparam vdd={vdd}

* supplies and reference
Vdd avdd 0 {vdd}
Iref avdd iref 10u
Rref avdd iref 10meg
XB avdd 0 iref vcm vhold ibias1 ibias2 0 bias

* P-side DAC, sampling mid-supply through 200 ohm
Vin vin_s 0 {vdd/2-0.45}
Rin vin_s vin 200
Vtr tr_s 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)
Vtk tk_s 0 pwl(0 {vdd} 21n {vdd} 21.1n 0)
Rtr tr_s tp_reset 200
Rtk tk_s track 200
XD avdd 0 vin p_top vcm track tp_reset 0 avdd 0 0 0 0 0 0 0 dac

* N side held at VCM: top plate and comparator node
XTN n_top tp_reset vcm 0 sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
CTN n_top 0 1.62p

* integrators with C_o1 and C_o2 stacked, cleared until the step
Vclr clr_s 0 pwl(0 {vdd} 19n {vdd} 19.1n 0)
Rclr clr_s clr 200
XBF1 avdd 0 p_top n_top p_cmp n_cmp ibias1 vhold vcm 0 0 0 avdd avdd clr avdd avdd 0 bf1
XBF2 avdd 0 p_top n_top p_cmp n_cmp ibias2 vhold vcm 0 0 avdd avdd clr avdd avdd bf2
XC avdd 0 n_cmp p_cmp clk 0 outp outn comparator
Vclk clk 0 0

.control
set num_threads=1
set noinit
save p_top p_cmp
tran 0.01n 60n
let lsb = 2*vdd/256
let dv = v(p_cmp) - v(p_top)
meas tran vtop find v(p_top) at=55n
meas tran vcmp find v(p_cmp) at=55n
let err = abs(v(p_cmp) - vcmp)
let outside = (err gt 0.1*lsb) * (time lt 55n)
let tl = maximum(time*outside)
let settle = (tl - 21n)*1e9
meas tran ehalf find err at=36.6n
let ehalf_lsb = ehalf/lsb
let gain = (vcmp - 0)/(vtop - 0)
echo "settle_ns = $&settle"
echo "error_at_half_cycle_lsb = $&ehalf_lsb"
.endc
.end
