"""Controller through the stock OpenROAD flow."""
import argparse
import os
import re
import resource
import shutil
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DESIGN = "nssar_ctrl"
PLATFORM = "ihp-sg13g2"
STAGES = ["synth", "floorplan", "place", "cts", "route", "finish"]
TOOLS = ["openroad", "yosys", "klayout", "make", "iverilog", "vvp"]
MODELS = [os.path.join(ROOT, "rtl", "sg13g2_lgcp_1.sv")]
LIBRARIES = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
    "typical": "sg13g2_stdcell_typ_1p20V_25C.lib",
}
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
ACTIVITY_BENCH = os.path.join(ROOT, "flow", "nssar_ctrl_activity_tb.sv")
ACTIVITY_SCOPE = "nssar_ctrl_activity_tb/dut"
WINDOWS = ["normal", "calibration"]
TIMEOUT = 1800


class FlowError(Exception):
    pass


def section(text, name):
    """Lines from the marker 'nssar_flow: NAME' to the next marker."""
    lines = text.splitlines()
    marker = f"nssar_flow: {name}"
    if lines.count(marker) != 1:
        raise FlowError(f"report holds {lines.count(marker)} '{marker}' lines, not one")
    start = lines.index(marker) + 1
    end = start
    while end < len(lines) and not lines[end].startswith("nssar_flow: "):
        end += 1
    return lines[start:end]


def worst_slack(text, check):
    """Worst slack in ns of one check ('setup' or 'hold') from a corner report."""
    kind = {"setup": "max", "hold": "min"}[check]
    values = [re.fullmatch(rf"worst slack (?:{kind} )?({NUMBER})", line.strip()) for line in section(text, check)]
    values = [float(match.group(1)) for match in values if match]
    if len(values) != 1:
        raise FlowError(f"no single worst {check} slack in the report")
    return values[0]


def corner_of(text):
    match = re.search(r"^nssar_flow: corner (\S+)$", text, re.MULTILINE)
    if not match:
        raise FlowError("report names no corner")
    return match.group(1)


def total_power_uw(text):
    """Total power in uW from the 'Total' row of report_power."""
    rows = [line.split() for line in section(text, "power") if line.split()[:1] == ["Total"]]
    if len(rows) != 1 or len(rows[0]) < 5:
        raise FlowError("no single Total row in the power report")
    if not re.fullmatch(NUMBER, rows[0][4]):
        raise FlowError(f"unreadable total power '{rows[0][4]}'")
    return float(rows[0][4]) * 1e6


def design_area(text):
    """Cell area in um^2 and core utilization in percent from report_design_area."""
    match = re.search(rf"^Design area ({NUMBER}) um\^2 ({NUMBER})% utilization", "\n".join(section(text, "area")),
                      re.MULTILINE)
    if not match:
        raise FlowError("no design area in the report")
    return float(match.group(1)), float(match.group(2))


def cell_counts(text):
    """Counts by type from report_cell_usage, with fill cells left out of the total."""
    counts = {}
    for line in section(text, "area"):
        match = re.fullmatch(rf"\s+(\S.*?)\s+(\d+)\s+({NUMBER})", line)
        if match:
            counts[match.group(1)] = int(match.group(2))
    if "Total" not in counts:
        raise FlowError("no cell usage in the report")
    counts["Total"] -= counts.get("Fill cell", 0)
    return counts


def electrical_violations(text):
    """Pins that break a slew, capacitance or fanout limit."""
    return sum("VIOLATED" in line for line in section(text, "electrical"))


def route_violations(log):
    """Violations left by the detailed router: the count of its last iteration."""
    counts = re.findall(r"Number of violations = (\d+)\.?\s*$", log, re.MULTILINE)
    if not counts:
        raise FlowError("the router log gives no violation count")
    if "Complete detail routing" not in log:
        raise FlowError("the router log does not end its routing")
    return int(counts[-1])


def worst_of_corners(reports, check):
    """Worse slack of the slow and fast corner reports, and each corner's own."""
    slacks = {}
    for text in reports:
        slacks[corner_of(text)] = worst_slack(text, check)
    if sorted(slacks) != ["fast", "slow"]:
        raise FlowError(f"corner reports cover {sorted(slacks)}, not fast and slow")
    return min(slacks.values()), slacks


def stage_errors(log_dir, count=10):
    """The first error lines of the flow's own logs."""
    lines = []
    for name in sorted(os.listdir(log_dir)) if os.path.isdir(log_dir) else []:
        with open(os.path.join(log_dir, name), errors="replace") as log:
            lines += [f"{name}: {line.rstrip()}" for line in log if re.search(r"error", line, re.IGNORECASE)]
    return lines[:count]


def untimed_models(text):
    """The flow's cell models without their specify blocks, whose delayed signals Icarus cannot build."""
    blocks = len(re.findall(r"^\s*specify\b", text, re.MULTILINE))
    if blocks == 0 or blocks != len(re.findall(r"^\s*endspecify\b", text, re.MULTILINE)):
        raise FlowError(f"cell models hold {blocks} specify blocks, not a matched set")
    text = re.sub(r"^\s*specify\b.*?^\s*endspecify\b[^\n]*\n", "", text, flags=re.MULTILINE | re.DOTALL)
    return re.sub(r"\bdelayed_(\w+)", r"\1", text)


def simulate_netlist(work, bench, netlist, platform, log_dir, runs, name="activity"):
    """Build a testbench with the routed netlist in Icarus, and run it once for each list of plusargs."""
    models = os.path.join(platform, "verilog", "sg13g2_stdcell.v")
    for path in (netlist, models):
        if not os.path.isfile(path):
            raise FlowError(f"missing {path}")
    cells = os.path.join(log_dir, "cells_untimed.v")
    with open(models) as source, open(cells, "w") as target:
        target.write(untimed_models(source.read()))
    image = os.path.join(log_dir, f"{name}.vvp")
    commands = [["iverilog", "-g2012", "-o", image, bench, netlist, cells]]
    commands += [["vvp", "-n", image] + arguments for arguments in runs]
    with open(os.path.join(log_dir, f"{name}.log"), "w") as log:
        for command in commands:
            print(f"flow: {os.path.basename(command[0])} {' '.join(command[-2:])}", flush=True)
            try:
                result = subprocess.run(command, cwd=work, stdout=log, stderr=subprocess.STDOUT, timeout=TIMEOUT)
            except (OSError, subprocess.TimeoutExpired) as error:
                raise FlowError(f"{command[0]}: {error}") from error
            if result.returncode != 0:
                raise FlowError(f"{command[0]} exited with {result.returncode}, see {log.name}")


def record_activity(work, netlist, platform, log_dir):
    """Simulate the routed netlist in Icarus and dump one VCD of each window."""
    vcds = {window: os.path.join(work, f"activity_{window}.vcd") for window in WINDOWS}
    simulate_netlist(work, ACTIVITY_BENCH, netlist, platform, log_dir,
                     [[f"+window={window}", f"+vcd={vcd}"] for window, vcd in vcds.items()])
    return vcds


def run_stages(work, environment, log_dir):
    """Run each flow stage with make, one log a stage."""
    make = ["make", "-f", os.path.join(environment["FLOW_HOME"], "Makefile")]
    for stage in STAGES:
        started = time.time()
        print(f"flow: {stage} ...", flush=True)
        log_path = os.path.join(log_dir, f"{stage}.log")
        with open(log_path, "w") as log:
            result = subprocess.run(make + [stage], cwd=work, env=environment, stdout=log, stderr=subprocess.STDOUT)
        if result.returncode != 0:
            for line in stage_errors(os.path.join(work, "logs", PLATFORM, DESIGN, "base")):
                print(f"flow: {line}", flush=True)
            raise FlowError(f"stage {stage} failed (exit {result.returncode}), see {log_path}")
        print(f"flow: {stage} done in {time.time() - started:.0f} s", flush=True)


def run_report(corner, paths, environment, log_dir, power=False, vcd="", name=None, scope=ACTIVITY_SCOPE):
    """Time the routed design with one library loaded, and return the report text.

    With a VCD the power report takes its activity from it, with the controller under scope, and
    otherwise from the default toggle rates.
    """
    environment = dict(environment, FLOW_CORNER=corner, FLOW_LIBERTY=paths["liberty"][corner],
                       FLOW_ODB=paths["odb"], FLOW_SPEF=paths["spef"], FLOW_SDC=paths["sdc"],
                       FLOW_POWER="1" if power else "0", FLOW_VCD=vcd, FLOW_VCD_SCOPE=scope)
    name = name or corner
    command = ["openroad", "-no_init", "-no_splash", "-threads", "2", "-exit",
               os.path.join(ROOT, "flow", "corner_report.tcl")]
    print(f"flow: report at the {corner} corner{' with ' + name + ' activity' if vcd else ''} ...", flush=True)
    result = subprocess.run(command, env=environment, capture_output=True, text=True)
    log_path = os.path.join(log_dir, f"report_{name}.log")
    with open(log_path, "w") as log:
        log.write(result.stdout + result.stderr)
    if result.returncode != 0:
        print(f"flow: report at {corner} failed (exit {result.returncode}), see {log_path}", flush=True)
        return ""
    return result.stdout


def read_figures(route_log, reports, typical, windows=None):
    """Each bench figure that its report gives, the slack of each corner, and what could not be read.

    windows maps each activity window to the text of its power report at the typical library.
    """
    readers = {
        "route_violations": lambda: route_violations(route_log),
        "setup_slack_ns": lambda: worst_of_corners(reports, "setup"),
        "hold_slack_ns": lambda: worst_of_corners(reports, "hold"),
        "power_uw": lambda: total_power_uw(typical),
    }
    for window in WINDOWS:
        text = (windows or {}).get(window, "")
        readers[f"power_{window}_uw"] = lambda text=text: total_power_uw(text)
    figures, corners, errors = {}, {}, []
    for name, reader in readers.items():
        try:
            value = reader()
        except FlowError as error:
            errors.append(f"{name} unread: {error}")
            continue
        if isinstance(value, tuple):
            value, corners[name] = value
        figures[name] = value
    return figures, corners, errors


def figure_lines(figures):
    """The bench's lines, in ns, uW and a count, which signoff reads as flow.NAME."""
    return [f"{name} = {value}" if name == "route_violations" else f"{name} = {value:.4g}"
            for name, value in figures.items()]


def build(out, rtl):
    """Run the stock flow on the controller in an empty run folder, and return what its reports need.

    Returns the run folder, the flow's environment, the folder of this script's logs, and the paths of
    the routed design, its extraction, the constraints, the cell libraries and the platform.
    """
    # Check the tools
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    flow_home = os.environ.get("FLOW_HOME", "")
    if missing or not os.path.isfile(os.path.join(flow_home, "Makefile")):
        raise FlowError(f"missing {', '.join(missing) or 'FLOW_HOME'}")

    # Start an empty run folder
    # The folder is emptied first, so one that holds the project is refused.
    work = os.path.abspath(out)
    if os.path.commonpath([work, ROOT]) == work:
        raise FlowError(f"{work} holds the project and cannot be the run folder")
    shutil.rmtree(work, ignore_errors=True)
    log_dir = os.path.join(work, "nssar")
    os.makedirs(log_dir)
    sources = " ".join([os.path.abspath(rtl)] + MODELS)
    environment = dict(os.environ, FLOW_HOME=flow_home, NSSAR_ROOT=ROOT, WORK_HOME=work, NSSAR_RTL=sources,
                       DESIGN_CONFIG=os.path.join(ROOT, "flow", "config.mk"),
                       OPENROAD_EXE=shutil.which("openroad"), YOSYS_EXE=shutil.which("yosys"))
    print(f"flow: {os.path.relpath(rtl, ROOT)} in {os.path.relpath(work, ROOT)}", flush=True)
    run_stages(work, environment, log_dir)
    results = os.path.join(work, "results", PLATFORM, DESIGN, "base")
    platform = os.path.join(flow_home, "platforms", PLATFORM)
    paths = {
        "odb": os.path.join(results, "6_final.odb"),
        "spef": os.path.join(results, "6_final.spef"),
        "netlist": os.path.join(results, "6_final.v"),
        "sdc": os.path.join(ROOT, "flow", f"{DESIGN}.sdc"),
        "liberty": {corner: os.path.join(platform, "lib", name) for corner, name in LIBRARIES.items()},
        "platform": platform,
    }
    return work, environment, log_dir, paths


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=os.path.join(ROOT, "build", "flow"), help="run folder")
    parser.add_argument("--rtl", default=os.path.join(ROOT, "rtl", f"{DESIGN}.sv"), help="controller source")
    arguments = parser.parse_args()

    started = time.time()
    cpu_before = resource.getrusage(resource.RUSAGE_CHILDREN)

    # Run the flow and the reports
    try:
        work, environment, log_dir, paths = build(arguments.out, arguments.rtl)
    except FlowError as error:
        print(f"flow: {error}", flush=True)
        return 1
    platform = paths["platform"]
    reports = [run_report(corner, paths, environment, log_dir) for corner in ("slow", "fast")]
    typical = run_report("typical", paths, environment, log_dir, power=True)

    # Report the power of each window from the routed netlist's own activity
    windows = {}
    try:
        vcds = record_activity(work, paths["netlist"], platform, log_dir)
    except FlowError as error:
        print(f"flow: activity: {error}", flush=True)
        vcds = {}
    for window, vcd in vcds.items():
        windows[window] = run_report("typical", paths, environment, log_dir, power=True, vcd=vcd, name=window)
    cpu_after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = cpu_after.ru_utime + cpu_after.ru_stime - cpu_before.ru_utime - cpu_before.ru_stime
    print(f"flow: {time.time() - started:.0f} s wall, {cpu:.0f} s CPU", flush=True)

    # Read the figures
    route_log = os.path.join(work, "logs", PLATFORM, DESIGN, "base", "5_2_route.log")
    route_text = open(route_log).read() if os.path.isfile(route_log) else ""
    figures, corners, errors = read_figures(route_text, reports, typical, windows)
    for error in errors:
        print(f"flow: {error}", flush=True)

    # Print the size and each corner
    try:
        area, utilization = design_area(typical)
        counts = cell_counts(typical)
        print(f"flow: {counts['Total']} cells ({counts.get('Sequential cell', 0)} registers), {area:.0f} um^2 "
              f"of cells at {utilization:.0f}% utilization", flush=True)
    except FlowError as error:
        print(f"flow: size unread: {error}", flush=True)
    for text in reports:
        try:
            print(f"flow: {corner_of(text)}: {electrical_violations(text)} slew, capacitance or fanout violations",
                  flush=True)
        except FlowError as error:
            print(f"flow: electrical checks unread: {error}", flush=True)
    for name, slacks in corners.items():
        print(f"flow: {name} slow {slacks['slow']:.4f}, fast {slacks['fast']:.4f}", flush=True)

    # Print the figures
    for line in figure_lines(figures):
        print(line, flush=True)
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
