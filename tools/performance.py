"""Row table of the datasheet from signoff's values."""
import argparse
import csv
import datetime
import os
import subprocess
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from nssar import figures
from nssar.measure import MeasureError

LIMITS = os.path.join(ROOT, "signoff/nssar.limits.toml")
CONFIG = os.path.join(ROOT, "signoff/nssar.toml")
MODEL_ROWS = {"calibrated_weights", "sndr", "sndr_stretch", "model_gain_agreement"}
LOGIC_ROWS = {"logic_bench", "logic_reset", "flow_routing", "flow_setup", "flow_hold"}
SOURCES = {"schematic": "schematic", "layout": "extracted layout"}
# signoff calls a row's netlist the schematic when any of its cells has no layout, so a row whose bench
# also takes a drawn cell simulates the extracted cores beside the schematics of the other blocks.
MIXED = "extracted cores"
# The stability rows break the loop inside the schematic halves, which an extracted core does not have.
HALVES = {"bf1_stability", "bf2_stability"}
# Rows whose figure still leaves out a share that an own row of the pending list holds: while that row
# stands, the row is missed and its figures say what they hold.
PARTIAL = {"power": ("power_controller_share", "analog pins only")}


def read_values(path):
    """Rows of a values.csv as (row, corner, value, unit, netlist)."""
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if not rows or set(rows[0]) != {"row", "where", "value", "unit", "netlist"}:
        raise MeasureError(f"{path} does not hold signoff's value columns")
    values = []
    for row in rows:
        try:
            value = float(row["value"])
        except ValueError as error:
            raise MeasureError(f"{path}: row {row['row']} has no number: {row['value']!r}") from error
        values.append((row["row"], row["where"].split(",")[0].split()[0], value, row["unit"], row["netlist"]))
    return values


def worst(limit, values):
    """The value furthest toward the limit's bound: the least for a min, the greatest for a max."""
    return min(values) if "min" in limit and "max" not in limit else max(values)


def judge(limit, values):
    """met or missed: every value within the row's bounds."""
    inside = all(("min" not in limit or value >= limit["min"]) and ("max" not in limit or value <= limit["max"])
                 for value in values)
    return "met" if inside else "missed"


def bound(limit):
    unit = f" {limit['unit']}" if limit.get("unit") else ""
    parts = []
    if "min" in limit:
        parts.append(f"at least {limit['min']:g}{unit}")
    if "max" in limit:
        parts.append(f"at most {limit['max']:g}{unit}")
    return ", ".join(parts)


def drawn_rows(limits, config):
    """Rows whose bench simulates a cell that the configuration gives a layout."""
    drawn = {cell["name"] for cell in config.get("cell", []) if "layout" in cell}
    cells = {}
    for bench in config.get("bench", []):
        listed = bench.get("cell", [])
        cells[bench["name"]] = {listed} if isinstance(listed, str) else set(listed)
    return {limit["name"] for limit in limits if cells.get(limit["figure"].split(".")[0], set()) & drawn}


def source(name, netlists, drawn=()):
    if name in LOGIC_ROWS:
        return "RTL and flow"
    drawn = set(drawn) - HALVES
    labels = {MIXED if netlist == "schematic" and name in drawn else SOURCES.get(netlist, netlist) for netlist in netlists}
    kind = " and ".join(sorted(labels))
    return f"model (block runs on the {kind})" if name in MODEL_ROWS else kind


def markdown(header, rows):
    """A Markdown table."""
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return "\n".join(lines) + "\n"


def write_markdown_block(path, name, block):
    """Replace the text between the '<!-- begin NAME -->' and '<!-- end NAME -->' lines of a Markdown file."""
    with open(path) as handle:
        text = handle.read()
    begin, end = f"<!-- begin {name} -->\n", f"<!-- end {name} -->\n"
    if text.count(begin) != 1 or text.count(end) != 1 or text.index(end) < text.index(begin):
        raise MeasureError(f"{path} needs exactly one '{begin.strip()}' line before one '{end.strip()}' line")
    start, stop = text.index(begin) + len(begin), text.index(end)
    with open(path, "w") as handle:
        handle.write(text[:start] + block + text[stop:])


def head_commit(root=ROOT):
    """Short hash of the clone's HEAD, and whether tracked files differ from it."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True, text=True,
                                check=True).stdout.strip()
        changes = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=root,
                                 capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise MeasureError(f"cannot read the commit of {root}: {error}") from error
    return commit, bool(changes)


def run_time(values_paths):
    """End of the run: the newest report.json beside the values, or the newest values.csv without one."""
    stamps = []
    for path in values_paths:
        report = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(path))), "report.json")
        source = report if os.path.exists(report) else path
        try:
            stamps.append((os.path.getmtime(source), source))
        except OSError as error:
            raise MeasureError(f"cannot read the time of {source}: {error}") from error
    stamp, source = max(stamps)
    moment = datetime.datetime.fromtimestamp(stamp, datetime.timezone.utc)
    return moment.strftime("%Y-%m-%d %H:%M UTC"), os.path.relpath(source, ROOT)


def run_line(commit, date, source=None, changed=False, code="``"):
    """The sentence that names the run above a table."""
    state = " with local changes" if changed else ""
    origin = f" (the time of {code}{source}{code})" if source else ""
    return f"From the run of commit {code}{commit}{code}{state} that ended {date}{origin}.\n\n"


def table(limits, corners, values, pending, render=figures.list_table, drawn=()):
    rows = []
    for limit in limits:
        name = limit["name"]
        found = [entry for entry in values if entry[0] == name]
        cells = []
        for corner in corners:
            at_corner = [value for row, where, value, _, _ in found if where == corner]
            cells.append(f"{worst(limit, at_corner):.4g}" if at_corner else "")
        status = "not run" if not found else judge(limit, [entry[2] for entry in found])
        share, held = PARTIAL.get(name, (None, None))
        partial = bool(found) and share in pending
        if partial:
            cells = [f"{cell} ({held})" if cell else cell for cell in cells]
            status = "missed"
        if limit.get("stretch"):
            status += " (stretch)"
        elif name in pending or partial:
            status += " (pending)"
        rows.append([name, bound(limit)] + cells + [source(name, {entry[4] for entry in found}, drawn) if found else "", status])
    return render(["Row", "Limit"] + corners + ["Source", "Status"], rows)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", nargs="+", help="signoff's spec/values.csv files, the whole circuit's first")
    parser.add_argument("--pending", default=os.path.join(ROOT, "signoff/pending"))
    parser.add_argument("--datasheet", help="document whose performance block takes the table")
    parser.add_argument("--readme", help="Markdown file whose performance block takes the table")
    parser.add_argument("--commit", help="commit of the run, when it is not this clone's HEAD")
    parser.add_argument("--date", help="end of the run, when the files' times do not give it")
    arguments = parser.parse_args()

    # Read the limits, the values and the pending rows
    with open(LIMITS, "rb") as handle:
        lock = tomllib.load(handle)
    corners = [corner["name"] for corner in lock["corner"]]
    with open(CONFIG, "rb") as handle:
        drawn = drawn_rows(lock["spec"], tomllib.load(handle))
    values = [entry for path in arguments.values for entry in read_values(path)]
    with open(arguments.pending) as handle:
        lines = [line for line in handle if line.strip() and not line.startswith("#")]
    pending = {line.split()[0].split(":")[-1] for line in lines if line.startswith("nssar:spec:")}
    pending |= {line.split()[0] for line in lines if ":" not in line.split()[0]}

    # Name the run
    commit, changed = (arguments.commit, False) if arguments.commit else head_commit()
    date, source = (arguments.date, None) if arguments.date else run_time(arguments.values)
    print(f"performance: run of commit {commit}{' with local changes' if changed else ''}, ended {date}", flush=True)

    # Write the table
    text = run_line(commit, date, source, changed) + table(lock["spec"], corners, values, pending, drawn=drawn)
    print(text)
    if arguments.datasheet:
        figures.write_block(os.path.join(ROOT, arguments.datasheet), "performance", text)
        print(f"performance: table written into {arguments.datasheet}", flush=True)
    if arguments.readme:
        write_markdown_block(os.path.join(ROOT, arguments.readme), "performance",
                             run_line(commit, date, source, changed, code="`")
                             + table(lock["spec"], corners, values, pending, render=markdown, drawn=drawn))
        print(f"performance: table written into {arguments.readme}", flush=True)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasureError as error:
        print(f"performance: {error}", flush=True)
        sys.exit(1)
