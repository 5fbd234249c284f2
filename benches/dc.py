"""Whole-circuit dc bench: words after reset at +0.5, -0.5 and 0 of full scale, judged in windows of 8."""
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

ROOT = os.getcwd()
sys.path.insert(0, ROOT)
from nssar import measure, model, runner

POINTS = {"positive": 0.5, "negative": -0.5, "zero": 0.0}
FULL_SCALE = 1.0
WORDS = 8
RELEASE = 984.375e-9
# Record lengths in words
# The gain's margin is least at the slow corner, so CI judges every 8-word window of 16 words there and the
# first window elsewhere; --at words=N sets the positive and negative records at any corner (make dc-windows).
RECORD = int(float(os.environ.get("SIGNOFF_WORDS", "16" if os.environ.get("SIGNOFF_PROCESS") == "ss" else str(WORDS))))
RECORDS = {"positive": RECORD, "negative": RECORD, "zero": WORDS}
# --at strict=1 runs at the reference tolerances (reltol=1e-4, trtol=1, 1 ns step cap)
STRICT = int(float(os.environ.get("SIGNOFF_STRICT", "0")))
WORD_NAMES = ["vip_s", "vin_s", "tp_reset", "p_cmp", "n_cmp", "clk_cmp", "dvalid"] + [f"dout{bit}" for bit in range(13, -1, -1)]
INNER = {"tp_reset", "p_cmp", "n_cmp", "clk_cmp"}
SUPPLY_NAMES = ["conv_i", "i_bf1", "i_bf2", "i_bias"]
SUPPLY_VECTORS = "conv_i vsup_bf1#branch vsup_bf2#branch vsup_bias#branch"
PERIOD = 31.25e-9
INIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/ngspice/.spiceinit")
COST = {"accepted": r"Accepted timepoints\s*=\s*(\d+)", "rejected": r"Rejected timepoints\s*=\s*(\d+)",
        "iterations": r"Transient iterations\s*=\s*(\d+)", "seconds": r"Total analysis time \(seconds\)\s*=\s*([\d.]+)"}


post = runner.load_bench(ROOT, "sine_post")


def probes():
    return " ".join(f"xdut.{name}" if name in INNER else name for name in WORD_NAMES)


def stop_time(words):
    """End of a run that holds the given number of words after the release (s)."""
    return RELEASE + words * 16 * PERIOD + 65.625e-9


def write_deck(folder, label, fraction, strict=STRICT):
    """A deck of the shared whole-circuit wiring with a dc input of the given fraction of full scale."""
    # Fill in the project root, as signoff does in its own decks, because this deck is not one of them.
    with open(os.path.join(ROOT, "benches/nssar_tb.inc")) as handle:
        wiring = handle.read().replace("$ROOT", ROOT)
    deck = f"""dc point {label}
.include {os.environ['SIGNOFF_HEADER']}
.include {os.environ['SIGNOFF_NETLIST']}
.param release_time={RELEASE:.6g}
.param vin_offset={fraction * FULL_SCALE} vin_amplitude=0 vin_frequency=62.5k vin_phase=0
.param package=0
.param cmp_forced=0
.param strict={strict}
.param tstop={stop_time(RECORDS[label]):.6g}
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
save {probes()} {SUPPLY_VECTORS}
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
wrdata dc_{label}_supply.txt {SUPPLY_VECTORS}
linearize
wrdata dc_{label}.txt {probes()}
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
    """Words and sampled inputs of a point's record in LSB, and its first words with their end residues.

    The end residue is the comparator input p_cmp - n_cmp at the last decision, less the LSB step that a
    cleared last bit then takes off, in volts, as the model's state holds it; the step is applied later
    with the DAC's gain to the comparator from the block runs.
    """
    columns = measure.read_wrdata(os.path.join(folder, f"dc_{label}.txt"), WORD_NAMES)
    time = columns["time"]
    bits = [columns[f"dout{bit}"] for bit in range(13, -1, -1)]
    word_times, words = measure.decode_words(time, bits, columns["dvalid"], dvdd / 2)
    record = RECORDS[label]
    if len(words) < record:
        raise measure.MeasureError(f"{label}: only {len(words)} words, expected {record}")
    samples = measure.edges(time, columns["tp_reset"], vdd / 2, rising=False)
    # Read the input at the source, ahead of the 200 ohm, because the pins carry a kick at the sampling
    # edge whose value depends on the time step (0.06 LSB between the relaxed and reference runs).
    vin = columns["vip_s"] - columns["vin_s"]
    values = np.array(words[:record], dtype=float) / measure.WORD_SCALE
    inputs = values - measure.word_errors(word_times[:record], words[:record], samples, time, vin, vdd)
    print(f"{label}: words {' '.join(str(word) for word in words[:record])}, first {WORDS} mean "
          f"{values[:WORDS].mean():+.3f} LSB, input {inputs[:WORDS].mean():+.3f} LSB")
    levels, moves = post.last_decisions(columns, word_times[:WORDS], words[:WORDS], samples, vdd)
    return (values, inputs), (words[:WORDS], levels, moves)


def idle_currents(folder, label, dvdd):
    """Excess current of the BF1, BF2 and bias pins in each conversion cycle of a point, frames by cycles (A).

    The supply file holds the simulator's own timepoints, because a resampled current would miss the
    charge of its edges.
    """
    columns = measure.read_wrdata(os.path.join(folder, f"dc_{label}_supply.txt"), SUPPLY_NAMES)
    pins = {name: columns[name] for name in SUPPLY_NAMES[1:]}
    return measure.cycle_currents(columns["time"], pins, columns["conv_i"], dvdd / 2, PERIOD)


def model_gain_difference(path, values, vdd, records, points):
    """The model's dc gain against the transistors', both corrected by their end residues (percent).

    The model's parameters (path and values) come from its own block runs at this corner, in a
    folder of this bench.
    """
    lsb = 2 * vdd / 256
    gains = model.loop_gains(values)
    a1, a2 = (sum(gains[stage]) / 2 for stage in ("integrator1", "integrator2"))
    step = sum(values["integrator2"]["read_gain"]) / 2

    # Transistors
    pairs = {}
    for label in ("positive", "negative"):
        words, levels, moves = records[label]
        pairs[label] = (words, levels / lsb - step * moves)
    applied = points["positive"][1] - points["negative"][1]
    transistors = model.dc_gain(pairs["positive"], pairs["negative"], applied, a1, a2)

    # Model on the same stimulus
    runs = {label: model.dc_run(path, fraction=POINTS[label], words=WORDS) for label in ("positive", "negative")}
    modelled = model.dc_gain(runs["positive"], runs["negative"], FULL_SCALE / lsb, a1, a2)
    print(f"corrected gain: transistors {transistors:.5f}, model {modelled:.5f} (zeros {a1:.4f} and {a2:.4f}, "
          f"last-bit step {step:.4f} LSB at the comparator)")
    return 100.0 * abs(modelled / transistors - 1.0)


def main():
    folder = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    dvdd = float(os.environ["SIGNOFF_DVDD"])
    shutil.copy(INIT, os.path.join(folder, ".spiceinit"))
    print("tolerances: " + ("reference (reltol=1e-4, trtol=1, 1 ns step cap)" if STRICT else "relaxed"))

    # Run the three points and the model's block runs side by side
    # The block runs take about a minute and a half, so they run beside the points, not after them.
    with ThreadPoolExecutor(max_workers=len(POINTS) + 1) as pool:
        bench = runner.load_bench(ROOT, "model")
        parameters = pool.submit(bench.measure_parameters, os.path.join(folder, "model"), vdd)
        for label, costs in pool.map(lambda item: run(folder, *item), POINTS.items()):
            for name, figures in zip(["run", "per frame"], costs or []):
                print(f"{label}, {name}: {figures['accepted']:.0f} accepted and {figures['rejected']:.0f} rejected "
                      f"timepoints, {figures['iterations']:.0f} iterations, {figures['seconds']:.1f} s of analysis")
        path, values = parameters.result()

    # Judge every 8-word window
    evaluated = {label: evaluate(folder, label, vdd, dvdd) for label in POINTS}
    gain_error, code_error, gains = measure.dc_window_figures({label: record for label, (record, _) in evaluated.items()},
                                                              WORDS)
    print(f"gain error of each {WORDS}-word window from the first word, %: " + " ".join(f"{gain:.3f}" for gain in gains))
    print(f"gain_error_pct = {gain_error:.4f}")
    print(f"code_error_lsb = {code_error:.4f}")

    # Compare the model's gain on the same stimulus
    records = {label: record for label, (_, record) in evaluated.items()}
    points = {label: (words[:WORDS].mean(), inputs[:WORDS].mean()) for label, ((words, inputs), _) in evaluated.items()}
    print(f"model_gain_diff_pct = {model_gain_difference(path, values, vdd, records, points):.4f}")

    # Buffer current outside the integration phase
    # The BF1 and BF2 pins carry the followers and their tails. The gated tail lines take their charge from
    # the reference diode and starve the bias tree's mirrors meanwhile, so they show on the bias pin. The
    # pins add with their signs, because at ff, 85 C the held halves' leak into vhold, which the hold
    # follower on the bias pin sinks, moves by about 1 uA between sampling and conversion.
    excess = {label: idle_currents(folder, label, dvdd) for label in POINTS}
    print("excess current over sampling cycles 0 and 1, mean of every frame of the three points, in uA:")
    print("cycle " + " ".join(f"{cycle:>7}" for cycle in range(4, 12)))
    for name in SUPPLY_NAMES[1:]:
        means = np.concatenate([excess[label][name] for label in POINTS]).mean(axis=0)
        print(f"{name[2:]:5} " + " ".join(f"{value * 1e6:7.2f}" for value in means))
    totals = np.concatenate([sum(excess[label][name] for name in SUPPLY_NAMES[1:]) for label in POINTS])
    print(f"buffer_idle_ua = {measure.worst(totals) * 1e6:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, model.ParameterError, subprocess.TimeoutExpired) as error:
        print(f"dc: {error}")
        sys.exit(1)
