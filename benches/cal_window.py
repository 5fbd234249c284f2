"""Calibration windows on transistors against the model's sampled charge."""
import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

ROOT = os.getcwd()
sys.path.insert(0, ROOT)
from nssar import controller, measure, model, runner

VIN = 0.4
READ = 0.45
WORKERS = 2


flip = runner.load_bench(ROOT, "flip")


class WindowFrame(flip.Frame):
    """A cleared frame that samples a window's pattern with cal high and holds bit k's trial in conversion.

    With weight None it is a normal frame that samples the input and holds the MSB trial.
    """

    def __init__(self, weight=None, window=None):
        super().__init__(False, integrate=False, clear_until=16, vin=VIN, length=13)
        self.weight = weight
        self.window = window
        if weight is None:
            self.dp_sample, self.tp_sample, self.trial = 0b1000_0000, 0, 0b1000_0000
        else:
            record = next(record for record in controller.calibration_schedule()
                          if record["kind"] == "window" and record["weight"] == weight and record["window"] == window)
            self.dp_sample, self.tp_sample, self.trial = record["dp_sample"], record["tp_sample"], 1 << weight

    def levels(self, cycle):
        levels = super().levels(cycle)
        sampling = cycle == 15 or cycle <= 3
        code = self.dp_sample if sampling else self.trial
        for bit in range(8):
            levels[f"dp{bit}"] = bool(code >> bit & 1)
            levels[f"dn{bit}"] = not code >> bit & 1
        levels["cal_i"] = self.weight is not None
        if self.weight is not None:
            # End sampling a cycle early, as the controller does in calibration frames, so that the
            # top plates are open before the bit drivers move to the trial.
            levels["sample_i"] = cycle == 15 or cycle <= 2
        levels["tp"] = sampling and bool(self.tp_sample)
        levels["tn"] = sampling and not self.tp_sample and self.weight is not None
        return levels

    def decision_cycle(self):
        """Cycle of the frame (counted from its swap cycle) in which the first trial is decided."""
        top = 7 if self.weight is None else self.weight
        return 1 + 4 + (7 - top)


def terminating_sources(frames):
    """PWL sources for tp and tn, which the flip bench's netlist holds at 0."""
    points = {"tp": [], "tn": []}
    for step, (_, frame, cycle) in enumerate(flip.cycles(frames)):
        levels = frame.levels(cycle)
        for name in points:
            level = "{dvdd}" if levels[name] else "0"
            if step == 0:
                points[name].append((0.0, level))
            elif points[name][-1][1] != level:
                start = flip.START + step * flip.PERIOD + flip.DELAY
                points[name].append((start, points[name][-1][1]))
                points[name].append((start + flip.EDGE, level))
    return "\n".join(f"V{name} {name} 0 {flip.pwl(points[name])}" for name in points)


def window_deck(folder, frames):
    netlist = flip.netlist(frames)
    for line in ("Vtp tp 0 0\n", "Vtn tn 0 0\n"):
        if line not in netlist:
            raise measure.MeasureError(f"the flip bench's netlist has no line '{line.strip()}'")
        netlist = netlist.replace(line, "")
    nodes = "xa.p_cmp xa.n_cmp"
    stop = flip.frame_starts(frames)[-1]
    deck = flip.header("calibration windows") + netlist + terminating_sources(frames) + f"""
.control
set num_threads=1
set noinit
save {nodes}
tran 0.5n {stop:.6e}
linearize {nodes}
wrdata cal_window.txt {nodes}
rusage all
quit
.endc
.end
"""
    path = os.path.join(folder, "cal_window.sp")
    with open(path, "w") as handle:
        handle.write(deck)
    return path


def predicted(values, frame):
    """The model's comparator input at the first trial, with both integrators cleared, in volts."""
    converter = model.Converter(values, np.random.default_rng(0), noise=())
    converter.state = 1
    if frame.weight is None:
        converter.sample(*converter.input_levels(VIN))
    else:
        converter.sample(*converter.pattern_levels(frame.dp_sample, frame.tp_sample))
    return converter.comparator_input(converter.residue(frame.trial))


def main():
    folder = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    lsb = 2 * vdd / 256
    shutil.copy(flip.INIT, os.path.join(folder, ".spiceinit"))

    # Run the windows on transistors and the model's block runs side by side
    frames = [WindowFrame()] + [WindowFrame(weight, window) for weight in (5, 6, 7) for window in ("A", "B")]
    deck = window_deck(folder, frames)
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        run = pool.submit(flip.simulate, folder, deck)
        bench = runner.load_bench(ROOT, "model")
        parameters = pool.submit(bench.measure_parameters, os.path.join(folder, "model"), vdd)
        run.result()
        _, values = parameters.result()

    # Compare the comparator input at each frame's first trial
    columns = measure.read_wrdata(os.path.join(folder, "cal_window.txt"), ["p_cmp", "n_cmp"])
    time = columns["time"]
    difference = columns["p_cmp"] - columns["n_cmp"]
    worst = 0.0
    for start, frame in zip(flip.frame_starts(frames), frames):
        moment = start + (frame.decision_cycle() + READ) * flip.PERIOD
        seen = float(np.interp(moment, time, difference))
        expected = predicted(values, frame)
        name = "input frame" if frame.weight is None else f"weight {frame.weight} window {frame.window}"
        print(f"{name}: comparator {seen / lsb:+.3f} LSB, model {expected / lsb:+.3f} LSB")
        if frame.weight is not None:
            worst = max(worst, abs(seen - expected) / lsb)
    print(f"window_error_lsb = {worst:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, model.ParameterError, subprocess.TimeoutExpired) as error:
        print(f"cal_window: {error}")
        sys.exit(1)
