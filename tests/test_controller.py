"""Tests of the controller reference."""
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from nssar import controller
from tools import logic_vectors

UNIT = controller.UNIT


def test_word_of_hand_worked_codes():
    # Code 0 is -127.5 LSB, code 0x80 is +0.5 LSB, at 64 steps an LSB
    print("word: nominal weights")
    assert controller.word(0x00) == -8160
    assert controller.word(0xFF) == 8160
    assert controller.word(0x80) == 32
    assert controller.word(0x7F) == -32
    assert controller.word(0x01) == -8096


def test_word_rounds_half_up_on_both_signs():
    # W0 = 1 + 1/64 LSB puts codes 0xFF and 0x00 on ties at +8160.5 and -8160.5
    print("word: ties of both signs")
    weights = list(controller.NOMINAL)
    weights[0] += 16
    assert controller.word(0xFF, weights) == 8161
    assert controller.word(0x00, weights) == -8160


def test_word_with_written_weights():
    # Weight 6 of 65232 puts codes 85 and 170 on exact ties of opposite sign
    print("word: written weights")
    weights = list(controller.NOMINAL)
    weights[5:8] = [33075, 65232, 131533]
    assert controller.word(85, weights) == -2753
    assert controller.word(170, weights) == 2754
    assert controller.word(1, weights) == -8110


def test_word_clips_at_14_bits():
    print("word: clipping")
    weights = list(controller.NOMINAL)
    weights[7] = controller.WEIGHT_MAX
    assert controller.word(0xFF, weights) == 8191
    assert controller.word(0x00, weights) == -8192


def test_estimate_of_equal_windows_is_the_lower_sum():
    print("estimator: equal windows")
    lower = 32 * UNIT
    assert controller.estimate_weight(lower, 5000, 100, 5000, 100) == lower


def test_estimate_rounds_half_up():
    # 441 / 882 is exactly one half, and 441 * 3 / 882 one and a half
    print("estimator: rounding")
    assert controller.estimate_weight(1, 0, 0, 0, 441) == 1
    assert controller.estimate_weight(3, 0, 0, 0, 441) == 2
    assert controller.estimate_weight(2, 0, 0, 0, 441) == 1


def test_estimate_sign_of_each_sum():
    # The A window's levels raise the weight and its bit fraction raises it too, window B the opposite
    print("estimator: signs")
    lower = 64 * UNIT
    base = controller.estimate_weight(lower, 0, 20, 0, 20)
    assert controller.estimate_weight(lower, 441 * 100, 20, 0, 20) == base + 100
    assert controller.estimate_weight(lower, 0, 20, 441 * 100, 20) == base - 100
    assert controller.estimate_weight(lower, 0, 21, 0, 20) > base
    assert controller.estimate_weight(lower, 0, 20, 0, 21) < base


def test_estimate_saturates():
    print("estimator: saturation")
    assert controller.estimate_weight(UNIT, 0, 441, 0, 0) == controller.WEIGHT_MAX
    assert controller.estimate_weight(1 << 20, 0, 440, 0, 0) == controller.WEIGHT_MAX


def test_schedule_length_and_order():
    print("schedule: length and order")
    schedule = controller.calibration_schedule()
    assert len(schedule) == controller.CALIBRATION_FRAMES == 252
    assert controller.READY_FRAME < 256
    order = [(record["weight"], record["window"]) for record in schedule if record["kind"] == "clear"]
    assert order == [(5, "A"), (5, "B"), (6, "A"), (6, "B"), (7, "A"), (7, "B")]
    assert sum(controller.TRIANGLE) == 441
    assert controller.TRIANGLE[0] == controller.TRIANGLE[40] == 1 and controller.TRIANGLE[20] == 21


def test_schedule_windows_start_in_one_flip_state():
    print("schedule: flip state of each window")
    schedule = controller.calibration_schedule()
    starts = [frame for frame, record in enumerate(schedule) if record["kind"] == "window" and record["index"] == 0]
    assert len(starts) == 6
    assert len({frame % 2 for frame in starts}) == 1
    assert all(later - earlier == 42 for earlier, later in zip(starts, starts[1:]))
    for frame in starts:
        assert schedule[frame - 1]["kind"] == "clear"


def test_schedule_sampling_patterns():
    print("schedule: sampling patterns")
    for record in controller.calibration_schedule():
        k = record["weight"]
        assert record["bits"] == list(range(k, -1, -1))
        if record["window"] == "A":
            assert (record["dp_sample"], record["tp_sample"], record["tn_sample"]) == (1 << k, 0, 1)
        else:
            assert (record["dp_sample"], record["tp_sample"], record["tn_sample"]) == ((1 << k) - 1, 1, 0)


class KnownConverter(logic_vectors.Converter):
    """The stand-in converter with chosen capacitors, an exact LSB and a chosen offset."""

    def __init__(self, capacitors, offset):
        super().__init__(seed=1)
        self.capacitors = np.array(capacitors, dtype=float)
        self.terminating = 1.0
        self.offset = offset


def calibrate(converter):
    calibration = controller.Calibration()
    for record in calibration.schedule:
        sampled = converter.level(record["dp_sample"], record["tp_sample"], record["tn_sample"])
        _, code = converter.convert(record, sampled)
        calibration.feed(code)
    return calibration


@pytest.mark.parametrize("offset", [2.5, -2.5])
def test_calibration_finds_known_ratios(offset):
    capacitors = [1, 2, 4, 8, 16, 32.3, 63.6, 128.4]
    print(f"calibration: capacitors {capacitors[5:]}, offset {offset:+} LSB")
    calibration = calibrate(KnownConverter(capacitors, offset))
    assert calibration.ready
    found = np.array(calibration.weights[5:]) / UNIT
    print(f"calibration: weights {found}")
    assert found == pytest.approx(capacitors[5:], abs=0.01)
    assert calibration.weights[:5] == controller.NOMINAL[:5]


def test_calibration_with_swapped_windows_is_wrong():
    # Feeding window B's codes as window A's must move weight 5 well outside 0.01 LSB
    print("calibration: windows swapped")
    capacitors = [1, 2, 4, 8, 16, 32.3, 63.6, 128.4]
    converter = KnownConverter(capacitors, 1.0)
    calibration = controller.Calibration()
    for record in calibration.schedule:
        swapped = dict(record, window="B" if record["window"] == "A" else "A")
        swapped["dp_sample"], swapped["tp_sample"] = controller.sampling_pattern(record["weight"], swapped["window"])
        sampled = converter.level(swapped["dp_sample"], swapped["tp_sample"], 1 - swapped["tp_sample"])
        _, code = converter.convert(swapped, sampled)
        calibration.feed(code)
    assert abs(calibration.weights[5] / UNIT - 32.3) > 0.1


def test_calibration_stops_after_its_schedule():
    print("calibration: one frame too many")
    calibration = controller.Calibration()
    for _ in calibration.schedule:
        calibration.feed(0)
    with pytest.raises(RuntimeError):
        calibration.feed(0)


def test_controller_frame_outputs():
    print("controller: frame outputs with and without calibration")
    skipped = controller.Controller(cal_skip=1)
    first = skipped.convert(0x80)
    assert (first["cal"], first["clr_head"], first["clr_tail"], first["ready_at_dvalid"]) == (0, 1, 0, 1)
    assert skipped.convert(0xFF)["pp"] == 1

    calibrating = controller.Controller(cal_skip=0)
    outputs = [calibrating.convert(0) for _ in range(3)]
    assert [(o["clr_head"], o["clr_tail"]) for o in outputs] == [(1, 1), (1, 0), (0, 0)]
    assert all(o["cal"] == 1 and o["top"] == 5 and o["ready_at_dvalid"] == 0 for o in outputs)
    with pytest.raises(ValueError):
        calibrating.convert(0x40)
