"""Tests of the numpy model."""
import json
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from nssar import model, parameters
from nssar.measure import MeasureError

TONE_BIN = 47


def shaped_noise_error_db(values, a1, a2):
    """In-band noise of a noise-free loop against its residues through the NTF of zeros a1 and a2, in dB."""
    signal, ends = model.run_tone(values, TONE_BIN, seed=1, noise=(), calibrate=False)
    predicted = np.var(ends) * model.inband_fraction([1.0, -(a1 + a2), a1 * a2])
    return 10 * np.log10(model.inband_noise(signal, TONE_BIN) / predicted)


def test_ideal_loop_noise_follows_the_ntf():
    print("ideal loop, a1 = a2 = 0.9")
    assert abs(shaped_noise_error_db(model.ideal_parameters(a1=0.9, a2=0.9), 0.9, 0.9)) < 1.0
    print("ideal loop, a1 = 0.95, a2 = 0.8")
    assert abs(shaped_noise_error_db(model.ideal_parameters(a1=0.95, a2=0.8), 0.95, 0.8)) < 1.0


def test_flipped_sign_fails_the_noise_check():
    print("integrator 2 written with the wrong sign in state B")
    values = model.ideal_parameters(a1=0.9, a2=0.9)
    values["integrator2"]["stack_gain"] = [1.0, -1.0]
    assert abs(shaped_noise_error_db(values, 0.9, 0.9)) > 1.0
    print("integrator 1 with the wrong sign in both states")
    values = model.ideal_parameters(a1=0.9, a2=0.9)
    values["integrator1"]["buffer_gain"] = [-0.9, -0.9]
    assert abs(shaped_noise_error_db(values, 0.9, 0.9)) > 1.0


def known_dac(values, ratios):
    for side in ("p", "n"):
        unit = values["dac"][side]["terminating"]
        for bit, ratio in ratios.items():
            values["dac"][side]["bits"][bit] = ratio * unit
        values["dac"][side]["total"] = sum(values["dac"][side]["bits"]) + unit
    return values


def test_calibration_finds_known_ratios():
    ratios = {5: 32.31, 6: 63.78, 7: 128.42}
    values = known_dac(model.ideal_parameters(a1=0.9, a2=0.9), ratios)
    print("calibration of known ratios, without and with a comparator offset of 1.5 LSB")
    for threshold in (0.0, 1.5 * 2 * 1.2 / 256):
        values["comparator"]["threshold"] = [threshold, threshold]
        converter = model.Converter(values, np.random.default_rng(1), noise=())
        weights = converter.calibrate()
        for bit, ratio in ratios.items():
            assert weights[bit] / 2 ** model.controller.FRACTION == pytest.approx(ratio, abs=0.02)
        assert model.calibration_error(values, weights) < 0.02


def test_calibration_sees_a_wrong_ratio():
    values = known_dac(model.ideal_parameters(), {5: 32.31, 6: 63.78, 7: 128.42})
    converter = model.Converter(values, np.random.default_rng(1), noise=())
    weights = converter.calibrate()
    values["dac"]["p"]["bits"][7] *= 1.004
    values["dac"]["n"]["bits"][7] *= 1.004
    assert model.calibration_error(values, weights) > 0.4


def test_calibration_error_takes_the_worst_bit():
    values = model.ideal_parameters()
    nominal = [2 ** bit * 2 ** model.controller.FRACTION for bit in range(8)]
    step = 2 ** model.controller.FRACTION // 100
    for first, second in ((5, 7), (7, 5)):
        weights = list(nominal)
        weights[first] += 5 * step
        weights[second] -= 2 * step
        assert model.calibration_error(values, weights) == pytest.approx(5 * step / 2 ** model.controller.FRACTION)


def test_word_scale_and_sndr_of_an_ideal_loop():
    print("ideal loop at 1.32 V, 23 kHz tone")
    values = model.ideal_parameters(vdd=1.32, a1=0.9, a2=0.9)
    signal, _ = model.run_tone(values, TONE_BIN, seed=1, noise=(), calibrate=False)
    amplitude = 2 * np.abs(np.fft.rfft(signal))[TONE_BIN] / len(signal)
    assert amplitude == pytest.approx(10 ** (-1 / 20), rel=1e-3)
    assert 76 < model.sndr(signal, TONE_BIN) < 82


def write_parameters(folder, values):
    path = os.path.join(folder, "parameters.json")
    with open(path, "w") as handle:
        json.dump(values, handle)
    return path


def test_dc_gain_of_an_ideal_loop(tmp_path):
    path = write_parameters(tmp_path, model.ideal_parameters(vdd=1.2))
    positive = model.dc_run(path, seed=1, fraction=0.5)
    negative = model.dc_run(path, seed=1, fraction=-0.5)
    assert len(positive[0]) == 8 and len(negative[1]) == 8
    lsb = 2 * 1.2 / 256
    gain = model.dc_gain(positive, negative, 1.0 / lsb, 0.9, 0.9)
    print(f"ideal loop dc gain {gain:.6f}")
    assert gain == pytest.approx(1.0, abs=2e-4)


def test_corrected_mean_known_answer():
    residues = np.array([0.3, -0.2, 0.4, 0.1])
    shaped = np.array([0.3, -0.2 - 1.8 * 0.3, 0.4 + 1.8 * 0.2 + 0.81 * 0.3, 0.1 - 1.8 * 0.4 - 0.81 * 0.2])
    words = (10.0 + shaped) * model.WORD_SCALE
    assert model.corrected_mean(words, residues, 0.9, 0.9) == pytest.approx(10.0)
    assert model.corrected_mean(words, -residues, 0.9, 0.9) != pytest.approx(10.0, abs=0.05)


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(model.ParameterError):
        model.load_parameters(os.path.join(tmp_path, "absent.json"))


def test_garbled_parameter_file_fails(tmp_path):
    path = os.path.join(tmp_path, "garbled.json")
    with open(path, "w") as handle:
        handle.write('{"vdd": 1.2, "dac": {')
    with pytest.raises(model.ParameterError):
        model.load_parameters(path)


def test_incomplete_parameter_file_fails(tmp_path):
    values = model.ideal_parameters()
    del values["integrator2"]["stack_gain"]
    with pytest.raises(model.ParameterError):
        model.load_parameters(write_parameters(tmp_path, values))
    values = model.ideal_parameters()
    values["comparator"]["noise"] = float("nan")
    with pytest.raises(model.ParameterError):
        model.load_parameters(write_parameters(tmp_path, values))


def test_line_known_answer():
    assert parameters.line((0.01, -0.02), (0.0098 + 0.001, -0.0196 + 0.001), "test") == pytest.approx((0.98, 0.001))
    with pytest.raises(MeasureError):
        parameters.line((0.01, 0.01), (0.0, 0.1), "test")


def test_comparator_threshold_from_a_ramp(tmp_path):
    period, start, cycles, vdd, threshold = 31.25e-9, 40e-9, 40, 1.2, -2.3e-3
    time = np.arange(0, start + (cycles + 1) * period, 0.1e-9)
    difference = np.interp(time, [0, start, start + cycles * period], [-0.03, -0.03, 0.03])
    clock = np.where((time % period) >= period / 2, vdd, 0.0)
    evaluated = np.floor((time - start - period / 2) / period) * period + start + period / 2
    decision = np.where(np.interp(evaluated, time, difference) < threshold, vdd, 0.0)
    drains = np.where((time % period) >= period / 2, np.minimum((time % period - period / 2) / 0.6e-9, 1) * vdd, 0)
    columns = [difference / 2, -difference / 2, decision, clock, drains, drains]
    path = os.path.join(tmp_path, "ramp.txt")
    np.savetxt(path, np.column_stack([value for column in columns for value in (time, column)]))
    found, length = parameters.comparator_parameters(path, start, period, cycles, vdd)
    assert found == pytest.approx(threshold, abs=1e-3)
    assert length == pytest.approx(0.2e-9, abs=0.05e-9)
    np.savetxt(path, np.column_stack([value for column in columns[:4] for value in (time, column)]))
    with pytest.raises(MeasureError):
        parameters.comparator_parameters(path, start, period, cycles, vdd)
