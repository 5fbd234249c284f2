comparator resolution, decisions and energy at 1 mV, floating inputs at VCM

.csparam vdd={vdd}
.param period=31.25n half=15.625n change=7.8n release=4n
* Set by the control section: the bottom-plate step that gives 1 mV at the comparator, and the search level
.param amplitude=0.5m level=0

* Comparator, instantiated first so that a mismatch seed gives it the same draws whatever else the
* bench holds
xdut avdd 0 inp inn clk en outp outn comparator

* Comparator supply
vsupply avdd 0 {vdd}

* Bias tree for VCM, on a supply of its own so that the energy figures hold the comparator alone
vbias bias_supply 0 {vdd}
iref bias_supply iref 10u
rref bias_supply iref 10meg
xbias bias_supply 0 iref vcm vhold ibias1 ibias2 bias_supply bias

* Enable, low for the last two cycles
ven en_source 0 pwl(0 {vdd} {7*period+3n} {vdd} {7*period+3.1n} 0)
ren en_source en 100

* Clock through its driver resistance
vclock clock_source 0 pulse(0 {vdd} {half} 100p 100p {half-100p} {period})
rclock clock_source clk 100

* Top plates at VCM and comparator inputs tied to them until the release
* As in the macro, the inputs then float on the stacked series capacitance and keep every kickback
* charge. Reset and tie switches are the DAC's top-plate reset and BF1's tie.
vreset reset_source 0 pwl(0 {vdd} {release} {vdd} {release+100p} 0)
rreset reset_source reset 100
xreset_p p_top reset vcm 0 sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xreset_n n_top reset vcm 0 sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xtie_p inp reset p_top 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xtie_n inn reset n_top 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* DAC side (1.62 pF), stacked capacitor (1 pF) and the wire loads of the DAC and the top level
cdac_p p_top p_bottom 1.62p
cdac_n n_top n_bottom 1.62p
cstack_p inp p_top 1p
cstack_n inn n_top 1p
cwire_top_p p_top 0 20f
cwire_top_n n_top 0 20f
cwire_p inp 0 10f
cwire_n inn 0 10f

* Bottom plates at vdd/2, stepping by +1 mV and -1 mV at the comparator, plus the offset search level
* Each step lands in the comparator's reset half-cycle, as a DAC move does, and the first comes after
* the release, which leaves both inputs at VCM.
vcommon common 0 {vdd/2}
vsearch inp_source inp_pattern pwl(0 0 {change} 0 {change+100p} {level})
vdiff_p inp_pattern common pwl(0 0 {change} 0 {change+100p} {amplitude}
+ {1*period+change} {amplitude} {1*period+change+100p} {-amplitude}
+ {2*period+change} {-amplitude} {2*period+change+100p} {amplitude}
+ {3*period+change} {amplitude} {3*period+change+100p} {-amplitude}
+ {4*period+change} {-amplitude} {4*period+change+100p} {amplitude}
+ {5*period+change} {amplitude} {5*period+change+100p} {-amplitude}
+ {6*period+change} {-amplitude} {6*period+change+100p} {amplitude})
evdiff_n inn_source common common inp_source 1
rinp inp_source p_bottom 200
rinn inn_source n_bottom 200

* Controller bridge inputs
cload_p outp 0 5f
cload_n outn 0 5f

.control
set num_threads=1
let mid = vdd/2
let high = 0.9*vdd
let low = 0.1*vdd
let period = 31.25e-9
let failed = 0
let wrong = 0
let resolve = 0

* Find the bottom-plate step that gives 1 mV at the comparator
* A 10 mV differential step is read at the inputs just before the first evaluation.
alterparam amplitude = 5m
reset
save inp inn
tran 20p 15.5n
let difference = v(inp) - v(inn)
let gain = -1
meas tran gain find difference at=15.5n >> measures.txt
if gain le 0
  let failed = failed + 1
  let gain = 10m
end
let gain = gain/10m
let amplitude = 0.5m/gain
echo input_divider = $&gain
alterparam amplitude = $&amplitude
reset

* Run seven decisions and two idle cycles
save clk outp outn inp inn i(vsupply)
tran 20p 281.25n
let difference = v(inp) - v(inn)

* Score seven decisions, the first from an unknown latch state
let smallest = 1
let k = 0
while k lt 7
  let sign = 1 - 2*(k - 2*floor(k/2))
  let start = period*k
  let edge = -1
  meas tran edge when v(clk)=$&mid rise=1 td=$&start >> measures.txt
  if edge lt 0
    let failed = failed + 1
    let k = k + 1
    continue
  end
  let before = edge - 0.2e-9
  let input = 0
  meas tran input find difference at=$&before >> measures.txt
  if sign*input lt smallest
    let smallest = sign*input
  end
  let sample = edge + 15e-9
  let level = -99
  meas tran level find v(outp) at=$&sample >> measures.txt
  if level eq -99
    let failed = failed + 1
  end
  if sign*(level - mid) lt 0
    let wrong = wrong + 1
  end
  if k gt 0
    let up = -1
    let down = -1
    if sign gt 0
      meas tran up when v(outp)=$&high rise=1 td=$&edge >> measures.txt
      meas tran down when v(outn)=$&low fall=1 td=$&edge >> measures.txt
    else
      meas tran up when v(outn)=$&high rise=1 td=$&edge >> measures.txt
      meas tran down when v(outp)=$&low fall=1 td=$&edge >> measures.txt
    end
    if up lt 0
      let failed = failed + 1
    end
    if down lt 0
      let failed = failed + 1
    end
    let slowest = up
    if down gt up
      let slowest = down
    end
    if slowest - edge gt resolve
      let resolve = slowest - edge
    end
  end
  let k = k + 1
end

* Energy over six whole cycles
let first = period
let last = 7*period
let charge = 1
meas tran charge integ i(vsupply) from=$&first to=$&last >> measures.txt
if charge ge 0
  let failed = failed + 1
end
let energy_pj = -charge*vdd*1e12/6

* Supply current with en low
let first = 8*period
let last = 9*period
let idle = 1
meas tran idle avg i(vsupply) from=$&first to=$&last >> measures.txt
if idle eq 1
  let failed = failed + 1
end
let idle_na = -idle*1e9
let resolve_ns = resolve*1e9
let input_min_mv = smallest*1e3

* Common mode of the inputs before the first evaluation
let vcm_v = -1
meas tran vcm_v find v(inp) at=15.5n >> measures.txt

echo failed_measures = $&failed
if failed eq 0
  echo resolve_ns = $&resolve_ns
  echo energy_pj = $&energy_pj
end
echo wrong_decisions = $&wrong
echo disabled_current_na = $&idle_na
echo input_min_mv = $&input_min_mv
echo input_vcm_v = $&vcm_v

* Search the offset by bisection, one fresh two-cycle run a step
* The pattern source is flattened to zero, and the search level steps in after the release. The
* offset is the input difference (inp - inn) read just before the second rising clock edge, at the
* two levels that bracket the threshold. The second decision is read, 15 ns after that edge, because
* the first starts from the operating point of the SR latch. Every run makes a plot of its own, so
* the search keeps its vectors in a plot that it returns to.
alterparam amplitude = 0
reset
setplot new
set search_plot = $curplot
let level = 0
let step = 10m
let below = -20m
let above = 20m
let seen_below = 0
let seen_above = 0
let steps = 0
while steps lt 12
  alterparam level = $&level
  reset
  save inp inn outp
  tran 20p 62.5n
  let difference = v(inp) - v(inn)
  let decision = -1
  let input = 0
  meas tran decision find v(outp) at=61.875n >> measures.txt
  meas tran input find difference at=46.675n >> measures.txt
  set decision_text = "$&decision"
  set input_text = "$&input"
  setplot $search_plot
  let decision = $decision_text
  let input = $input_text
  if decision lt 0
    echo comparator: a search decision could not be read
    break
  end
  if decision gt vdd/2
    let above = input
    let seen_above = 1
    let level = level - step
  else
    let below = input
    let seen_below = 1
    let level = level + step
  end
  let step = step/2
  let steps = steps + 1
end
if seen_below*seen_above eq 1
  let offset_mv = (below + above)*500
  echo offset_mv = $&offset_mv
else
  echo comparator: the offset search found no threshold within 40 mV
end
.endc

.end
