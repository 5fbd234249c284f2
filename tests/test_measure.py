"""Tests of the whole-circuit measurements."""
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from nssar import measure

VDD = 1.2


def word_waveform(words, period=500e-9, step=1e-9):
    """Bits of a word stream, most significant first, with one dvalid pulse a word."""
    time = np.arange(0, period * (len(words) + 1), step)
    bits = [np.zeros_like(time) for _ in range(measure.WORD_BITS)]
    dvalid = np.zeros_like(time)
    for index, word in enumerate(words):
        start, stop = (index + 0.5) * period, (index + 0.5) * period + 31e-9
        inside = (time >= start) & (time < stop)
        code = word & (2 ** measure.WORD_BITS - 1)
        for bit in range(measure.WORD_BITS):
            level = VDD if (code >> (measure.WORD_BITS - 1 - bit)) & 1 else 0.0
            bits[bit][time >= start] = level
        dvalid[inside] = VDD
    return time, bits, dvalid


def test_edges_of_a_known_sine():
    time = np.linspace(0, 1e-6, 100001)
    signal = -np.cos(2 * np.pi * 2e6 * time)
    assert np.allclose(measure.edges(time, signal, 0.0, rising=True), [125e-9, 625e-9], atol=1e-11)
    assert np.allclose(measure.edges(time, signal, 0.0, rising=False), [375e-9, 875e-9], atol=1e-11)
    assert np.allclose(measure.edges(time, signal, 0.5, rising=True), [500e-9 / 3, 500e-9 / 3 + 500e-9], atol=1e-11)


def test_decode_words_positive_and_negative():
    words = [-8160, 8160, 0, 1, -1, 64 * 100 - 8160]
    time, bits, dvalid = word_waveform(words)
    times, decoded = measure.decode_words(time, bits, dvalid, VDD / 2)
    assert list(decoded) == words
    assert np.allclose(times, [(index + 0.5) * 500e-9 + 15.5e-9 for index in range(len(words))], atol=2e-9)


def test_decode_words_catches_reversed_bit_order():
    words = [1, 2, 4]
    time, bits, dvalid = word_waveform(words)
    _, decoded = measure.decode_words(time, bits[::-1], dvalid, VDD / 2)
    assert list(decoded) != words


def test_decode_words_needs_dvalid():
    time, bits, dvalid = word_waveform([5])
    with pytest.raises(measure.MeasureError):
        measure.decode_words(time, bits, np.zeros_like(dvalid), VDD / 2)


def test_decode_words_refuses_a_bit_between_levels():
    time, bits, dvalid = word_waveform([5])
    bits[3] = np.full_like(time, VDD / 2)
    with pytest.raises(measure.MeasureError):
        measure.decode_words(time, bits, dvalid, VDD / 2)


def test_decode_words_needs_fourteen_bits():
    time, bits, dvalid = word_waveform([5])
    with pytest.raises(measure.MeasureError):
        measure.decode_words(time, bits[1:], dvalid, VDD / 2)


def test_word_errors_scale_and_sign():
    # a word of 64 * 10 is 10 LSB; the input 10 LSB is 10 * 2 * VDD / 256
    samples = np.array([100e-9, 600e-9])
    vin_time = np.array([0.0, 1e-6])
    vin = np.full(2, 10 * 2 * VDD / 256)
    errors = measure.word_errors(np.array([300e-9, 800e-9]), np.array([640, 704]), samples, vin_time, vin, VDD)
    assert np.allclose(errors, [0.0, 1.0])
    errors = measure.word_errors(np.array([300e-9]), np.array([-640]), samples, vin_time, vin, VDD)
    assert np.allclose(errors, [-20.0])


def test_word_errors_use_the_latest_sample_before_the_word():
    samples = np.array([100e-9, 600e-9])
    vin_time = np.array([0.0, 1e-6])
    vin = np.array([0.0, 2 * VDD / 256 * 10])
    errors = measure.word_errors(np.array([700e-9]), np.array([0]), samples, vin_time, vin, VDD)
    assert np.allclose(errors, [-6.0])


def test_word_errors_need_a_sample():
    with pytest.raises(measure.MeasureError):
        measure.word_errors(np.array([50e-9]), np.array([0]), np.array([100e-9]), np.array([0.0, 1.0]),
                            np.zeros(2), VDD)


def test_worst_picks_the_largest_magnitude_in_either_order():
    assert measure.worst([0.5, -2.5, 1.0]) == 2.5
    assert measure.worst([-2.5, 0.5, 3.0]) == 3.0
    assert measure.worst([3.0, -0.5, -2.5]) == 3.0
    with pytest.raises(measure.MeasureError):
        measure.worst([])
    with pytest.raises(measure.MeasureError):
        measure.worst([1.0, np.nan])


def test_dc_figures_known_gain_and_codes():
    points = {"positive": (53.6, 53.333), "negative": (-53.2, -53.333), "zero": (0.4, 0.0)}
    gain_error, code_error = measure.dc_figures(points)
    assert gain_error == pytest.approx(100 * abs(106.8 / 106.666 - 1))
    assert code_error == pytest.approx(0.4)
    swapped = {"positive": (-53.2, -53.333), "negative": (53.6, 53.333), "zero": (0.4, 0.0)}
    assert measure.dc_figures(swapped)[0] == pytest.approx(gain_error)
    half = {"positive": (26.8, 53.333), "negative": (-26.8, -53.333)}
    assert measure.dc_figures(half)[0] == pytest.approx(49.75, abs=0.01)


def test_dc_figures_need_both_points():
    with pytest.raises(measure.MeasureError):
        measure.dc_figures({"positive": (1.0, 1.0), "zero": (0.0, 0.0)})


def test_dc_windows_take_the_worst_window():
    # the second half of the positive record reads 1 LSB high, so the last window's gain is (107 - (-53)) / 106
    inputs = np.full(12, 53.0)
    positive = np.concatenate([np.full(4, 53.0), np.full(8, 54.0)])
    negative = np.full(12, -53.0)
    records = {"positive": (positive, inputs), "negative": (negative, -inputs), "zero": (np.full(8, 0.25), np.zeros(8))}
    gain, code, gains = measure.dc_window_figures(records, 8)
    assert len(gains) == 5
    assert gains[0] == pytest.approx(100 * 4 / 8 / 106)
    assert gain == pytest.approx(100 / 106)
    assert gains.index(gain) == 4
    assert code == pytest.approx(1.0)
    swapped = {"positive": (negative, -inputs), "negative": (positive, inputs)}
    assert measure.dc_window_figures(swapped, 8)[0] == pytest.approx(gain)
    low = {"positive": (positive - 2.0, inputs), "negative": (negative, -inputs)}
    assert measure.dc_window_figures(low, 8)[1] == pytest.approx(1.5)


def test_dc_windows_refuse_short_or_unequal_records():
    words = np.zeros(8)
    with pytest.raises(measure.MeasureError):
        measure.dc_window_figures({"positive": (words[:7], words[:7]), "negative": (words[:7], words[:7])}, 8)
    with pytest.raises(measure.MeasureError):
        measure.dc_window_figures({"positive": (np.zeros(9), np.ones(9)), "negative": (words, -np.ones(8))}, 8)
    with pytest.raises(measure.MeasureError):
        measure.dc_window_figures({"positive": (words, words[:6]), "negative": (words, words)}, 8)
    with pytest.raises(measure.MeasureError):
        measure.dc_window_figures({"positive": (words, np.ones(8))}, 8)


def test_window_average_of_a_known_ramp():
    time = np.array([0.0, 1e-9, 1.5e-9, 4e-9])
    ramp = 2e9 * time
    assert measure.window_average(time, ramp, 0.0, 4e-9) == pytest.approx(4.0)
    assert measure.window_average(time, ramp, 1e-9, 3e-9) == pytest.approx(4.0)
    assert measure.window_average(time, ramp, 0.5e-9, 1e-9) == pytest.approx(1.5)
    assert measure.window_average(time, -ramp, 0.0, 2e-9) == pytest.approx(-2.0)


def test_window_average_keeps_a_short_spike():
    # a 1 nC spike of 100 ps on the simulator's own timepoints, averaged over 1 us, is 1 mA
    time = np.array([0.0, 500e-9, 500e-9 + 50e-12, 500e-9 + 100e-12, 1e-6])
    current = np.array([0.0, 0.0, 20.0, 0.0, 0.0])
    assert measure.window_average(time, current, 0.0, 1e-6) == pytest.approx(1e-3)


def test_window_average_refuses_bad_windows_and_data():
    time = np.array([0.0, 1e-9, 2e-9])
    signal = np.ones(3)
    for start, stop in [(1e-9, 1e-9), (2e-9, 1e-9), (-1e-9, 1e-9), (0.0, 3e-9)]:
        with pytest.raises(measure.MeasureError):
            measure.window_average(time, signal, start, stop)
    with pytest.raises(measure.MeasureError):
        measure.window_average(time, np.array([1.0, np.nan, 1.0]), 0.0, 2e-9)
    with pytest.raises(measure.MeasureError):
        measure.window_average(time, signal[:2], 0.0, 1e-9)
    with pytest.raises(measure.MeasureError):
        measure.window_average(time[::-1], signal, 0.0, 1e-9)


def test_average_power_of_a_resistor():
    # 1.2 V across 12 kohm is 120 uW; a pin fed at 0.6 V by 10 uA takes 6 uW
    time = np.linspace(0, 1e-6, 11)
    voltage = np.full_like(time, 1.2)
    assert measure.average_power(time, voltage, voltage / 12e3, 0.0, 1e-6) == pytest.approx(120e-6)
    assert measure.average_power(time, voltage / 2, np.full_like(time, 10e-6), 0.0, 1e-6) == pytest.approx(6e-6)
    assert measure.average_power(time, voltage, -voltage / 12e3, 0.0, 1e-6) == pytest.approx(-120e-6)
    with pytest.raises(measure.MeasureError):
        measure.average_power(time, voltage, voltage[:-1], 0.0, 1e-6)


def gate_waveform(period=500e-9, high=(375e-9, 468.75e-9), count=4, step=1e-9):
    """A gate that is high from high[0] to high[1] of every period, and a current of 40 uA while it is."""
    time = np.arange(0, period * count + step / 2, step)
    position = time % period
    gate = np.where((position >= high[0]) & (position < high[1]), 1.2, 0.0)
    current = np.where(gate > 0, 40e-6, 2e-6)
    return time, gate, current


def test_gated_average_takes_only_the_gate_windows():
    time, gate, current = gate_waveform()
    value, windows = measure.gated_average(time, current, gate, 0.6, 0.0)
    assert windows == 4
    assert value == pytest.approx(40e-6, rel=0.02)
    value, windows = measure.gated_average(time, current, 1.2 - gate, 0.6, 0.0)
    assert value == pytest.approx(2e-6, rel=0.05)


def test_gated_average_skips_windows_before_the_start_and_unclosed_ones():
    time, gate, _ = gate_waveform()
    rising = np.where(time < 1e-6, 10e-6, 30e-6)
    value, windows = measure.gated_average(time, rising, gate, 0.6, 1e-6)
    assert windows == 2
    assert value == pytest.approx(30e-6)
    open_gate = np.where(time > 1.9e-6, 1.2, 0.0)
    with pytest.raises(measure.MeasureError):
        measure.gated_average(time, rising, open_gate, 0.6, 0.0)
    with pytest.raises(measure.MeasureError):
        measure.gated_average(time, rising, np.zeros_like(time), 0.6, 0.0)


def test_read_wrdata_and_values(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("0 1 0 2\n1e-9 3 1e-9 4\n")
    columns = measure.read_wrdata(good, ["a", "b"])
    assert list(columns["b"]) == [2.0, 4.0]
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(good, ["a"])
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 1 x 2\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(garbled, ["a", "b"])
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(tmp_path / "missing.txt", ["a"])
    values = tmp_path / "values.txt"
    values.write_text("qavdd -1e-11\nviref 0.4\n")
    assert measure.read_values(values, ["qavdd", "viref"])["viref"] == 0.4
    with pytest.raises(measure.MeasureError):
        measure.read_values(values, ["qdvdd"])
    values.write_text("qavdd\n")
    with pytest.raises(measure.MeasureError):
        measure.read_values(values, ["qavdd"])


def loop_run(a1, a2, count=32, seed=3, volts_per_lsb=0.004, offset=0.0):
    """Word errors, last-decision levels (V) and last-bit moves of an 8-bit noise-shaping SAR loop.

    The integrators add (a1 + a2) r[k-1] - a1 a2 r[k-2] of the end residues r, the SAR decides bits 7 to 0
    against its trial levels, and the word is the code less 127.5, as with preset weights.
    """
    generator = np.random.default_rng(seed)
    signal = 40 * np.sin(2 * np.pi * np.arange(count) / count) + generator.uniform(-0.3, 0.3, count)
    previous = older = 0.0
    errors, levels, moves = [], [], []
    for value in signal:
        held = value + (a1 + a2) * previous - a1 * a2 * older + offset
        code = 0
        for bit in range(7, -1, -1):
            level = held - (code + 2 ** bit - 128)
            if level > 0:
                code += 2 ** bit
        residue = held - (code - 128)
        errors.append(code - 127.5 - value)
        levels.append(level * volts_per_lsb)
        moves.append(0 if level > 0 else 1)
        previous, older = residue, previous
    return np.array(errors), np.array(levels), np.array(moves)


def test_ntf_fit_finds_both_zeros():
    errors, levels, moves = loop_run(0.92, 0.85)
    first, second, scale, lsb_gain, residual = measure.ntf_fit(errors + 0.4, levels, moves)
    assert first == pytest.approx(0.92, abs=1e-6)
    assert second == pytest.approx(0.85, abs=1e-6)
    assert scale == pytest.approx(250.0, rel=1e-6)
    assert lsb_gain == pytest.approx(1.0, abs=1e-6)
    assert residual < 1e-9


def test_ntf_fit_takes_the_zeros_in_either_order_and_a_negative_scale():
    errors, levels, moves = loop_run(0.7, 0.95, seed=5)
    first, second, scale, _, _ = measure.ntf_fit(errors, -levels, moves)
    assert (first, second) == (pytest.approx(0.95, abs=1e-6), pytest.approx(0.7, abs=1e-6))
    assert scale == pytest.approx(-250.0, rel=1e-6)


def test_ntf_fit_sees_a_first_order_loop():
    errors, levels, moves = loop_run(0.92, 0.0)
    first, second, _, _, _ = measure.ntf_fit(errors, levels, moves)
    assert first == pytest.approx(0.92, abs=1e-6)
    assert abs(second) < 1e-6


def test_ntf_fit_residual_shows_inverted_moves():
    errors, levels, moves = loop_run(0.9, 0.8)
    assert measure.ntf_fit(errors, levels, 1 - moves)[4] > 0.3


def test_ntf_fit_residual_shows_a_wrong_word():
    errors, levels, moves = loop_run(0.9, 0.9)
    errors[20] += 1.0
    assert measure.ntf_fit(errors, levels, moves)[4] > 0.3


def test_ntf_fit_refuses_short_or_garbled_input():
    errors, levels, moves = loop_run(0.9, 0.9)
    with pytest.raises(measure.MeasureError):
        measure.ntf_fit(errors[:5], levels[:5], moves[:5])
    with pytest.raises(measure.MeasureError):
        measure.ntf_fit(errors, levels[:-1], moves)
    with pytest.raises(measure.MeasureError):
        measure.ntf_fit(errors, levels, 2 * moves)
    levels[4] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.ntf_fit(errors, levels, moves)


def test_ntf_fit_segments_join_runs_from_cleared_states():
    runs = [loop_run(0.9, 0.8, seed=seed) for seed in (1, 2, 3, 4)]
    short = [(errors[:10] - 0.2, levels[:10], moves[:10]) for errors, levels, moves in runs]
    first, second, _, _, residual = measure.ntf_fit_segments(short)
    assert first == pytest.approx(0.9, abs=1e-6)
    assert second == pytest.approx(0.8, abs=1e-6)
    assert residual < 1e-9
    joined = tuple(np.concatenate([run[index] for run in short]) for index in range(3))
    assert measure.ntf_fit_segments([joined])[4] > 1e-3


def test_ntf_fit_segments_refuses_garbled_runs():
    errors, levels, moves = loop_run(0.9, 0.9)
    with pytest.raises(measure.MeasureError):
        measure.ntf_fit_segments([(errors[:10], levels[:9], moves[:10])])
    with pytest.raises(measure.MeasureError):
        measure.ntf_fit_segments([(errors[:2], levels[:2], moves[:2]), (errors[:4], levels[:4], moves[:4])])
    with pytest.raises(measure.MeasureError):
        measure.ntf_fit_segments([])


PROGRESS_LOG = """Circuit: nssar
progress 1.0625e-06
Accepted timepoints = 2400

1 : condition met: stop  when time > 1.0625e-06
Rejected timepoints = 300
Transient iterations = 10000
Transient analysis time = 50.0
 Reference value :  1.2e-06
progress 2.0625e-06
Accepted timepoints = 6000
Rejected timepoints = 1100
Transient iterations = 26000
Transient analysis time = 120.5
 Reference value :  3.0e-06progress 3.0625e-06
Accepted timepoints = 9500
Rejected timepoints = 1900
Transient iterations = 42000
Transient analysis time = 190.5
"""


def test_frame_cost_from_a_progress_log(tmp_path):
    log = tmp_path / "run.log"
    log.write_text(PROGRESS_LOG)
    marks = measure.read_progress(log)
    assert marks.shape == (3, 5)
    cost = measure.frame_cost(marks)
    assert cost == pytest.approx({"accepted": 1750, "rejected": 400, "iterations": 8000, "seconds": 35.0})


def test_frame_cost_refuses_short_or_garbled_logs(tmp_path):
    log = tmp_path / "run.log"
    log.write_text(PROGRESS_LOG.replace("Rejected timepoints = 1100\n", ""))
    with pytest.raises(measure.MeasureError):
        measure.frame_cost(measure.read_progress(log))
    log.write_text("Circuit: nssar\n")
    with pytest.raises(measure.MeasureError):
        measure.read_progress(log)
    with pytest.raises(measure.MeasureError):
        measure.read_progress(tmp_path / "missing.log")
    shrinking = np.array([[1e-6, 10, 1, 10, 1.0], [2e-6, 20, 2, 20, 2.0], [3e-6, 15, 3, 30, 3.0]])
    with pytest.raises(measure.MeasureError):
        measure.frame_cost(shrinking)


def test_levels_before_edges_of_a_known_clock():
    time = np.linspace(0, 100e-9, 100001)
    clock = np.where((time % 31.25e-9) < 15.625e-9, 1.2, 0.0)
    ramp = 1e6 * time
    instants, levels = measure.levels_before_edges(time, ramp, clock, 0.6, 20e-9, 0.3e-9)
    assert np.allclose(instants, [46.575e-9, 77.825e-9], atol=2e-12)
    assert np.allclose(levels, 1e6 * instants)
    with pytest.raises(measure.MeasureError):
        measure.levels_before_edges(time, ramp, clock, 0.6, 95e-9, 0.3e-9)


def test_largest_difference_in_both_orders():
    time = np.linspace(0, 1e-6, 11)
    first = np.zeros_like(time)
    second = np.where(time > 0.55e-6, -3e-3, 1e-3)
    instants = [0.2e-6, 0.8e-6]
    assert measure.largest_difference(instants, (time, first), (time, second)) == pytest.approx(3e-3)
    assert measure.largest_difference(instants, (time, second), (time, first)) == pytest.approx(3e-3)
    assert measure.largest_difference([0.2e-6], (time, first), (time, second)) == pytest.approx(1e-3)
    with pytest.raises(measure.MeasureError):
        measure.largest_difference([1.5e-6], (time, first), (time, second))
    with pytest.raises(measure.MeasureError):
        measure.largest_difference([], (time, first), (time, second))


def test_inband_sndr_of_a_tone_with_known_noise():
    count, tone = 128, 3
    index = np.arange(count)
    noise = 0.01 * np.cos(2 * np.pi * 5 * index / count)
    words = np.sin(2 * np.pi * tone * index / count) + noise
    # A sine of amplitude 1 against a cosine of 0.01: 40 dB
    assert measure.inband_sndr(words, tone, 8) == pytest.approx(40.0, abs=1e-6)
    assert measure.inband_sndr(words + np.cos(2 * np.pi * 20 * index / count), tone, 8) == pytest.approx(40.0, abs=1e-6)
    assert measure.inband_sndr(words + 0.01 * np.cos(2 * np.pi * 7 * index / count), tone, 8) == \
        pytest.approx(40.0 - 10 * np.log10(2), abs=1e-6)


def test_inband_sndr_refuses_a_tone_outside_the_band_or_garbled_words():
    index = np.arange(128)
    words = np.sin(2 * np.pi * 3 * index / 128) + 0.01 * np.cos(2 * np.pi * 5 * index / 128)
    with pytest.raises(measure.MeasureError):
        measure.inband_sndr(words, 9, 8)
    with pytest.raises(measure.MeasureError):
        measure.inband_sndr(words[:10], 3, 8)
    words[4] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.inband_sndr(words, 3, 8)
    with pytest.raises(measure.MeasureError):
        measure.inband_sndr(np.sin(2 * np.pi * 3 * index / 128), 3, 8)


def frame_currents(frames=3, period=31.25e-9, step=0.25e-9, early=0.0, late=60e-6, conversion=8):
    """conv high in cycles 4 to 11 of each frame, and a current of 5 uA with extra in cycles 4 and 11."""
    time = np.arange(-period / 2, 16 * period * frames + period, step)
    cycle = np.floor(time / period + 1e-9).astype(int) % 16
    conv = np.where((cycle >= 4) & (cycle < 4 + conversion), VDD, 0.0)
    current = 5e-6 + np.where(cycle == 4, early, 0.0) + np.where(cycle == 11, late, 0.0)
    current += np.where((cycle >= 12) & (cycle <= 14), 140e-6, 0.0)
    return time, conv, current


def test_cycle_currents_of_a_known_frame_in_both_orders():
    time, conv, current = frame_currents(early=30e-6, late=60e-6)
    excess = measure.cycle_currents(time, {"pin": current}, conv, VDD / 2, 31.25e-9)["pin"]
    assert excess.shape == (3, 8)
    assert excess[:, 0] == pytest.approx([30e-6] * 3, abs=1e-6)
    assert excess[:, 7] == pytest.approx([60e-6] * 3, abs=1e-6)
    assert np.max(np.abs(excess[:, 1:7])) < 1e-6
    time, conv, current = frame_currents(early=60e-6, late=30e-6)
    excess = measure.cycle_currents(time, {"pin": current}, conv, VDD / 2, 31.25e-9)["pin"]
    assert excess[0, 0] == pytest.approx(60e-6, abs=1e-6) and excess[0, 7] == pytest.approx(30e-6, abs=1e-6)


def test_cycle_currents_skips_frames_without_sampling_cycles():
    time, conv, current = frame_currents()
    late = time >= 0.1e-9
    excess = measure.cycle_currents(time[late], {"pin": current[late]}, conv[late], VDD / 2, 31.25e-9)["pin"]
    assert excess.shape == (2, 8)


def test_cycle_currents_refuses_a_wrong_conversion_or_none():
    time, conv, current = frame_currents(conversion=7)
    with pytest.raises(measure.MeasureError):
        measure.cycle_currents(time, {"pin": current}, conv, VDD / 2, 31.25e-9)
    with pytest.raises(measure.MeasureError):
        measure.cycle_currents(time, {"pin": current}, np.zeros_like(time), VDD / 2, 31.25e-9)
