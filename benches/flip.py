"""Flip bench: comparator threshold and integrator errors in both flip states."""
import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

ROOT = os.getcwd()
sys.path.insert(0, ROOT)
from nssar import flip, measure, runner

PERIOD = 31.25e-9
START = 48 * PERIOD
DELAY = 0.3e-9
EDGE = 0.1e-9
CODE = 0b1000_0000
RESIDUE_INPUT = 0.03
INJECTION = "20f"
INJECTION_STEP = 0.8
WORKERS = int(os.environ.get("FLIP_WORKERS", "4"))
INIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/ngspice/.spiceinit")
CONTROLS = ["sample_i", "conv_i", "bfen_i", "fast_i", "pp_i", "chop_i", "clr_i", "biasen_i", "cal_i"]


class Frame:
    """One 16-cycle frame, cycle 15 (the swap) first, as the controller sequences it."""

    def __init__(self, state, integrate=True, clear_until=None, vin=0.0, length=16):
        self.state = state
        self.integrate = integrate
        self.clear_until = clear_until
        self.vin = vin
        self.cycles = ([15] + list(range(15)))[:length]

    def levels(self, cycle):
        """Control levels during a cycle (15, 0, 1, ..., 14) of this frame."""
        sample = cycle == 15 or cycle <= 3
        convert = 4 <= cycle <= 11
        integrate = self.integrate and 13 <= cycle <= 14
        clear = self.clear_until is not None and (cycle == 15 or cycle < self.clear_until)
        code = CODE if cycle == 15 or 4 <= cycle <= 14 else 0b1000_0000
        levels = {
            "sample_i": sample,
            "conv_i": convert,
            "bfen_i": integrate,
            "fast_i": self.integrate and cycle == 13,
            "biasen_i": self.integrate and 12 <= cycle <= 14,
            "pp_i": self.state,
            "chop_i": self.state,
            "clr_i": clear,
            "cal_i": False,
        }
        for bit in range(8):
            levels[f"dp{bit}"] = bool(code >> bit & 1)
            levels[f"dn{bit}"] = not code >> bit & 1
        return levels


def cycles(frames):
    """Cycle numbers of a frame list in time order, with the frame each belongs to."""
    for index, frame in enumerate(frames):
        for cycle in frame.cycles:
            yield index, frame, cycle


def frame_starts(frames):
    """Start time of each frame, at the rising clock edge that opens its swap cycle."""
    starts = [START]
    for frame in frames:
        starts.append(starts[-1] + len(frame.cycles) * PERIOD)
    return starts


def pwl(points):
    text = " ".join(f"{time:.6e} {value}" for time, value in points)
    return f"pwl({text})"


def control_sources(frames):
    """PWL sources for the controls, changing just after each rising clock edge."""
    names = CONTROLS + [f"dp{bit}" for bit in range(8)] + [f"dn{bit}" for bit in range(8)]
    points = {name: [] for name in names}
    for step, (index, frame, cycle) in enumerate(cycles(frames)):
        levels = frame.levels(cycle)
        for name in names:
            level = "{dvdd}" if levels[name] else "0"
            if step == 0:
                points[name].append((0.0, level))
            elif points[name][-1][1] != level:
                start = START + step * PERIOD + DELAY
                points[name].append((start, points[name][-1][1]))
                points[name].append((start + EDGE, level))
    lines = []
    for name in names:
        lines.append(f"V{name} {name}_s 0 {pwl(points[name])}")
        lines.append(f"R{name} {name}_s {name} 100")
    return "\n".join(lines)


def input_sources(frames):
    """Differential dc input for each frame, changed during the previous frame's integration."""
    points = [(0.0, frames[0].vin)]
    for start, frame in zip(frame_starts(frames)[1:-1], frames[1:]):
        points.append((start - PERIOD, points[-1][1]))
        points.append((start - PERIOD + 1e-9, frame.vin))
    half_p = pwl([(time, f"{{vdd/2+{value / 2:.6g}+vd/2}}") for time, value in points])
    half_n = pwl([(time, f"{{vdd/2-{value / 2:.6g}-vd/2}}") for time, value in points])
    return f"Vip vip_s 0 {half_p}\nVin vin_s 0 {half_n}\nRip vip_s vinp 200\nRin vin_s vinn 200"


def netlist(frames):
    """The analog top level driven by sources in place of the controller."""
    return f""".param vd=0
.csparam vdd={{vdd}}
.include {ROOT}/cells/nssar.spice
* supplies ramp up, and the frames start once the bias tree has settled
Vavdd avdd 0 pwl(0 0 100n {{vdd}})
Vref vref 0 pwl(0 0 100n {{vdd}})
Iref vref iref 10u
Rref vref iref 10meg
Vclk clk_s 0 pulse(0 {{dvdd}} 0 100p 100p 15.525n 31.25n)
Rclk clk_s clk 100
{input_sources(frames)}
{control_sources(frames)}
Vtp tp 0 0
Vtn tn 0 0
XA avdd avdd avdd avdd avdd avdd 0 vinp vinn iref clk clk_ctrl cmp
+ sample_i conv_i bfen_i fast_i pp_i chop_i clr_i biasen_i cal_i
+ dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 tp tn nssar_core
Cctrl clk_ctrl 0 20f
Ccmp cmp 0 5f
"""


def header(title):
    return f"""{title}
.include {os.environ['SIGNOFF_HEADER']}
.include {os.environ['SIGNOFF_NETLIST']}
"""


def integrator_deck(folder, label, vin):
    """Write once and stack, in both orders: P(s), Q(!s), a short swap X(s), P(!s), Q(s).

    Each P frame starts with both integrators cleared, so that its buffers write the residue alone.
    """
    frames = [
        Frame(True, clear_until=12, vin=vin),
        Frame(False, integrate=False, vin=vin, length=13),
        Frame(True, integrate=False, clear_until=16, length=3),
        Frame(False, clear_until=12, vin=vin),
        Frame(True, integrate=False, vin=vin, length=13),
    ]
    nodes = "xa.p_top xa.n_top xa.p_cmp xa.n_cmp"
    stop = frame_starts(frames)[-1]
    deck = header(f"flip integrators {label}") + netlist(frames) + f""".control
set num_threads=1
set noinit
save {nodes} cmp
tran 1n {stop:.6e}
linearize {nodes}
wrdata flip_{label}.txt {nodes}
rusage all
quit
.endc
.end
"""
    return write(folder, label, deck), frames


def threshold_deck(folder, label, state):
    """Search the comparator threshold within one conversion, in one flip state.

    The comparator output is high when p_cmp is below n_cmp. The code stays fixed, and before each of the eight decisions the control script moves a small
    charge onto the top plates through bench capacitors, halving the step after every decision.
    """
    frames = [Frame(state, integrate=False, clear_until=2, length=13)]
    first = START + 5 * PERIOD
    stops = "\n".join(f"stop when time = {START + (cycle + 1) * PERIOD + 1e-9:.6e}" for cycle in range(4, 12))
    deck = header(f"flip threshold {label}") + netlist(frames) + f"""Vinjp injp_s 0 dc 0
Vinjn injn_s 0 dc 0
Rinjp injp_s injp 10k
Rinjn injn_s injn 10k
Cinjp injp xa.p_top {INJECTION}
Cinjn injn xa.n_top {INJECTION}
.control
set num_threads=1
set noinit
save xa.p_cmp xa.n_cmp cmp
{stops}
tran 0.1n {frame_starts(frames)[-1]:.6e}
let level = 0
let step = {INJECTION_STEP}
let k = 0
while k < 8
  if k gt 0
    let out = v(cmp)[length(v(cmp))-1]
    if out gt vdd/2
      let level = level + step
    else
      let level = level - step
    end
    let step = step/2
  end
  let negative = -level
  alter vinjp dc = $&level
  alter vinjn dc = $&negative
  resume
  let k = k + 1
end
let difference = v(xa.p_cmp) - v(xa.n_cmp)
let cycle = 0
while cycle < 8
  let seen_time = {first:.6e} + cycle*{PERIOD:.6e} + 0.45*{PERIOD:.6e}
  let decided_time = {first:.6e} + (cycle + 1)*{PERIOD:.6e} - 0.5e-9
  meas tran seen find difference at=$&seen_time
  meas tran out find v(cmp) at=$&decided_time
  echo "decision $&cycle comparator $&seen output $&out"
  let cycle = cycle + 1
end
rusage all
quit
.endc
.end
"""
    return write(folder, label, deck)


def write(folder, label, deck):
    path = os.path.join(folder, f"flip_{label}.sp")
    with open(path, "w") as handle:
        handle.write(deck)
    return path


def simulate(folder, path):
    label = os.path.basename(path)[:-3]
    print(f"running {label}", flush=True)
    with open(os.path.join(folder, f"{label}.log"), "w") as log:
        # Interactive mode, because a batch run ignores the breakpoints of the threshold search.
        returncode = runner.ngspice([path], folder, log, subprocess.STDOUT, 5400)
    if returncode != 0:
        raise measure.MeasureError(f"ngspice failed on {label}")
    print(f"finished {label}", flush=True)
    return os.path.join(folder, f"{label}.log")


def integrator_reads(folder, label, frames):
    """Node voltages at the end of each P frame's integration and before the last decision of its Q frame."""
    columns = measure.read_wrdata(os.path.join(folder, f"flip_{label}.txt"), list(flip.NODES))
    time = columns["time"]

    def at(moment):
        return {name: float(np.interp(moment, time, columns[name])) for name in flip.NODES}

    reads = {}
    starts = frame_starts(frames)
    for index, frame in enumerate(frames):
        if frame.clear_until != 12:
            continue
        written = at(starts[index] + 16 * PERIOD - 0.5e-9)
        stacked = at(starts[index + 1] + 12 * PERIOD + 0.45 * PERIOD)
        reads[frame.state] = flip.stack_reads(frame.state, written, stacked)
    if set(reads) != {True, False}:
        raise measure.MeasureError(f"{label}: a flip state has no written frame")
    return reads


def main():
    folder = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    lsb = 2 * vdd / 256
    shutil.copy(INIT, os.path.join(folder, ".spiceinit"))

    # write the decks
    jobs = {}
    frames = {}
    for label, vin in (("plus", RESIDUE_INPUT), ("minus", -RESIDUE_INPUT)):
        jobs[label], frames[label] = integrator_deck(folder, label, vin)
    for label, state in (("state_a", True), ("state_b", False)):
        jobs[label] = threshold_deck(folder, label, state)

    # run them side by side
    # FLIP_WORKERS caps the simulations at once, so that a mismatch sweep can share the machine.
    with ThreadPoolExecutor(max_workers=min(WORKERS, len(jobs))) as pool:
        logs = dict(zip(jobs, pool.map(lambda path: simulate(folder, path), jobs.values())))

    # comparator threshold in each state
    threshold_a = flip.bracket_threshold(flip.read_decisions(logs["state_a"], vdd))
    threshold_b = flip.bracket_threshold(flip.read_decisions(logs["state_b"], vdd))
    print(f"threshold: state A {threshold_a * 1e3:+.3f} mV, state B {threshold_b * 1e3:+.3f} mV")

    # integrator gains and errors
    reads = {label: integrator_reads(folder, label, frames[label]) for label in ("plus", "minus")}
    gains, errors = flip.integrator_errors(reads["plus"], reads["minus"])
    for integrator in (1, 2):
        for state in (True, False):
            print(f"integrator {integrator} state {'A' if state else 'B'}: error {errors[integrator, state] / lsb:+.3f} LSB")
        print(f"integrator {integrator}: gain to the comparator {gains[integrator][0]:.4f} (A) {gains[integrator][1]:.4f} (B)")
        print(f"a{integrator} = {sum(gains[integrator]) / 2:.5f}")

    print(f"threshold_a_lsb = {threshold_a / lsb:.4f}")
    print(f"threshold_b_lsb = {threshold_b / lsb:.4f}")
    print(f"threshold_diff_lsb = {abs(threshold_a - threshold_b) / lsb:.4f}")
    print(f"int1_error_diff_lsb = {abs(errors[1, True] - errors[1, False]) / lsb:.4f}")
    print(f"int2_error_diff_lsb = {abs(errors[2, True] - errors[2, False]) / lsb:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, subprocess.TimeoutExpired) as error:
        print(f"flip: {error}")
        sys.exit(1)
