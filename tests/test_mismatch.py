"""Tests of the mismatch sweep's reading of its samples."""
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from nssar.measure import MeasureError
from tools import mismatch

FLIP_LOG = "running flip_plus\nthreshold_diff_lsb = 0.3010\nint1_error_diff_lsb = 0.8203\nint2_error_diff_lsb = 0.0111\n"


def make_sample(root, number, log, seed=True):
    folder = root / "flip" / "spec" / "flip" / f"{mismatch.CORNER}_sample_{number}"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(log)
    if seed:
        (folder / "header.spice").write_text(f"* sample\n.option seed={number} method=gear\n")
    return folder


def test_collect_known_answer(tmp_path):
    make_sample(tmp_path, 1, FLIP_LOG)
    make_sample(tmp_path, 2, FLIP_LOG.replace("0.8203", "0.5732"))
    seeds, values, failed = mismatch.collect("flip", str(tmp_path / "flip"), 2)
    assert seeds == [1, 2]
    assert values["int1_error_diff_lsb"] == [pytest.approx(0.8203), pytest.approx(0.5732)]
    assert failed == []


def test_collect_reports_a_sample_without_figures(tmp_path):
    make_sample(tmp_path, 1, FLIP_LOG)
    make_sample(tmp_path, 10, "running flip_plus\nflip: ngspice failed on flip_minus\n")
    seeds, _, failed = mismatch.collect("flip", str(tmp_path / "flip"), 3)
    assert seeds == [1]
    assert len(failed) == 2
    seeds, _, failed = mismatch.collect("flip", str(tmp_path / "flip"), None)
    assert seeds == [1] and failed == []


def test_seed_of_needs_an_options_line(tmp_path):
    folder = make_sample(tmp_path, 4, FLIP_LOG, seed=False)
    with pytest.raises(MeasureError):
        mismatch.seed_of(str(folder))
