comparator resolution, decisions and energy at 1 mV

.csparam vdd={vdd}
.param period=31.25n half=15.625n change=7.8n

* Supply
vsupply avdd 0 {vdd}

* Enable, low for the last two cycles
ven en_source 0 pwl(0 {vdd} {7*period+3n} {vdd} {7*period+3.1n} 0)
ren en_source en 100

* Clock through its driver resistance
vclock clock_source 0 pulse(0 {vdd} {half} 100p 100p {half-100p} {period})
rclock clock_source clk 100

* Inputs at vdd/2 - 0.2 V, alternating +1 mV and -1 mV, plus the offset search level
vcommon common 0 {vdd/2-0.2}
vsearch inp_source inp_pattern dc 0
vdiff_p inp_pattern common pwl(0 0.5m
+ {1*period+change} 0.5m {1*period+change+100p} -0.5m
+ {2*period+change} -0.5m {2*period+change+100p} 0.5m
+ {3*period+change} 0.5m {3*period+change+100p} -0.5m
+ {4*period+change} -0.5m {4*period+change+100p} 0.5m
+ {5*period+change} 0.5m {5*period+change+100p} -0.5m
+ {6*period+change} -0.5m {6*period+change+100p} 0.5m)
evdiff_n inn_source common common inp_source 1
rinp inp_source inp 1k
rinn inn_source inn 1k

xdut avdd 0 inp inn clk en outp outn comparator

* Controller bridge inputs
cload_p outp 0 5f
cload_n outn 0 5f

.control
set num_threads=1
save clk outp outn i(vsupply)
tran 20p 281.25n

let mid = vdd/2
let high = 0.9*vdd
let low = 0.1*vdd
let period = 31.25e-9
let failed = 0
let wrong = 0
let resolve = 0

* Score seven decisions, the first from an unknown latch state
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

echo failed_measures = $&failed
if failed eq 0
  echo resolve_ns = $&resolve_ns
  echo energy_pj = $&energy_pj
end
echo wrong_decisions = $&wrong
echo disabled_current_na = $&idle_na

* Search the offset by bisection, one fresh two-cycle run a step
* The pattern source is flattened to zero, so the differential input is twice the search level. The
* second decision is read, 15 ns after the second rising clock edge, because the first starts from
* the operating point of the SR latch. Every run makes a plot of its own, so the search keeps its
* vectors in a plot that it returns to.
alter @vdiff_p[pwl] = [ 0 0 1 0 ]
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
  alter vsearch dc = $&level
  tran 20p 62.5n
  let decision = -1
  meas tran decision find v(outp) at=61.875n >> measures.txt
  set decision_text = "$&decision"
  setplot $search_plot
  let decision = $decision_text
  if decision lt 0
    echo comparator: a search decision could not be read
    break
  end
  if decision gt vdd/2
    let above = level
    let seen_above = 1
    let level = level - step
  else
    let below = level
    let seen_below = 1
    let level = level + step
  end
  let step = step/2
  let steps = steps + 1
end
if seen_below*seen_above eq 1
  let offset_mv = (below + above)*1e3
  echo offset_mv = $&offset_mv
else
  echo comparator: the offset search found no threshold within 40 mV
end
.endc

.end
