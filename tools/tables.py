#!/usr/bin/env python3
"""Device tables for sg13_lv MOS at the locked corners."""

import argparse
import csv
import os
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MODELS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/ngspice/models")

CORNERS = {
    "typ_1p20V_27C": ("mos_tt", "res_typ", "cap_typ", 1.20, 27),
    "ss_1p08V_m40C": ("mos_ss", "res_wcs", "cap_wcs", 1.08, -40),
    "ff_1p32V_85C": ("mos_ff", "res_bcs", "cap_bcs", 1.32, 85),
}

LENGTHS = [0.13, 0.18, 0.25, 0.5, 1.0, 2.0, 5.0, 10.0]
DRAIN_VOLTAGES = [0.3, 0.6]
TABLE_WIDTH = 10.0
SWITCH_LENGTHS = [0.13, 1.0, 5.0]
SWITCH_WIDTH = 1.0
SWITCH_PROBE = 1e-3
INVERTER_LOADS = [5, 20, 100]
GATE_STEP = 0.01
PROBE_FREQUENCY = 1e8
DEVICES = ("nmos", "pmos", "switch", "inverter")


def junction(width):
    """Return the as/ad/ps/pd text of a single finger of this width in um."""
    area = width * 0.34
    perimeter = 2 * (width + 0.34)
    return f"as={area:.4g}p ad={area:.4g}p ps={perimeter:.4g}u pd={perimeter:.4g}u"


def control_start(vectors):
    """Open a control block that writes the named vectors with full precision."""
    return [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=8",
        "save " + " ".join(vectors),
    ]


def header(corner):
    mos, res, cap, vdd, temp = CORNERS[corner]
    return (
        f".lib {MODELS}/cornerMOSlv.lib {mos}\n"
        f".lib {MODELS}/cornerRES.lib {res}\n"
        f".lib {MODELS}/cornerCAP.lib {cap}\n"
        f".temp {temp}\n"
        f".param vdd={vdd}\n"
    )


def tag(length):
    return f"{length:g}".replace(".", "p")


def transistor_deck(corner, device):
    """Build the deck of one device type, with one instance for each L and VDS.

    ID, gm and gds come from a DC sweep of VGS with the PSP operating-point values. The model's own
    cgg leaves out overlap and fringe capacitance (a quarter of the total at L = 0.13 um), so cgg is
    taken from the imaginary gate current of a 100 MHz AC run at every step of the sweep instead.
    """
    vdd = CORNERS[corner][3]
    sign = 1 if device == "nmos" else -1
    lines = [f"{device} table {corner}", header(corner), "vg g 0 0"]
    vectors = []
    probes = []
    for length in LENGTHS:
        for vds in DRAIN_VOLTAGES:
            name = f"l{tag(length)}d{tag(vds)}"
            lines.append(f"vd_{name} d_{name} 0 {sign * vds}")
            lines.append(f"vx_{name} g_{name} g dc 0 ac 1")
            lines.append(
                f"x{name} d_{name} g_{name} 0 0 sg13_lv_{device} w={TABLE_WIDTH}u l={length}u "
                + junction(TABLE_WIDTH)
            )
            instance = f"@n.x{name}.nsg13_lv_{device}"
            vectors += [f"i(vd_{name})"] + [f"{instance}[{p}]" for p in ("gm", "gds")]
            probes.append(f"i(vx_{name})")
    stop = sign * vdd
    count = int(round(vdd / GATE_STEP))
    lines += control_start(vectors + probes) + [
        f"dc vg 0 {stop:.4f} {sign * GATE_STEP}",
        f"wrdata {device}.dat " + " ".join(vectors),
        "unset wr_vecnames",
        "set appendwrite",
        "let step = 0",
        f"while step le {count}",
        f"let bias = step * {sign * GATE_STEP}",
        "alter vg dc = $&bias",
        f"ac lin 1 {PROBE_FREQUENCY:g} {PROBE_FREQUENCY:g}",
        "wrdata cgg.dat " + " ".join(f"imag({p})" for p in probes),
        "destroy",
        "let step = step + 1",
        "end",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def switch_deck(corner):
    """Build the DC deck of the switches: a 1 mV probe across each one, node swept rail to rail."""
    vdd = CORNERS[corner][3]
    lines = [f"switch table {corner}", header(corner), "va a 0 0", "vhigh high 0 {vdd}"]
    vectors = []
    for length in SWITCH_LENGTHS:
        for kind in ("nmos", "pmos", "tg"):
            name = f"{kind}{tag(length)}"
            lines.append(f"vp_{name} b_{name} a {SWITCH_PROBE}")
            nmos = f"sg13_lv_nmos w={SWITCH_WIDTH}u l={length}u " + junction(SWITCH_WIDTH)
            pmos = f"sg13_lv_pmos w={SWITCH_WIDTH}u l={length}u " + junction(SWITCH_WIDTH)
            if kind in ("nmos", "tg"):
                lines.append(f"xn_{name} a high b_{name} 0 {nmos}")
            if kind in ("pmos", "tg"):
                lines.append(f"xp_{name} a 0 b_{name} high {pmos}")
            vectors.append(f"i(vp_{name})")
    lines += control_start(vectors) + [
        f"dc va 0 {vdd:.4f} {GATE_STEP}",
        "wrdata switch.dat " + " ".join(vectors),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def inverter_deck(corner):
    """Build the transient deck of a minimum inverter at each load, with 10-90% output edges."""
    vdd = CORNERS[corner][3]
    lines = [
        f"inverter table {corner}",
        header(corner),
        "vsupply vdd 0 {vdd}",
        "vin in 0 pulse(0 {vdd} 0.2n 100p 100p 2n 4.2n)",
    ]
    for load in INVERTER_LOADS:
        lines += [
            f"xn{load} out{load} in 0 0 sg13_lv_nmos w=0.5u l=0.13u " + junction(0.5),
            f"xp{load} out{load} in vdd vdd sg13_lv_pmos w=1u l=0.13u " + junction(1.0),
            f"c{load} out{load} 0 {load}f",
        ]
    lines += [".control", "set num_threads=1", "save in " + " ".join(f"out{c}" for c in INVERTER_LOADS)]
    lines.append("tran 1p 4.4n")
    half, low, high = 0.5 * vdd, 0.1 * vdd, 0.9 * vdd
    for load in INVERTER_LOADS:
        out = f"out{load}"
        lines += [
            f"meas tran fall{load} trig v({out}) val={high} fall=1 targ v({out}) val={low} fall=1",
            f"meas tran rise{load} trig v({out}) val={low} rise=1 targ v({out}) val={high} rise=1",
            f"meas tran tphl{load} trig v(in) val={half} rise=1 targ v({out}) val={half} fall=1",
            f"meas tran tplh{load} trig v(in) val={half} fall=1 targ v({out}) val={half} rise=1",
        ]
        for quantity in ("tphl", "tplh", "fall", "rise"):
            lines.append(f"echo result {quantity} {load} $&{quantity}{load}")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_deck(folder, text):
    """Write a deck into its own folder and run ngspice there."""
    os.makedirs(folder, exist_ok=True)
    for stale in os.listdir(folder):
        if stale.endswith(".dat"):
            os.remove(os.path.join(folder, stale))
    init = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/ngspice/.spiceinit")
    shutil.copy(init, os.path.join(folder, ".spiceinit"))
    with open(os.path.join(folder, "deck.sp"), "w") as handle:
        handle.write(text)
    environment = dict(os.environ, PDK="ihp-sg13g2")
    result = subprocess.run(
        ["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
        capture_output=True, text=True, timeout=300,
    )
    log = result.stdout + result.stderr
    with open(os.path.join(folder, "deck.log"), "w") as handle:
        handle.write(log)
    lowered = log.lower()
    # ngspice can exit 0 after a failed analysis, so scan the log as well
    for marker in ("error", "failed", "timestep too small", "singular matrix"):
        if marker in lowered:
            raise RuntimeError(f"{folder}: ngspice reported '{marker}', see deck.log")
    if result.returncode != 0:
        raise RuntimeError(f"{folder}: ngspice exited with {result.returncode}, see deck.log")
    return log


def read_data(path):
    """Read a wrdata file written with a single scale and vector names."""
    with open(path) as handle:
        names = handle.readline().split()
        values = np.loadtxt(handle, ndmin=2)
    if values.shape[1] != len(names) or not np.all(np.isfinite(values)):
        raise RuntimeError(f"{path}: unreadable or non-finite data")
    return names, values


def transistor_rows(folder, device):
    names, values = read_data(os.path.join(folder, f"{device}.dat"))
    column = {name: values[:, i] for i, name in enumerate(names)}
    gate = np.abs(values[:, 0])

    # convert the gate current to capacitance
    capacitance = -np.loadtxt(os.path.join(folder, "cgg.dat"), ndmin=2)[:, 1:] / (2 * np.pi * PROBE_FREQUENCY)
    if capacitance.shape != (len(gate), len(LENGTHS) * len(DRAIN_VOLTAGES)) or not np.all(capacitance > 0):
        raise RuntimeError(f"{device}: cgg.dat does not match the DC sweep")
    rows = []
    index = 0
    for length in LENGTHS:
        for vds in DRAIN_VOLTAGES:
            name = f"l{tag(length)}d{tag(vds)}"
            instance = f"@n.x{name}.nsg13_lv_{device}"
            current = np.abs(column[f"i(vd_{name})"])
            gm = np.abs(column[f"{instance}[gm]"])
            gds = np.abs(column[f"{instance}[gds]"])
            cgg = capacitance[:, index]
            index += 1
            # check the model transconductance against the sweep itself
            numeric = np.gradient(current, gate)
            strong = current > 1e-3 * current.max()
            error = np.abs(numeric[strong][2:-2] - gm[strong][2:-2]) / gm[strong][2:-2]
            if error.size and np.median(error) > 0.05:
                raise RuntimeError(f"{device} {name}: gm differs from d(id)/d(vgs) by {np.median(error):.0%}")
            for k in range(len(gate)):
                rows.append([
                    length, round(gate[k], 4), vds, current[k] / TABLE_WIDTH,
                    gm[k] / current[k], gm[k] / gds[k], gm[k] / (2 * np.pi * cgg[k]),
                ])
    return ["L_um", "vgs", "vds", "id_per_w", "gm_id", "gm_gds", "ft_hz"], rows


def switch_rows(folder):
    names, values = read_data(os.path.join(folder, "switch.dat"))
    column = {name: values[:, i] for i, name in enumerate(names)}
    rows = []
    for length in SWITCH_LENGTHS:
        resistance = {}
        for kind in ("nmos", "pmos", "tg"):
            current = np.abs(column[f"i(vp_{kind}{tag(length)})"])
            resistance[kind] = SWITCH_PROBE / np.maximum(current, 1e-18)
        for k, node in enumerate(values[:, 0]):
            rows.append([
                length, SWITCH_WIDTH, round(node, 4),
                resistance["nmos"][k], resistance["pmos"][k], resistance["tg"][k],
            ])
    return ["L_um", "W_um", "vnode", "ron_nmos", "ron_pmos", "ron_tg"], rows


def inverter_rows(log):
    found = {}
    for line in log.splitlines():
        parts = line.split()
        if len(parts) == 4 and parts[0] == "result":
            found[(parts[1], int(parts[2]))] = float(parts[3])
    rows = []
    for load in INVERTER_LOADS:
        values = [found.get((q, load)) for q in ("tphl", "tplh", "fall", "rise")]
        # a failed meas leaves no value, so refuse zeros and gaps alike
        if any(v is None or not 0 < v < 4e-9 for v in values):
            raise RuntimeError(f"inverter {load} fF: a measurement failed ({values})")
        tphl, tplh, fall, rise = values
        rows.append([load, tphl * 1e12, tplh * 1e12, 0.5e12 * (tphl + tplh), rise * 1e12, fall * 1e12])
    return ["cload_ff", "tphl_ps", "tplh_ps", "delay_ps", "rise_ps", "fall_ps"], rows


def write_csv(path, columns, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(columns)
        for row in rows:
            writer.writerow([f"{v:.6g}" for v in row])


def build(corner, device, out):
    folder = os.path.join(out, "decks", f"{corner}_{device}")
    if device in ("nmos", "pmos"):
        run_deck(folder, transistor_deck(corner, device))
        columns, rows = transistor_rows(folder, device)
    elif device == "switch":
        run_deck(folder, switch_deck(corner))
        columns, rows = switch_rows(folder)
    else:
        columns, rows = inverter_rows(run_deck(folder, inverter_deck(corner)))
    write_csv(os.path.join(out, f"{corner}_{device}.csv"), columns, rows)
    return len(rows)


def load(corner, device, folder=None):
    """Return the rows of one table as dictionaries of floats."""
    folder = folder or os.path.join(ROOT, "build", "tables")
    with open(os.path.join(folder, f"{corner}_{device}.csv"), newline="") as handle:
        return [{k: float(v) for k, v in row.items()} for row in csv.DictReader(handle)]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/tables")
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--corner", action="append", choices=sorted(CORNERS))
    args = parser.parse_args()
    out = os.path.abspath(args.out)
    os.makedirs(out, exist_ok=True)
    start = time.time()

    # run every corner and table, at most three ngspice at once
    jobs = [(c, d) for c in (args.corner or CORNERS) for d in DEVICES]
    failures = 0
    with ThreadPoolExecutor(max_workers=max(1, min(args.jobs, 3))) as pool:
        futures = {job: pool.submit(build, job[0], job[1], out) for job in jobs}
        for (corner, device), future in futures.items():
            try:
                count = future.result()
                print(f"{corner} {device}: {count} rows ({time.time() - start:.1f} s)", flush=True)
            except Exception as problem:
                failures += 1
                print(f"{corner} {device}: FAILED: {problem}", flush=True)

    print(f"tables: {len(jobs) - failures} of {len(jobs)} written to {out} in {time.time() - start:.1f} s")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
