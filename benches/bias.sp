Bias tree start-up from a supply ramp
.csparam vdd={vdd}

* supply ramp, 200 ns, reference current from the bench
Vdd avdd 0 pwl(0 0 200n {vdd})
Vref vref 0 {vdd}
Iref vref iref 10u
Rref vref iref 10meg

XDUT avdd 0 iref vcm vhold ibias1 ibias2 avdd bias
* tails of BF1 and BF2 as the gate-line load
XT1 t1 ibias1 0 0 sg13_lv_nmos w=32u l=2u ng=8 as=5.44p ad=5.44p ps=38.72u pd=38.72u
XT2 t2 ibias2 0 0 sg13_lv_nmos w=24u l=2u ng=6 as=4.08p ad=4.08p ps=29.36u pd=29.36u
Rt1 avdd t1 10k
Rt2 avdd t2 10k

* hold switches of the four disabled follower halves, on, with their source and output nodes
XH1 h1 0 vhold avdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XH2 h2 0 vhold avdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XH3 h3 0 vhold avdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XH4 h4 0 vhold avdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
CH1 h1 0 150f
CH2 h2 0 150f
CH3 h3 0 120f
CH4 h4 0 120f

* VCM load: two top-plate reset switches, off
CV vcm 0 50f

.control
set num_threads=1
tran 1n 4u
let tol = 0.01
let vf = v(vcm)[length(v(vcm))-1]
let if1 = v(ibias1)[length(v(ibias1))-1]
let if2 = v(ibias2)[length(v(ibias2))-1]
let ev = abs(v(vcm)/vf-1) gt tol
let e1 = abs(v(ibias1)/if1-1) gt tol
let e2 = abs(v(ibias2)/if2-1) gt tol
let hf = v(vhold)[length(v(vhold))-1]
let eh = abs(v(vhold)/hf-1) gt tol
let bad = (ev + e1 + e2 + eh) gt 0
* last time any output is outside its 1% band
let tb = time*bad
let tlast = maximum(tb)
let tus = tlast*1e6
echo "vcm_v = $&vf"
echo "ibias1_v = $&if1"
echo "vhold_v = $&hf"
echo "startup_us = $&tus"
.endc
.end
