DAC input gates and MSB settling

* Supplies and common mode
vavdd avdd 0 {vdd}
vavss avss 0 0
vvcm vcm 0 {vdd/2-0.2}

* Input: level for the gate test, full-range step for the transient
vlevel level 0 dc 1.04 ac 1
vstep src level pwl(0 0 2n 0 2.1n -1.0)
rsource src vin 200

* Controls, driven directly with 100 ps edges
vtrack track 0 pulse({vdd} 0 18n 100p 100p 1u 2u)
vtp_reset tp_reset 0 pulse({vdd} 0 17n 100p 100p 1u 2u)
vterm term 0 0
vd7 d7 0 {vdd}
vd6 d6 0 0
vd5 d5 0 0
vd4 d4 0 0
vd3 d3 0 0
vd2 d2 0 0
vd1 d1 0 0
vd0 d0 0 0

xdac avdd avss vin top vcm track tp_reset term d7 d6 d5 d4 d3 d2 d1 d0 dac

.csparam vdd={vdd}

.control
set num_threads=1
let lsb = 2*vdd/256
set noinit
set failed = 0
setplot new
set store = $curplot
let rmax = 0

* Measure the gates at each input level while tracking
echo dac_track: gate resistance from the real part of the array impedance at 10 MHz
foreach level 0.04 0.14 0.24 0.34 0.44 0.49 0.54 0.59 0.64 0.69 0.74 0.84 0.94 1.04
  alter vlevel dc = $level
  ac lin 1 10meg 10meg
  let ron = real((v(vin) - v(top))/((v(src) - v(vin))/200))
  set ron_text = "$&ron"
  setplot $store
  let ron_now = $ron_text
  echo dac_track: input $level V gates $&ron_now ohm
  if ron_now > rmax
    let rmax = ron_now
  end
end
echo ron_max_ohm = $&rmax

* Track a full-range step, then open the top plate and switch to the MSB trial
alter vlevel dc = 1.04
echo dac_track: transient, step 1.04 to 0.04 V at 2 ns then tp_reset falls at 17 ns and track at 18 ns
save top vin src vcm xdac.plate7 xdac.plate6 xdac.plate5 xdac.plate4 xdac.plate3 xdac.plate2 xdac.plate1 xdac.plate0 xdac.plate_term
tran 20p 30n

* Check the sampled voltage 15 ns after the step
let plates = (128*v(xdac.plate7) + 64*v(xdac.plate6) + 32*v(xdac.plate5) + 16*v(xdac.plate4) + 8*v(xdac.plate3) + 4*v(xdac.plate2) + 2*v(xdac.plate1) + v(xdac.plate0) + v(xdac.plate_term))/256
let sample_error = abs((v(src) - v(vcm)) - (plates - v(top)))
let error_15ns = -1
meas tran error_15ns find sample_error at=17.05n
if error_15ns < 0
  echo dac_track: ERROR sample error measure failed
  set failed = 1
else
  let error_lsb = error_15ns/lsb
  echo sample_error_lsb = $&error_lsb
end

* Time the MSB step at the top plate to 0.1 LSB
let top_final = -1
meas tran top_final find v(top) at=30n
let top_error = abs(v(top) - top_final)
let band = 0.1*lsb
let settled = -1
meas tran settled when top_error=$&band cross=last
if settled < 0
  echo dac_track: ERROR MSB settling measure failed
  set failed = 1
else
  let settle_ns = (settled - 18.05n)*1e9
  let top_step = top_final - v(vcm)[0]
  echo dac_track: top plate step $&top_step V
  echo msb_settle_ns = $&settle_ns
end

if $failed > 0
  echo dac_track: FAILED
  quit 1
end
echo dac_track: done
.endc
.end
