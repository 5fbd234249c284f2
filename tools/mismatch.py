"""Mismatch spreads of the comparator offset and the flip differences."""
import argparse
import glob
import json
import os
import re
import resource
import shutil
import subprocess
import sys
import threading
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from nssar import figures
from nssar.measure import MeasureError

CONFIG = "signoff/nssar.toml"
CORNER = "typ_1p20V_27C"
SAMPLES = 30

# log, figures and signoff cores of each bench
# A flip sample runs FLIP_WORKERS simulations itself, so signoff runs two samples at a time on 8 cores.
BENCHES = {
    "comparator": {"log": "run.log", "figures": [("offset_mv", "mV")], "jobs": 8},
    "flip": {"log": "command.log", "jobs": 2,
             "figures": [("threshold_diff_lsb", "LSB"), ("int1_error_diff_lsb", "LSB"),
                         ("int2_error_diff_lsb", "LSB")]},
}
FLIP_WORKERS = "4"


def cpu_minutes():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (usage.ru_utime + usage.ru_stime) / 60


def sample_folders(out, bench):
    folders = glob.glob(os.path.join(out, "spec", bench, f"{CORNER}_sample_*"))
    return sorted(folders, key=lambda folder: int(folder.rsplit("_", 1)[1]))


def finished(folder, bench):
    """True once a sample's log holds its last figure."""
    path = os.path.join(folder, BENCHES[bench]["log"])
    last = BENCHES[bench]["figures"][-1][0]
    return os.path.exists(path) and last in figures.read_figures(path)


def watch(out, bench, stop, started):
    """Print the count of finished samples whenever it grows."""
    reported = 0
    while not stop.wait(20):
        done = sum(finished(folder, bench) for folder in sample_folders(out, bench))
        if done > reported:
            reported = done
            print(f"mismatch: {bench}: {done} of {SAMPLES} samples, {(time.time() - started) / 60:.1f} min",
                  flush=True)


def run(bench, samples, out):
    """All samples of one bench through signoff sim, with fixed seeds 1 to samples."""
    folder = os.path.join(out, bench)
    command = ["signoff", "sim", CONFIG, bench, "--corner", CORNER, "--samples", str(samples),
               "-j", str(BENCHES[bench]["jobs"]), "--out", folder]
    print(f"mismatch: {' '.join(command)}", flush=True)
    environment = dict(os.environ, FLIP_WORKERS=FLIP_WORKERS)
    started, cpu = time.time(), cpu_minutes()
    stop = threading.Event()
    watcher = threading.Thread(target=watch, args=(folder, bench, stop, started), daemon=True)
    watcher.start()
    with open(f"{folder}.log", "w") as log:
        result = subprocess.run(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT, env=environment)
    stop.set()
    watcher.join()
    done = sum(finished(sample, bench) for sample in sample_folders(folder, bench))
    print(f"mismatch: {bench}: {done} of {samples} samples finished", flush=True)
    minutes = {"wall": (time.time() - started) / 60, "cpu": cpu_minutes() - cpu}
    print(f"mismatch: {bench}: signoff sim exit {result.returncode}, {minutes['wall']:.1f} min wall, "
          f"{minutes['cpu']:.1f} min CPU", flush=True)
    return folder, minutes


def seed_of(folder):
    """The seed that signoff gave a sample, from the options line of its deck or header."""
    for name in ("header.spice", "run.sp"):
        path = os.path.join(folder, name)
        if os.path.exists(path):
            with open(path) as handle:
                match = re.search(r"^\.option seed=(\d+)", handle.read(), re.MULTILINE)
            if match:
                return int(match.group(1))
    raise MeasureError(f"no seed in {folder}")


def collect(bench, folder, samples):
    """Figures of every sample; a sample without them is a failed run.

    With samples None only the finished samples are read, for a run that is still going or was stopped.
    """
    values = {name: [] for name, _ in BENCHES[bench]["figures"]}
    seeds, failed = [], []
    folders = sample_folders(folder, bench)
    if samples is None:
        folders = [sample for sample in folders if finished(sample, bench)]
    elif len(folders) != samples:
        failed.append(f"{bench}: {len(folders)} sample folders, expected {samples}")
    for sample in folders:
        found = figures.read_figures(os.path.join(sample, BENCHES[bench]["log"]))
        missing = [name for name in values if name not in found]
        if missing:
            failed.append(f"{bench}: {os.path.basename(sample)} printed no {', '.join(missing)}")
            continue
        seeds.append(seed_of(sample))
        for name in values:
            values[name].append(found[name])
    return seeds, values, failed


def table(spreads):
    rows = []
    for key, (unit, spread) in spreads.items():
        rows.append([f"``{key}``", str(spread["count"]), f"{spread['mean']:.3f} {unit}",
                     f"{spread['sigma']:.3f} {unit}", f"{spread['worst']:.3f} {unit}"])
    return figures.list_table(["Figure", "Seeds", "Mean", "Standard deviation", "Worst"], rows)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/mismatch")
    parser.add_argument("--samples", type=int, default=SAMPLES)
    parser.add_argument("--datasheet", help="document whose mismatch block takes the table")
    parser.add_argument("--collect", action="store_true",
                        help="read the finished samples of an earlier or running sweep, and run nothing")
    arguments = parser.parse_args()
    out = os.path.join(ROOT, arguments.out)
    if not arguments.collect:
        shutil.rmtree(out, ignore_errors=True)
        os.makedirs(out)

    # run both benches, the short one first
    spreads, failed, record = {}, [], {}
    for bench in BENCHES:
        if arguments.collect:
            folder, minutes = os.path.join(out, bench), None
        else:
            folder, minutes = run(bench, arguments.samples, out)
        seeds, values, missing = collect(bench, folder, None if arguments.collect else arguments.samples)
        failed += missing
        record[bench] = {"minutes": minutes, "seeds": seeds, "values": values}
        for (name, unit) in BENCHES[bench]["figures"]:
            if len(values[name]) >= 2:
                spreads[f"{bench}.{name}"] = (unit, figures.spread(values[name]))

    # report
    for key, (unit, spread) in spreads.items():
        print(f"mismatch: {key}: {spread['count']} seeds, mean {spread['mean']:.4f}, sigma {spread['sigma']:.4f}, "
              f"worst {spread['worst']:.4f} {unit}", flush=True)
    text = table(spreads)
    name = "partial" if arguments.collect else "results"
    with open(os.path.join(out, f"{name}.json"), "w") as handle:
        json.dump({"corner": CORNER, "benches": record, "failed": failed,
                   "spreads": {key: spread for key, (_, spread) in spreads.items()}}, handle, indent=1)
    with open(os.path.join(out, f"{name}.rst"), "w") as handle:
        handle.write(text)
    print(f"mismatch: table in {arguments.out}/{name}.rst", flush=True)
    if failed:
        for failure in failed:
            print(f"mismatch: FAILED RUN {failure}", flush=True)
        return 1
    if arguments.datasheet:
        figures.write_block(os.path.join(ROOT, arguments.datasheet), "mismatch", text)
        print(f"mismatch: table written into {arguments.datasheet}", flush=True)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasureError as error:
        print(f"mismatch: {error}", flush=True)
        sys.exit(1)
