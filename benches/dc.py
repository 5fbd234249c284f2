"""Whole-circuit dc bench: 8 words after reset at +0.5, -0.5 and 0 of full scale."""
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

ROOT = os.getcwd()
sys.path.insert(0, ROOT)
from nssar import measure, runner

POINTS = {"positive": 0.5, "negative": -0.5, "zero": 0.0}
FULL_SCALE = 1.0
WORDS = 8
RELEASE = "984.375n"
TSTOP = "5.05u"
# --at strict=1 runs at the reference tolerances (reltol=1e-4, trtol=1, 1 ns step cap)
STRICT = int(float(os.environ.get("SIGNOFF_STRICT", "0")))
WORD_NAMES = ["vip_s", "vin_s", "tp_reset", "dvalid"] + [f"dout{bit}" for bit in range(13, -1, -1)]
INIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/ngspice/.spiceinit")
COST = {"accepted": r"Accepted timepoints\s*=\s*(\d+)", "rejected": r"Rejected timepoints\s*=\s*(\d+)",
        "iterations": r"Transient iterations\s*=\s*(\d+)", "seconds": r"Total analysis time \(seconds\)\s*=\s*([\d.]+)"}


def write_deck(folder, label, fraction, strict=STRICT):
    """A deck of the shared whole-circuit wiring with a dc input of the given fraction of full scale."""
    # Fill in the project root, as signoff does in its own decks, because this deck is not one of them.
    with open(os.path.join(ROOT, "benches/nssar_tb.inc")) as handle:
        wiring = handle.read().replace("$ROOT", ROOT)
    deck = f"""dc point {label}
.include {os.environ['SIGNOFF_HEADER']}
.include {os.environ['SIGNOFF_NETLIST']}
.param release_time={RELEASE}
.param vin_offset={fraction * FULL_SCALE} vin_amplitude=0 vin_frequency=62.5k vin_phase=0
.param cmp_forced=0
.param strict={strict}
.param tstop={TSTOP}
.csparam tstop={{tstop}}
.csparam strict={{strict}}
.include {ROOT}/cells/nssar.spice
{wiring}
.csparam frame_start={{frame_start}}
.control
set num_threads=1
set noinit
let step_cap = 5n
if strict eq 1
  option reltol=1e-4 xtrtol=1
  let step_cap = 1n
end
if strict eq 2
  option reltol=1e-4
end
save {' '.join('xdut.tp_reset' if name == 'tp_reset' else name for name in WORD_NAMES)}
let mark = frame_start
stop when time > $&mark
tran 1n $&tstop 0 $&step_cap
while mark lt tstop
  echo progress $&mark
  rusage accept rejected traniter trantime
  delete all
  let mark = mark + 1u
  if mark lt tstop
    stop when time > $&mark
  end
  resume
end
rusage all
linearize
wrdata dc_{label}.txt {' '.join('xdut.tp_reset' if name == 'tp_reset' else name for name in WORD_NAMES)}
.endc
.end
"""
    path = os.path.join(folder, f"dc_{label}.sp")
    with open(path, "w") as handle:
        handle.write(deck)
    return path


def run(folder, label, fraction):
    """Simulate one point, and once more at a tighter reltol if the simulator gives up."""
    log_path = os.path.join(folder, f"dc_{label}.log")
    runner.run_with_retry(folder, lambda strict: write_deck(folder, label, fraction, strict), log_path,
                          os.path.join(folder, f"dc_{label}.err"), STRICT, f"{label} ({fraction:+.2f} FS)")
    try:
        return label, cost(log_path)
    except measure.MeasureError as error:
        print(f"dc: no cost for the {label} point: {error}")
        return label, None


def cost(log_path):
    """Timepoints, iterations and analysis seconds of the whole run and of one frame, from a log."""
    with open(log_path) as handle:
        text = handle.read()
    figures = {}
    # Take the last report, the one of the whole run.
    for name, pattern in COST.items():
        found = re.findall(pattern, text)
        if not found:
            raise measure.MeasureError(f"{log_path} has no rusage figure for {name}")
        figures[name] = float(found[-1])
    return figures, measure.frame_cost(measure.read_progress(log_path))


def evaluate(folder, label, vdd, dvdd):
    columns = measure.read_wrdata(os.path.join(folder, f"dc_{label}.txt"), WORD_NAMES)
    time = columns["time"]
    bits = [columns[f"dout{bit}"] for bit in range(13, -1, -1)]
    word_times, words = measure.decode_words(time, bits, columns["dvalid"], dvdd / 2)
    if len(words) < WORDS:
        raise measure.MeasureError(f"{label}: only {len(words)} words, expected {WORDS}")
    samples = measure.edges(time, columns["tp_reset"], vdd / 2, rising=False)
    # Read the input at the source, ahead of the 200 ohm, because the pins carry a kick at the sampling
    # edge whose value depends on the time step (0.06 LSB between the relaxed and reference runs).
    vin = columns["vip_s"] - columns["vin_s"]
    errors = measure.word_errors(word_times[:WORDS], words[:WORDS], samples, time, vin, vdd)
    mean_word = float(sum(words[:WORDS])) / WORDS / measure.WORD_SCALE
    applied = mean_word - float(errors.mean())
    print(f"{label}: words {' '.join(str(word) for word in words[:WORDS])}, mean {mean_word:+.3f} LSB, "
          f"input {applied:+.3f} LSB")
    return mean_word, applied


def main():
    folder = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    dvdd = float(os.environ["SIGNOFF_DVDD"])
    shutil.copy(INIT, os.path.join(folder, ".spiceinit"))
    print("tolerances: " + ("reference (reltol=1e-4, trtol=1, 1 ns step cap)" if STRICT else "relaxed"))

    # Run the three points side by side
    with ThreadPoolExecutor(max_workers=len(POINTS)) as pool:
        for label, costs in pool.map(lambda item: run(folder, *item), POINTS.items()):
            for name, figures in zip(["run", "per frame"], costs or []):
                print(f"{label}, {name}: {figures['accepted']:.0f} accepted and {figures['rejected']:.0f} rejected "
                      f"timepoints, {figures['iterations']:.0f} iterations, {figures['seconds']:.1f} s of analysis")

    # Judge the 8-word means
    points = {label: evaluate(folder, label, vdd, dvdd) for label in POINTS}
    gain_error, code_error = measure.dc_figures(points)
    print(f"gain_error_pct = {gain_error:.4f}")
    print(f"code_error_lsb = {code_error:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, subprocess.TimeoutExpired) as error:
        print(f"dc: {error}")
        sys.exit(1)
