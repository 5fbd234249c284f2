"""Whole-circuit sine bench: four runs of eight words, a quarter period apart."""
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

ROOT = os.getcwd()
sys.path.insert(0, ROOT)
from nssar import measure, runner
from tools import flow

SEGMENTS = 4
SETTLE = 2
WORDS = 8
# --at words=N runs one continuous segment of N words instead, as make typical does
CONTINUOUS = os.environ.get("SIGNOFF_WORDS")
# --at frequency=F sets the input tone in Hz, as make sndr128 does
FREQUENCY = os.environ.get("SIGNOFF_FREQUENCY", "62.5k")
# --at strict=1 runs at the reference tolerances (reltol=1e-4, trtol=1, 1 ns step cap)
STRICT = int(float(os.environ.get("SIGNOFF_STRICT", "0")))
# The controller's share: the stock flow's routed netlist, replayed with each run's decisions
WORDS_BENCH = os.path.join(ROOT, "flow", "nssar_ctrl_words_tb.sv")
WORDS_SCOPE = "nssar_ctrl_words_tb/dut"
INIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/ngspice/.spiceinit")


def write_deck(folder, phase, words, strict):
    """The sine deck with its phase, length and tolerances, and its includes made absolute."""
    with open(os.path.join(ROOT, "benches/sine.sp")) as handle:
        text = handle.read()
    with open(os.path.join(ROOT, "benches/nssar_tb.inc")) as handle:
        wiring = handle.read().replace("$ROOT", ROOT)
    title, body = text.split("\n", 1)
    replacements = [
        (".param vin_offset=0 vin_amplitude=0.891 vin_frequency=62.5k vin_phase=0",
         f".param vin_offset=0 vin_amplitude=0.891 vin_frequency={FREQUENCY} vin_phase={phase}"),
        (".param strict=0", f".param strict={strict}"),
        (".param words=32", f".param words={words}"),
        (".include cells/nssar.spice", f".include {ROOT}/cells/nssar.spice"),
        (".include benches/nssar_tb.inc", wiring),
    ]
    for line, replacement in replacements:
        if line not in body:
            raise measure.MeasureError(f"the sine deck has no line '{line}'")
        body = body.replace(line, replacement)
    deck = f"""{title}
.include {os.environ['SIGNOFF_HEADER']}
.include {os.environ['SIGNOFF_NETLIST']}
{body}"""
    path = os.path.join(folder, "sine.sp")
    with open(path, "w") as handle:
        handle.write(deck)
    return path


def simulate(folder, phase, words):
    """Run one segment, and once more at a tighter reltol if the simulator gives up."""
    os.makedirs(folder, exist_ok=True)
    shutil.copy(INIT, os.path.join(folder, ".spiceinit"))
    runner.run_with_retry(folder, lambda strict: write_deck(folder, phase, words, strict),
                          os.path.join(folder, "run.log"), os.path.join(folder, "run.err"), STRICT,
                          f"{folder} (phase {phase} deg, {words} words)")
    try:
        cost = measure.frame_cost(measure.read_progress(os.path.join(folder, "run.log")))
        print(f"{folder}, per frame: {cost['accepted']:.0f} accepted and {cost['rejected']:.0f} rejected "
              f"timepoints, {cost['iterations']:.0f} iterations, {cost['seconds']:.1f} s of analysis")
    except measure.MeasureError as error:
        print(f"sine: no frame cost for {folder}: {error}")
    return folder


def release_time():
    """The reset release of the sine deck in ns."""
    with open(os.path.join(ROOT, "benches/sine.sp")) as handle:
        match = re.search(r"^\.param release_time=(\S+)n$", handle.read(), re.MULTILINE)
    if not match:
        raise measure.MeasureError("the sine deck gives no release_time in ns")
    return float(match.group(1))


def build_controller(folder):
    """Run the stock flow on the controller, as the flow bench does, in this bench's own folder."""
    try:
        return flow.build(os.path.join(folder, "controller"), os.path.join(ROOT, "rtl", "nssar_ctrl.sv"))
    except flow.FlowError as error:
        return error


def controller_power(built, results, post):
    """The controller's power in uW at the typical cell library, averaged over the runs' power windows.

    Each run's words give its decisions, which the routed netlist converts again from the deck's reset
    release in Icarus, and the activity of the same window as the analog pins gives the power report.
    """
    if isinstance(built, Exception):
        raise measure.MeasureError(f"controller flow: {built}")
    work, environment, log_dir, paths = built
    release = release_time()
    runs, windows = [], []
    for index, result in enumerate(results):
        record = result[7]
        text, expected = post.controller_frames(record)
        frames = os.path.join(work, f"frames{index}.txt")
        with open(frames, "w") as handle:
            handle.write(text)
        vcd = os.path.join(work, f"words{index}.vcd")
        runs.append([f"+frames={frames}", f"+release={release}", f"+start={record['start'] * 1e9:.4f}",
                     f"+stop={record['stop'] * 1e9:.4f}", f"+expected={expected}", f"+vcd={vcd}"])
        windows.append((vcd, record["stop"] - record["start"]))
    try:
        flow.simulate_netlist(work, WORDS_BENCH, paths["netlist"], paths["platform"], log_dir, runs, name="words")
        powers = []
        for index, (vcd, _) in enumerate(windows):
            report = flow.run_report("typical", paths, environment, log_dir, power=True, vcd=vcd,
                                     name=f"words{index}", scope=WORDS_SCOPE)
            powers.append(flow.total_power_uw(report))
    except flow.FlowError as error:
        raise measure.MeasureError(f"controller power: {error}") from error
    print("controller power of each run at the typical cell library, in uW: "
          + " ".join(f"{value:.2f}" for value in powers))
    return measure.mean_weighted(powers, [duration for _, duration in windows])


def main():
    folder = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    dvdd = float(os.environ["SIGNOFF_DVDD"])
    post = runner.load_bench(ROOT, "sine_post")

    # Plan the segments
    if CONTINUOUS:
        plan = [(os.path.join(folder, "run0"), 0, int(float(CONTINUOUS)), 0)]
    else:
        plan = [(os.path.join(folder, f"run{index}"), 90 * index, SETTLE + WORDS, SETTLE)
                for index in range(SEGMENTS)]

    # Run them side by side, with the controller's flow beside them
    with ThreadPoolExecutor(max_workers=len(plan) + 1) as pool:
        built = pool.submit(build_controller, folder)
        list(pool.map(lambda item: simulate(*item[:3]), plan))
        built = built.result()

    # Measure each segment
    results = [post.read_segment(path, vdd, dvdd, words - skip, skip) for path, _, words, skip in plan]
    errors = [value for result, (_, _, _, skip) in zip(results, plan) for value in result[0][skip:]]
    duration = sum(result[4] for result in results)
    powers = {name: sum(result[3][name] * result[4] for result in results) / duration for name in results[0][3]}
    windows = sum(result[6] for result in results)
    bf1_current = sum(result[5] * result[6] for result in results) / windows

    print(f"power over {duration * 1e6:.3f} us of whole frames, in uW: "
          + " ".join(f"{name} {value * 1e6:.2f}" for name, value in powers.items()))
    print(f"bf1 supply current with bf_en high, {windows} windows: {bf1_current * 1e6:.2f} uA")
    print(f"words = {len(errors)}")
    print(f"max_error_lsb = {measure.worst(errors):.4f}")
    # Add the controller's share
    # Without it the power row has no figure and fails, and the figures above and below stand.
    try:
        for line in post.power_shares(powers, controller_power(built, results, post)):
            print(line)
    except measure.MeasureError as error:
        print(f"sine: no power figure: {error}")
    print(f"bf1_integrate_ua = {bf1_current * 1e6:.3f}")

    # Fit the loop to the word errors and the last decisions of every segment from reset
    # A failed fit prints no loop figures, so their goals fail, and the figures above stand.
    first_words = [result[:3] for result in results]
    try:
        first, second, scale, lsb_gain, residual = measure.ntf_fit_segments(first_words)
    except measure.MeasureError as error:
        print(f"sine: no loop fit: {error}")
        return
    print(f"ntf zeros {first:.3f} and {second:.3f}, comparator scale {scale:.1f} LSB/V, last-bit weight "
          f"{lsb_gain:.3f} LSB, largest residual {residual:.3f} LSB")
    print(f"ntf_zero_min = {second:.4f}")
    print(f"ns_residual_lsb = {residual:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, subprocess.TimeoutExpired) as error:
        print(f"sine: {error}")
        sys.exit(1)
