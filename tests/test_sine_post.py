"""Last decisions of the sine bench's words."""
import importlib.util
import os
import sys

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, ROOT)
from nssar import measure

VDD = 1.2
CYCLE = 31.25e-9


def load_post():
    spec = importlib.util.spec_from_file_location("sine_post", os.path.join(ROOT, "benches/sine_post.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def frames(levels, clocks_per_frame=8):
    """Columns of two frames with a comparator clock in each conversion cycle and a level before each."""
    time = np.arange(0, 1e-6, 0.5e-9)
    clock = np.zeros_like(time)
    difference = np.zeros_like(time)
    samples = np.array([0.1e-6, 0.6e-6])
    for sample, level in zip(samples, levels):
        for cycle in range(clocks_per_frame):
            rise = sample + (cycle + 0.5) * CYCLE
            clock[(time >= rise) & (time < rise + 0.5 * CYCLE)] = VDD
            difference[(time >= rise - 10e-9) & (time < rise)] = level if cycle == 7 else -0.3
    columns = {"time": time, "clk_cmp": clock, "p_cmp": 0.6 + difference / 2, "n_cmp": 0.6 - difference / 2}
    return columns, samples, samples + 12 * CYCLE


def test_last_decision_level_and_move():
    post = load_post()
    columns, samples, word_times = frames([0.004, -0.002])
    # Take codes 129 (last bit set) and 126 (last bit cleared) with preset weights
    words = np.array([32 * (2 * 129 - 255), 32 * (2 * 126 - 255)])
    levels, moves = post.last_decisions(columns, word_times, words, samples, VDD)
    assert levels == pytest.approx([0.004, -0.002], abs=1e-9)
    assert list(moves) == [0, 1]


def test_last_decision_refuses_a_short_frame_or_a_calibrated_word():
    post = load_post()
    columns, samples, word_times = frames([0.004, -0.002], clocks_per_frame=7)
    words = np.array([32 * (2 * 129 - 255), 32 * (2 * 126 - 255)])
    with pytest.raises(measure.MeasureError):
        post.last_decisions(columns, word_times, words, samples, VDD)
    columns, samples, word_times = frames([0.004, -0.002])
    with pytest.raises(measure.MeasureError):
        post.last_decisions(columns, word_times, words + 5, samples, VDD)
    with pytest.raises(measure.MeasureError):
        post.last_decisions(columns, word_times - 0.2e-6, words, samples, VDD)
