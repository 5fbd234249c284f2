Bias tree start-up from a supply ramp
.csparam vdd={vdd}

* supply ramp, 200 ns, reference current from the bench
Vdd avdd 0 pwl(0 0 200n {vdd})
Vref vref 0 {vdd}
Iref vref iref 10u
Rref vref iref 10meg

XDUT avdd 0 iref vcm vhold ibias1 ibias2 avdd bias
* BF1 and BF2 held, as the load on the gate lines and the hold line
* Their four follower halves sit on vhold through the hold switches and leak into it.
XBF1 avdd 0 vcm vcm vcm vcm ibias1 vhold vcm 0 0 0 avdd avdd 0 0 0 0 bf1
XBF2 avdd 0 vcm vcm vcm vcm ibias2 vhold vcm 0 0 avdd avdd 0 0 0 bf2

* VCM load as in reset
* The controller holds sample high while rst_n is low, so both DAC top plates sit on VCM through
* their reset switches, and their bottom plates track the input, at avdd/2 through 200 ohm a side.
Vin vin_s 0 pwl(0 0 200n {vdd/2})
Rip vin_s vinp 200
Rin vin_s vinn 200
XDP avdd 0 vinp p_top vcm avdd avdd 0 avdd 0 0 0 0 0 0 0 dac
XDN avdd 0 vinn n_top vcm avdd avdd 0 0 avdd avdd avdd avdd avdd avdd avdd dac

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
