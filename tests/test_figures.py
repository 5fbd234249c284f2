"""Tests of the bench-log figures, limits, spreads and datasheet tables."""
import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from nssar import figures
from nssar.measure import MeasureError

LOG = """Circuit: * run at ss, 1.08 V, -40 C
vout                =  1.958000e-02
vout                =  -1.961000e-02
gain = 0.981234
comparator: a search decision could not be read
offset_mv = -2.5e+00
decision 0 comparator 0.003 output 1.2
settle_ns = 48.8 ns
Error: measure  up  when(WHEN) : out of interval
"""


def test_parse_figures_known_answer():
    found = figures.parse_figures(LOG)
    assert found == {"vout": pytest.approx(-1.961e-2), "gain": pytest.approx(0.981234),
                     "offset_mv": pytest.approx(-2.5)}


def test_parse_figures_skips_garbled_lines():
    found = figures.parse_figures("gain = 0.98.1\nphase_margin_deg = nan\n= 3\nsettle_ns = \n1x = 2\n")
    assert found == {}


def test_error_lines():
    assert figures.error_lines(LOG) == ["Error: measure  up  when(WHEN) : out of interval"]
    assert figures.error_lines("no errors here\nterror = 1\n") == []


def test_read_figures_of_a_missing_log(tmp_path):
    with pytest.raises(MeasureError):
        figures.read_figures(str(tmp_path / "missing.log"))


def test_limits():
    gain = figures.Limit("bf1", "gain", "bf1_gain", minimum=0.9)
    assert gain.met(0.95) and not gain.met(0.85) and not gain.met(None) and not gain.met(math.nan)
    band = figures.Limit("x", "y", "z", minimum=-1, maximum=1, unit="V")
    assert band.text() == "at least -1 and at most 1 V"
    assert band.met(0.5) and not band.met(1.5)
    with pytest.raises(MeasureError):
        figures.Limit("x", "y", "z")


def test_row_limits_leave_out_mismatch_rows_and_other_benches():
    lock = {"spec": [
        {"name": "bf1_gain", "figure": "bf1.gain", "min": 0.9, "unit": "V/V"},
        {"name": "bf1_gain_matching", "figure": "bf1.gain", "samples": 30, "max": 0.00667},
        {"name": "dc_gain", "figure": "dc.gain_error_pct", "max": 0.5},
    ]}
    found = figures.row_limits(lock, ["bf1"])
    assert [(limit.source, limit.minimum, limit.maximum) for limit in found] == [("bf1_gain", 0.9, None)]


def test_spread_known_answer():
    result = figures.spread([1.0, -3.0, 2.0, 4.0])
    assert result["count"] == 4
    assert result["mean"] == pytest.approx(1.0)
    assert result["sigma"] == pytest.approx(math.sqrt(26 / 3))
    assert result["worst"] == 4.0


def test_spread_rejects_short_or_garbled_input():
    with pytest.raises(MeasureError):
        figures.spread([1.0])
    with pytest.raises(MeasureError):
        figures.spread([1.0, math.nan])
    with pytest.raises(MeasureError):
        figures.spread([1.0, "x"])


def test_list_table():
    text = figures.list_table(["A", "B"], [["1", "2"]])
    assert text == ".. list-table::\n   :header-rows: 1\n\n   * - A\n     - B\n   * - 1\n     - 2\n"
    with pytest.raises(MeasureError):
        figures.list_table(["A", "B"], [["1"]])


def test_replace_block():
    document = "Title\n\n.. begin crossings\n\nold table\n\n.. end crossings\n\nAfter.\n"
    result = figures.replace_block(document, "crossings", "new table\n")
    assert result == "Title\n\n.. begin crossings\n\nnew table\n\n.. end crossings\n\nAfter.\n"
    assert figures.replace_block(result, "crossings", "new table\n") == result


def test_replace_block_needs_its_markers_in_order():
    with pytest.raises(MeasureError):
        figures.replace_block("no markers\n", "crossings", "table\n")
    with pytest.raises(MeasureError):
        figures.replace_block(".. end crossings\n.. begin crossings\n", "crossings", "table\n")
    with pytest.raises(MeasureError):
        figures.replace_block(".. begin crossings\n.. begin crossings\n.. end crossings\n", "crossings", "t\n")
