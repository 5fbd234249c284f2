"""Tolerance comparison of two free-running segments."""
import importlib.util
import os
import sys

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, ROOT)
from nssar import measure

LSB = 2 * 1.2 / 256


def load_compare():
    spec = importlib.util.spec_from_file_location("segment_compare", os.path.join(ROOT, "benches/segment_compare.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def run(words, offset=0.0, at=None):
    """A run's (time, comparator difference, words, sampling edges), with an offset added at one instant."""
    time = np.arange(0.0, 2e-6, 1e-9)
    difference = np.full_like(time, 0.3 * LSB)
    if at is not None:
        difference[np.abs(time - at) < 2e-9] += offset
    return time, difference, np.array(words), np.array([100e-9, 600e-9])


def test_decision_instants_follow_each_sampling_edge():
    compare = load_compare()
    instants = compare.decision_instants([100e-9, 600e-9])
    assert len(instants) == 16
    assert instants[0] == pytest.approx(114e-9)
    assert instants[7] == pytest.approx(114e-9 + 7 * 31.25e-9)
    assert instants[8] == pytest.approx(614e-9)


def test_equal_runs_agree():
    compare = load_compare()
    mismatched, largest = compare.compare(run([64, -64]), run([64, -64]), LSB)
    assert mismatched == 0
    assert largest == pytest.approx(0.0)


def test_a_differing_word_and_a_shifted_decision_are_seen_in_both_orders():
    compare = load_compare()
    instant = 600e-9 + 14e-9 + 3 * 31.25e-9
    shifted = run([64, -128], offset=0.25 * LSB, at=instant)
    for first, second in ((shifted, run([64, -64])), (run([64, -64]), shifted)):
        mismatched, largest = compare.compare(first, second, LSB)
        assert mismatched == 1
        assert largest == pytest.approx(0.25, abs=1e-6)


def test_runs_of_different_length_fail():
    compare = load_compare()
    with pytest.raises(measure.MeasureError):
        compare.compare(run([64, -64]), run([64]), LSB)


def test_a_missing_run_fails(tmp_path):
    compare = load_compare()
    with pytest.raises(measure.MeasureError):
        compare.read_run(str(tmp_path), 1.2)
