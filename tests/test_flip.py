"""Tests of the flip-state measurements."""
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from nssar import flip
from nssar.measure import MeasureError


def make_reads(gain1, gain2, errors, read_offset):
    """Reads and additions of an ideal pair of integrators with known gains and errors."""
    runs = {}
    for label, read in (("plus", 0.02), ("minus", -0.01)):
        runs[label] = {}
        for state in (True, False):
            read1 = read + read_offset[state]
            read2 = 0.5 * read - read_offset[state]
            runs[label][state] = (read1, gain1 * read1 + errors[1, state],
                                  read2, gain2 * read2 + errors[2, state])
    return runs


def test_integrator_errors_known_answer():
    errors = {(1, True): 0.004, (1, False): -0.002, (2, True): -0.001, (2, False): 0.003}
    runs = make_reads(0.8, 0.9, errors, {True: 0.005, False: -0.003})
    gains, found = flip.integrator_errors(runs["plus"], runs["minus"])
    assert gains[1] == pytest.approx((0.8, 0.8))
    assert gains[2] == pytest.approx((0.9, 0.9))
    for key, value in errors.items():
        assert found[key] == pytest.approx(value, abs=1e-12)


def test_integrator_errors_sees_a_doubled_error():
    errors = {(1, True): 0.004, (1, False): -0.002, (2, True): 0.0, (2, False): 0.0}
    doubled = dict(errors)
    doubled[1, True] = 0.008
    runs = make_reads(0.8, 0.9, doubled, {True: 0.0, False: 0.0})
    _, found = flip.integrator_errors(runs["plus"], runs["minus"])
    assert found[1, True] == pytest.approx(0.008)
    assert found[1, True] - found[1, False] == pytest.approx(0.010)


def test_integrator_errors_with_the_runs_swapped():
    errors = {(1, True): 0.004, (1, False): -0.002, (2, True): -0.001, (2, False): 0.003}
    runs = make_reads(0.8, 0.9, errors, {True: 0.005, False: -0.003})
    _, forward = flip.integrator_errors(runs["plus"], runs["minus"])
    _, backward = flip.integrator_errors(runs["minus"], runs["plus"])
    for key in errors:
        assert forward[key] == pytest.approx(backward[key])


def test_integrator_errors_rejects_equal_reads():
    runs = make_reads(0.8, 0.9, {(i, s): 0.0 for i in (1, 2) for s in (True, False)}, {True: 0.0, False: 0.0})
    with pytest.raises(MeasureError):
        flip.integrator_errors(runs["plus"], runs["plus"])


def test_stack_reads_follow_the_flip():
    written = {"p_top": 0.40, "n_top": 0.38, "p_cmp": 0.43, "n_cmp": 0.36}
    stacked = {"p_top": 0.41, "n_top": 0.39, "p_cmp": 0.45, "n_cmp": 0.37}
    read1, added1, read2, added2 = flip.stack_reads(True, written, stacked)
    assert read1 == pytest.approx(0.05)
    assert added1 == pytest.approx(0.02)
    assert read2 == pytest.approx(0.07)
    assert added2 == pytest.approx(0.04)
    read1, added1, read2, added2 = flip.stack_reads(False, written, stacked)
    assert read1 == pytest.approx(0.04)
    assert added1 == pytest.approx(0.04)
    assert added2 == pytest.approx(0.02)


def test_stack_reads_needs_every_node():
    with pytest.raises(MeasureError):
        flip.stack_reads(True, {"p_top": 0.4, "n_top": 0.4, "p_cmp": 0.4}, {name: 0.4 for name in flip.NODES})


def test_bracket_threshold_known_answer():
    decisions = [(0.003, True), (0.017, False), (0.010, False), (0.006, False),
                 (0.0045, True), (0.0053, True), (0.0058, True), (0.0060, False)]
    assert flip.bracket_threshold(decisions) == pytest.approx(0.0059)
    assert flip.bracket_threshold(decisions[::-1]) == pytest.approx(0.0059)


def test_bracket_threshold_rejects_crossed_or_short_searches():
    with pytest.raises(MeasureError):
        flip.bracket_threshold([(0.001, True)] * 8)
    with pytest.raises(MeasureError):
        flip.bracket_threshold([(0.002, True), (0.001, False)] * 4)
    with pytest.raises(MeasureError):
        flip.bracket_threshold([(0.002, True), (0.003, False)])


def test_read_decisions(tmp_path):
    log = tmp_path / "search.log"
    log.write_text("noise\ndecision 0 comparator 0.00319742 output 1.2\n"
                   "decision 1 comparator -0.0113822 output 6.76e-08\n")
    assert flip.read_decisions(str(log), 1.2) == [(0.00319742, True), (-0.0113822, False)]
    with pytest.raises(MeasureError):
        flip.read_decisions(str(tmp_path / "missing.log"), 1.2)
    log.write_text("decision 0 comparator x output 1.2\n")
    with pytest.raises(MeasureError):
        flip.read_decisions(str(log), 1.2)
