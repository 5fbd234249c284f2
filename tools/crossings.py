"""Crossed corners of the block benches."""
import argparse
import glob
import json
import os
import shutil
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from nssar import figures, runner
from nssar.measure import MeasureError

CONFIG = "signoff/nssar.toml"
LIMITS = "signoff/nssar.limits.toml"
MODELS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/ngspice/models")
BENCHES = ["bf1", "bf1_settle", "bf2", "bias", "comparator", "dac_track", "stack_step"]
WORKERS = 2

# Own figures of the design where no row of the specification exists
OWN_LIMITS = [
    figures.Limit("bf1", "feedback_margin_v", "feedback device VSD over VDSsat", minimum=0, unit="V"),
    figures.Limit("bf1", "input_margin_v", "input device VSD over VDSsat", minimum=0, unit="V"),
    figures.Limit("bf1", "tail_margin_v", "tail VDS over VDSsat and 50 mV", minimum=0, unit="V"),
    figures.Limit("comparator", "resolve_ns", "1 mV resolved within the half-cycle budget", maximum=10, unit="ns"),
    figures.Limit("comparator", "wrong_decisions", "decisions at 1 mV", maximum=0),
    figures.Limit("comparator", "failed_measures", "measures of the comparator bench", maximum=0),
    figures.Limit("dac_track", "ron_max_ohm", "input gates over the input range", maximum=2000, unit="ohm"),
    figures.Limit("dac_track", "msb_settle_ns", "MSB step at the top plate to 0.1 LSB", maximum=5, unit="ns"),
    figures.Limit("stack_step", "settle_ns", "MSB step at the comparator node to 0.1 LSB", maximum=5, unit="ns"),
]

# Figures printed beside the judged ones
REPORTED = [("bf1", "vcm_v", "V"), ("comparator", "offset_mv", "mV"), ("dac_track", "sample_error_lsb", "LSB"),
            ("stack_step", "error_at_half_cycle_lsb", "LSB")]


class Case:
    """One crossing: devices, supply and temperature, and the sections of the passives."""

    def __init__(self, name, corner, vdd, temp, passives=None, check_of=None):
        self.name = name
        self.corner = corner
        self.vdd = vdd
        self.temp = temp
        self.passives = passives
        self.check_of = check_of

    def sections(self, corners):
        """Process and passive sections: the locked corner's, with the passives swapped where asked."""
        corner = corners[self.corner]
        if self.passives:
            return corner["process"], {"res": self.passives, "cap": self.passives, "hbt": self.passives}
        return corner["process"], {key: corner[key] for key in ("res", "cap", "hbt")}

    def label(self, corners):
        process, passives = self.sections(corners)
        return f"{process}, {self.vdd:g} V, {self.temp:g} C, res and cap {passives['res']}"

    def direct(self):
        """True where signoff cannot pick the sections, so the script runs ngspice itself."""
        return self.passives is not None or self.check_of is not None


CASES = [
    Case("ss_1p08V_m40C", "ss_1p08V_m40C", 1.08, -40),
    Case("ff_1p08V_85C", "ff_1p32V_85C", 1.08, 85),
    Case("ss_1p32V_m40C", "ss_1p08V_m40C", 1.32, -40),
    Case("ff_1p32V_85C_wcs", "ff_1p32V_85C", 1.32, 85, passives="wcs"),
    Case("ss_1p08V_m40C_bcs", "ss_1p08V_m40C", 1.08, -40, passives="bcs"),
]

# The direct path is held against signoff's own run of the reference case
CHECK = Case("ss_1p08V_m40C_direct", "ss_1p08V_m40C", 1.08, -40, check_of="ss_1p08V_m40C")


def load_toml(path):
    with open(os.path.join(ROOT, path), "rb") as handle:
        return tomllib.load(handle)


def run_signoff(case, corners, out):
    """All benches of one case through signoff sim, supply and temperature set with --at."""
    corner = corners[case.corner]
    command = ["signoff", "sim", CONFIG, *BENCHES, "--corner", case.corner, "--samples", "0",
               "-j", str(WORKERS), "--out", out]
    if case.vdd != corner["vdd"]:
        command += ["--at", f"vdd={case.vdd:g}"]
    if case.temp != corner["temp"]:
        command += ["--at", f"temp={case.temp:g}"]
    print(f"crossings: {case.name}: {' '.join(command)}", flush=True)
    with open(f"{out}.log", "w") as log:
        result = subprocess.run(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
    print(f"crossings: {case.name}: signoff sim exit {result.returncode}, log {out}.log", flush=True)
    logs = {}
    for bench in BENCHES:
        found = glob.glob(os.path.join(out, "spec", bench, "*", "run.log"))
        if len(found) != 1:
            raise MeasureError(f"{case.name}: {len(found)} run logs of {bench} under {out}")
        logs[bench] = found[0]
    return logs


def header(case, corners, options):
    """The kit's corner sections, temperature, supply and options, in the form of signoff's own header."""
    process, passives = case.sections(corners)
    return "\n".join([
        f"* crossing {case.name}: {case.label(corners)}",
        f".lib {MODELS}/cornerMOSlv.lib mos_{process}",
        f".lib {MODELS}/cornerMOShv.lib mos_{process}",
        f".lib {MODELS}/cornerRES.lib res_{passives['res']}",
        f".lib {MODELS}/cornerCAP.lib cap_{passives['cap']}",
        f".lib {MODELS}/cornerHBT.lib hbt_{passives['hbt']}",
        f".lib {MODELS}/cornerDIO.lib dio_{process}",
        f".include {MODELS}/sg13g2_bondpad.lib",
        f".option seed=1 {options}",
        f".temp {case.temp:g}",
        f".param vdd={case.vdd:g}",
        f".param dvdd={case.vdd:g}",
        ".include cells.spice",
        "",
    ])


def deck_body(run_deck):
    """The bench deck as signoff ran it, after its header's include of the cells.

    signoff's deck is taken rather than the project's, because signoff renames the probes of an
    extracted cell (xdut.xha.raw becomes xdut.xha_raw); a block bench carries no models or cells of
    its own.
    """
    with open(run_deck) as handle:
        lines = handle.read().splitlines()
    marks = [index for index, line in enumerate(lines) if line.strip().lower() == ".include cells.spice"]
    if len(marks) != 1:
        raise MeasureError(f"{run_deck} has {len(marks)} includes of cells.spice, not one")
    body = lines[marks[0] + 1:]
    own = [line for line in body if line.lower().startswith((".lib", ".include", ".inc "))]
    if own:
        raise MeasureError(f"{run_deck}: the deck includes {own[0]!r}, which a direct run cannot replace")
    return "\n".join(body) + "\n"


def run_direct(case, bench, corners, configuration, reference_logs, init, out):
    """One bench deck under a header of the script's own, with the cells that signoff wrote."""
    folder = os.path.join(out, bench)
    shutil.rmtree(folder, ignore_errors=True)
    os.makedirs(folder)
    reference = os.path.dirname(reference_logs[bench])
    shutil.copy(os.path.join(reference, "cells.spice"), folder)
    shutil.copy(init, os.path.join(folder, ".spiceinit"))
    with open(os.path.join(folder, "run.sp"), "w") as handle:
        handle.write(header(case, corners, configuration["spice"]["options"])
                     + deck_body(os.path.join(reference, "run.sp")))
    print(f"crossings: {case.name}: running {bench}", flush=True)
    log_path = os.path.join(folder, "run.log")
    with open(log_path, "w") as log:
        returncode = runner.ngspice(["-b", "run.sp"], folder, log, subprocess.STDOUT, None)
    if returncode != 0:
        raise MeasureError(f"{case.name}: ngspice exit {returncode} on {bench}, see {log_path}")
    print(f"crossings: {case.name}: finished {bench}", flush=True)
    return log_path


def collect(case, logs):
    """Figures and ngspice errors of each bench log of a case."""
    results = {}
    for bench, path in logs.items():
        with open(path, errors="replace") as handle:
            text = handle.read()
        results[bench] = {"log": os.path.relpath(path, ROOT), "figures": figures.parse_figures(text),
                          "errors": figures.error_lines(text)}
    return results


def judge(results, limits):
    """Pass or fail of each limit, and the runs that failed."""
    verdicts = {}
    broken = []
    for bench, result in results.items():
        if result["errors"]:
            broken.append(f"{bench}: {result['errors'][0]}")
    for limit in limits:
        value = results[limit.bench]["figures"].get(limit.figure)
        if value is None:
            broken.append(f"{limit.bench}: no figure {limit.figure}")
        verdicts[f"{limit.bench}.{limit.figure}"] = {"value": value, "met": limit.met(value)}
    return verdicts, broken


def check_direct(check, reference):
    """The direct path at the reference case must give signoff's figures."""
    differences = []
    for bench in BENCHES:
        ours = check[bench]["figures"]
        theirs = reference[bench]["figures"]
        for name, value in theirs.items():
            other = ours.get(name)
            if other is None or abs(other - value) > 1e-6 * max(1.0, abs(value)):
                differences.append(f"{bench}.{name}: signoff {value:g}, direct {other}")
    return differences


def table(cases, corners, limits, outcome):
    """The datasheet table: one row a figure, one column a case."""
    header = ["Figure (bench)", "Limit", *[case.label(corners) for case in cases]]
    rows = []
    for limit in limits:
        key = f"{limit.bench}.{limit.figure}"
        source = limit.source if limit in OWN_LIMITS else f"row {limit.source}"
        cells = []
        for case in cases:
            verdict = outcome[case.name]["verdicts"][key]
            cells.append(figures.number(verdict["value"]) + ("" if verdict["met"] else " (missed)"))
        rows.append([f"``{limit.figure}`` ({limit.bench}), {source}", limit.text(), *cells])
    for bench, figure, unit in REPORTED:
        cells = [figures.number(outcome[case.name]["results"][bench]["figures"].get(figure)) for case in cases]
        rows.append([f"``{figure}`` ({bench})", f"reported, {unit}", *cells])
    summary = []
    for case in cases:
        missed = [key for key, verdict in outcome[case.name]["verdicts"].items() if not verdict["met"]]
        summary.append("met" if not missed else "missed " + ", ".join(f"``{key}``" for key in missed))
    rows.append(["Case", "", *summary])
    return figures.list_table(header, rows)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/crossings")
    parser.add_argument("--datasheet", help="document whose crossings block takes the table")
    arguments = parser.parse_args()
    out = os.path.join(ROOT, arguments.out)
    shutil.rmtree(out, ignore_errors=True)
    os.makedirs(out)

    configuration = load_toml(CONFIG)
    lock = load_toml(LIMITS)
    corners = {corner["name"]: corner for corner in lock["corner"]}
    limits = figures.row_limits(lock, BENCHES) + OWN_LIMITS
    started = time.time()

    # run the cases that signoff can set, the reference first
    logs = {}
    for case in CASES:
        if not case.direct():
            logs[case.name] = run_signoff(case, corners, os.path.join(out, case.name))
    reference = logs[CHECK.check_of]
    init = os.path.join(out, CHECK.check_of, "spice", ".spiceinit")

    # run the passive crossings and the check of the direct path with ngspice
    jobs = [(case, bench) for case in CASES + [CHECK] if case.direct() for bench in BENCHES]
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        paths = list(pool.map(lambda job: run_direct(job[0], job[1], corners, configuration, reference, init,
                                                     os.path.join(out, job[0].name)), jobs))
    for (case, bench), path in zip(jobs, paths):
        logs.setdefault(case.name, {})[bench] = path

    # judge every case
    outcome = {}
    broken = []
    for case in CASES + [CHECK]:
        results = collect(case, logs[case.name])
        verdicts, failures = judge(results, limits)
        outcome[case.name] = {"label": case.label(corners), "results": results, "verdicts": verdicts}
        broken += [f"{case.name}: {failure}" for failure in failures]
    differences = check_direct(outcome[CHECK.name]["results"], outcome[CHECK.check_of]["results"])
    broken += [f"direct path: {difference}" for difference in differences]
    print(f"crossings: the direct path {'differs from' if differences else 'reproduces'} signoff's run at "
          f"{CHECK.check_of}", flush=True)

    # report
    for case in CASES:
        missed = [key for key, verdict in outcome[case.name]["verdicts"].items() if not verdict["met"]]
        print(f"crossings: {case.name}: {'met' if not missed else 'missed ' + ', '.join(missed)}", flush=True)
    text = table(CASES, corners, limits, outcome)
    with open(os.path.join(out, "results.json"), "w") as handle:
        json.dump({"minutes": (time.time() - started) / 60, "cases": outcome, "broken": broken}, handle, indent=1)
    with open(os.path.join(out, "table.rst"), "w") as handle:
        handle.write(text)
    print(f"crossings: {(time.time() - started) / 60:.1f} min, table in {arguments.out}/table.rst", flush=True)
    if broken:
        for failure in broken:
            print(f"crossings: FAILED RUN {failure}", flush=True)
        return 1
    if arguments.datasheet:
        figures.write_block(os.path.join(ROOT, arguments.datasheet), "crossings", text)
        print(f"crossings: table written into {arguments.datasheet}", flush=True)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasureError as error:
        print(f"crossings: {error}", flush=True)
        sys.exit(1)
