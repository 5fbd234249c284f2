"""Figures of bench logs, limits, spreads and datasheet tables."""
import math
import re

from nssar.measure import MeasureError

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


def parse_figures(text):
    """Every 'name = number' line of a bench log, the last value of each name."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def read_figures(path):
    try:
        with open(path, errors="replace") as handle:
            return parse_figures(handle.read())
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error


def error_lines(text):
    """Lines in which ngspice reports an error."""
    return [line.strip() for line in text.splitlines() if re.match(r"\s*error\b", line, re.IGNORECASE)]


class Limit:
    """A bound on one bench figure, from a row of the specification or from the design's own figures."""

    def __init__(self, bench, figure, source, minimum=None, maximum=None, unit=""):
        if minimum is None and maximum is None:
            raise MeasureError(f"{bench}.{figure}: a limit needs a min or a max")
        self.bench = bench
        self.figure = figure
        self.source = source
        self.minimum = minimum
        self.maximum = maximum
        self.unit = unit

    def met(self, value):
        if value is None or not math.isfinite(value):
            return False
        if self.minimum is not None and value < self.minimum:
            return False
        if self.maximum is not None and value > self.maximum:
            return False
        return True

    def text(self):
        parts = []
        if self.minimum is not None:
            parts.append(f"at least {self.minimum:g}")
        if self.maximum is not None:
            parts.append(f"at most {self.maximum:g}")
        return " and ".join(parts) + (f" {self.unit}" if self.unit else "")


def row_limits(limits, benches):
    """Limits of the rows that judge a figure of these benches at one corner, without mismatch."""
    found = []
    for row in limits.get("spec", []):
        bench, _, figure = row["figure"].partition(".")
        if bench not in benches or row.get("samples"):
            continue
        found.append(Limit(bench, figure, row["name"], row.get("min"), row.get("max"), row.get("unit", "")))
    return found


def spread(values):
    """Mean, standard deviation (n - 1) and the value of largest magnitude."""
    try:
        values = [float(value) for value in values]
    except (TypeError, ValueError) as error:
        raise MeasureError(f"a value is not a number: {error}") from error
    if len(values) < 2:
        raise MeasureError(f"{len(values)} values, a spread needs at least two")
    if not all(math.isfinite(value) for value in values):
        raise MeasureError("a value is not finite")
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    worst = max(values, key=abs)
    return {"count": len(values), "mean": mean, "sigma": sigma, "worst": worst}


def number(value):
    """A figure with four significant digits, as the tables print it."""
    if value is None:
        return "no figure"
    return f"{value:.4g}"


def list_table(header, rows, indent=""):
    """A reStructuredText list-table."""
    lines = [f"{indent}.. list-table::", f"{indent}   :header-rows: 1", ""]
    for row in [header] + rows:
        if len(row) != len(header):
            raise MeasureError(f"a table row has {len(row)} cells, the header {len(header)}")
        for index, cell in enumerate(row):
            mark = "*" if index == 0 else " "
            lines.append(f"{indent}   {mark} - {cell}")
    return "\n".join(lines) + "\n"


def replace_block(text, name, block):
    """Put block between the '.. begin NAME' and '.. end NAME' comment lines of a document."""
    begin = f".. begin {name}\n"
    end = f".. end {name}\n"
    if text.count(begin) != 1 or text.count(end) != 1:
        raise MeasureError(f"the document needs exactly one '.. begin {name}' and one '.. end {name}' line")
    start = text.index(begin) + len(begin)
    stop = text.index(end)
    if stop < start:
        raise MeasureError(f"'.. end {name}' comes before '.. begin {name}'")
    return f"{text[:start]}\n{block}\n{text[stop:]}"


def write_block(path, name, block):
    """Replace the NAME block of the document at path with block."""
    with open(path) as handle:
        document = handle.read()
    with open(path, "w") as handle:
        handle.write(replace_block(document, name, block))
