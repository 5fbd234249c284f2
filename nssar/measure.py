"""Word decoding and figures of the whole-circuit benches."""
import re

import numpy as np

WORD_BITS = 14
WORD_SCALE = 64


class MeasureError(Exception):
    pass


def read_wrdata(path, names):
    """Read an ngspice wrdata file, one (time, value) column pair a vector, into a dict."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if data.shape[1] != 2 * len(names):
        raise MeasureError(f"{path}: {data.shape[1]} columns, expected {2 * len(names)} for {len(names)} vectors")
    if data.shape[0] < 2:
        raise MeasureError(f"{path}: fewer than two rows")
    columns = {"time": data[:, 0]}
    for index, name in enumerate(names):
        columns[name] = data[:, 2 * index + 1]
    return columns


def edges(time, signal, threshold, rising=True):
    """Times at which a signal crosses the threshold, linearly interpolated."""
    above = signal > threshold
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (threshold - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def decode_words(time, bits, dvalid, threshold):
    """Two's complement words read at the middle of each dvalid pulse; bits are most significant first."""
    if len(bits) != WORD_BITS:
        raise MeasureError(f"{len(bits)} bit vectors, expected {WORD_BITS}")
    starts = edges(time, dvalid, threshold, rising=True)
    stops = edges(time, dvalid, threshold, rising=False)
    stops = stops[stops > starts[0]] if len(starts) else stops
    count = min(len(starts), len(stops))
    if count == 0:
        raise MeasureError("dvalid never pulsed: the controller did not run")
    middles = 0.5 * (starts[:count] + stops[:count])
    words = np.zeros(count, dtype=int)
    for bit in bits:
        level = np.interp(middles, time, bit)
        if np.any(np.abs(level - threshold) < 0.25 * threshold):
            raise MeasureError("a word bit sits between the logic levels at dvalid")
        words = 2 * words + (level > threshold)
    words = np.where(words >= 2 ** (WORD_BITS - 1), words - 2 ** WORD_BITS, words)
    return middles, words


def preset_code(word):
    """The 8-bit code of a word formed with the preset weights, whose word is (2 code - 255) WORD_SCALE / 2."""
    steps = word / (WORD_SCALE / 2) + 255
    if steps != round(steps) or round(steps) % 2 or not 0 <= steps <= 510:
        raise MeasureError(f"word {word} is not a code with preset weights")
    return round(steps) // 2


def mean_weighted(values, weights):
    """Average of values, each counted with its weight, such as a power over runs of different length."""
    total = sum(weights)
    if len(values) != len(weights) or not values or total <= 0:
        raise MeasureError(f"{len(values)} values with {len(weights)} weights of sum {total}")
    return sum(value * weight for value, weight in zip(values, weights)) / total


def word_errors(word_times, words, sample_times, vin_time, vin, vdd):
    """Error of each word against the input sampled before it, in 8-bit LSB (2 vdd / 256)."""
    errors = []
    for word_time, word in zip(word_times, words):
        earlier = sample_times[sample_times < word_time]
        if len(earlier) == 0:
            raise MeasureError(f"no sampling edge before the word at {word_time:.3e} s")
        sampled = np.interp(earlier[-1], vin_time, vin)
        errors.append(word / WORD_SCALE - sampled * 128.0 / vdd)
    return np.array(errors)


def worst(values):
    """Largest magnitude, for figures bounded by a max."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError("no finite values")
    return float(np.max(np.abs(values)))


def dc_figures(points):
    """Gain error (%) and worst code error (LSB) from (mean word, applied input) pairs in LSB.

    The points must hold 'positive' and 'negative' (+0.5 and -0.5 of full scale); every point counts
    toward the code error.
    """
    for label in ("positive", "negative"):
        if label not in points:
            raise MeasureError(f"missing the {label} point")
    measured = points["positive"][0] - points["negative"][0]
    applied = points["positive"][1] - points["negative"][1]
    if applied == 0:
        raise MeasureError("the applied difference is zero")
    gain_error = 100.0 * abs(measured / applied - 1.0)
    code_error = worst([mean - ideal for mean, ideal in points.values()])
    return gain_error, code_error


def dc_window_figures(records, window):
    """Worst gain error (%) and worst code error (LSB) over the sliding windows of dc records.

    Each record maps a point's label to its words and the input sampled for each word, both in LSB.
    Window k of the positive point is judged against window k of the negative one, so both need the
    same length; every window of every point counts toward the code error. Returns the two worst
    figures and the gain error of each window.
    """
    means = {}
    for label, (words, inputs) in records.items():
        words = np.asarray(words, dtype=float)
        inputs = np.asarray(inputs, dtype=float)
        if words.shape != inputs.shape or words.size < window or window < 1:
            raise MeasureError(f"the {label} point needs one input a word and at least {window} words")
        kernel = np.ones(window) / window
        means[label] = (np.convolve(words, kernel, "valid"), np.convolve(inputs, kernel, "valid"))
    for label in ("positive", "negative"):
        if label not in means:
            raise MeasureError(f"missing the {label} point")
    if means["positive"][0].size != means["negative"][0].size:
        raise MeasureError("the positive and negative records differ in length")

    # Pair the windows
    gains = []
    for index in range(means["positive"][0].size):
        pair = {label: (means[label][0][index], means[label][1][index]) for label in ("positive", "negative")}
        gains.append(dc_figures(pair)[0])
    codes = [mean - ideal for measured, applied in means.values() for mean, ideal in zip(measured, applied)]
    return max(gains), worst(codes), gains


def window_average(time, signal, start, stop):
    """Time average of a signal over [start, stop], trapezoidal on the signal's own timepoints."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.shape != signal.shape or time.size < 2:
        raise MeasureError("the signal needs one value a timepoint and at least two timepoints")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise MeasureError("the signal holds values that are not finite")
    if np.any(np.diff(time) < 0):
        raise MeasureError("the timepoints are not in order")
    if not stop > start:
        raise MeasureError(f"the window from {start:.4e} s to {stop:.4e} s is empty")
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"the window from {start:.4e} s to {stop:.4e} s leaves the simulated time")
    inside = (time > start) & (time < stop)
    points = np.concatenate([[start], time[inside], [stop]])
    values = np.concatenate([[np.interp(start, time, signal)], signal[inside], [np.interp(stop, time, signal)]])
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(points)) / (stop - start))


def average_power(time, voltage, current, start, stop):
    """Average power in W delivered into a pin, from its voltage and the current that it draws."""
    voltage = np.asarray(voltage, dtype=float)
    current = np.asarray(current, dtype=float)
    if voltage.shape != current.shape:
        raise MeasureError("the voltage and the current of a pin need the same timepoints")
    return window_average(time, voltage * current, start, stop)


def gated_average(time, signal, gate, threshold, start):
    """Average of a signal over every whole window after start in which the gate is above threshold."""
    time = np.asarray(time, dtype=float)
    rises = edges(time, np.asarray(gate, dtype=float), threshold, rising=True)
    falls = edges(time, np.asarray(gate, dtype=float), threshold, rising=False)
    rises = rises[rises >= start]
    windows = []
    for rise in rises:
        later = falls[falls > rise]
        if len(later):
            windows.append((rise, later[0]))
    if not windows:
        raise MeasureError("the gate has no whole window after the start")
    total = sum(window_average(time, signal, rise, fall) * (fall - rise) for rise, fall in windows)
    return total / sum(fall - rise for rise, fall in windows), len(windows)


def read_values(path, names):
    """Read 'name value' lines and return the named values; each must be present and finite."""
    values = {}
    try:
        with open(path) as handle:
            for line in handle:
                fields = line.split()
                if len(fields) != 2:
                    raise MeasureError(f"{path}: cannot parse '{line.strip()}'")
                values[fields[0]] = float(fields[1])
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    except ValueError as error:
        raise MeasureError(f"{path}: {error}") from error
    for name in names:
        if name not in values or not np.isfinite(values[name]):
            raise MeasureError(f"{path}: no value for {name}")
    return values


def ntf_fit(errors, levels, moves):
    """Fit word errors to the second-order loop driven by the end residues of its conversions.

    levels is the comparator input (V) when the last bit is decided, and moves the step in LSB that the
    last bit adds to the residue after that decision (1 where it is cleared, else 0). The end residue is
    r = alpha v + u, and each word error is c0 + c1 (-1)^k + lambda (-r[k] + A r[k-1] - B r[k-2]), with r
    zero before the first word (the integrators start cleared), A = a1 + a2 and B = a1 a2. The constant
    and the fs/2 terms take the offsets, and lambda is near 1 when the last bit weighs one LSB. Returns the
    two zeros (largest first, as magnitudes when complex), alpha in LSB/V, lambda and the largest residual.
    """
    return ntf_fit_segments([(errors, levels, moves)])


def delayed(values, steps):
    """A run's values delayed by whole words, zero before its first word."""
    return np.concatenate([np.zeros(steps), values[:values.size - steps]])


def ntf_fit_segments(segments, iterations=200):
    """The loop fit of ntf_fit over several runs, each (errors, levels, moves) from a cleared state.

    The model is bilinear, so it is solved by alternating least squares: the scales with the loop
    coefficients held, then the loop coefficients with the scales held, starting from a plain linear fit.
    """
    runs = []
    for errors, levels, moves in segments:
        run = [np.asarray(values, dtype=float) for values in (errors, levels, moves)]
        if any(values.shape != run[0].shape for values in run) or run[0].ndim != 1 or run[0].size < 3:
            raise MeasureError("each run needs at least 3 words, each with its level and move")
        if not all(np.all(np.isfinite(values)) for values in run):
            raise MeasureError("the fit needs finite values")
        if not np.all((run[2] == 0) | (run[2] == 1)):
            raise MeasureError("each move must be 0 or 1 LSB")
        runs.append(run)
    if not runs or sum(run[0].size for run in runs) < 10:
        raise MeasureError("the fit needs at least 10 words, each with its level and move")

    # Stack the delayed columns of every run
    errors = np.concatenate([run[0] for run in runs])
    columns = {}
    for name, index in (("v", 1), ("u", 2)):
        for steps in range(3):
            columns[f"{name}{steps}"] = np.concatenate([delayed(run[index], steps) for run in runs])
    ones = np.ones(errors.size)
    alternating = np.concatenate([(-1.0) ** np.arange(run[0].size) for run in runs])

    # Start from the unconstrained linear fit
    basis = np.column_stack([columns["v0"], columns["v1"], columns["v2"], columns["u0"], columns["u1"],
                             columns["u2"], ones, alternating])
    coefficients, _, rank, _ = np.linalg.lstsq(basis, errors, rcond=None)
    if rank < basis.shape[1] or coefficients[0] == 0 or coefficients[3] == 0:
        raise MeasureError("the levels and moves do not determine the loop")
    first_sum, product = -coefficients[1] / coefficients[0], coefficients[2] / coefficients[0]

    # Alternate between the scales and the loop coefficients
    for _ in range(iterations):
        level_path = -columns["v0"] + first_sum * columns["v1"] - product * columns["v2"]
        move_path = -columns["u0"] + first_sum * columns["u1"] - product * columns["u2"]
        basis = np.column_stack([level_path, move_path, ones, alternating])
        (level_scale, lsb_gain, _, _), _, rank, _ = np.linalg.lstsq(basis, errors, rcond=None)
        if rank < basis.shape[1] or lsb_gain == 0:
            raise MeasureError("the levels and moves do not determine the loop scales")
        residue = [level_scale * columns[f"v{steps}"] + lsb_gain * columns[f"u{steps}"] for steps in range(3)]
        basis = np.column_stack([residue[1], -residue[2], ones, alternating])
        (first_sum, product, offset, tone), _, rank, _ = np.linalg.lstsq(basis, errors + residue[0], rcond=None)
        if rank < basis.shape[1]:
            raise MeasureError("the residues do not determine the loop")

    # Report the zeros and the worst word
    model = -residue[0] + first_sum * residue[1] - product * residue[2] + offset + tone * alternating
    zeros = np.roots([1.0, -first_sum, product])
    zeros = np.sort(np.where(np.abs(zeros.imag) > 1e-12, np.abs(zeros), zeros.real))[::-1]
    residual = float(np.max(np.abs(errors - model)))
    return float(zeros[0]), float(zeros[1]), float(level_scale / lsb_gain), float(lsb_gain), residual


def inband_sndr(words, signal_bin, band_bins):
    """SNDR in dB of a coherent tone: its bin against every other bin from 1 to band_bins.

    The words are taken with a rectangular window, so the tone must sit exactly on signal_bin.
    """
    words = np.asarray(words, dtype=float)
    if words.ndim != 1 or words.size < 2 * band_bins + 2 or not np.all(np.isfinite(words)):
        raise MeasureError(f"{words.size} words cannot hold a band of {band_bins} bins")
    if not 1 <= signal_bin <= band_bins:
        raise MeasureError(f"the tone's bin {signal_bin} lies outside the band of {band_bins} bins")
    spectrum = np.abs(np.fft.rfft(words - np.mean(words))) ** 2
    signal = spectrum[signal_bin]
    noise = np.sum(spectrum[1:band_bins + 1]) - signal
    if signal <= 0 or noise <= 1e-20 * signal:
        raise MeasureError("the band holds no tone or no noise")
    return float(10 * np.log10(signal / noise))


PROGRESS_FIELDS = [r"Accepted timepoints = (\S+)", r"Rejected timepoints = (\S+)", r"Transient iterations = (\S+)",
                   r"Transient analysis time = (\S+)"]


def read_progress(path):
    """Marks of a deck's progress report: (time, accepted, rejected, iterations, analysis seconds) each.

    Each mark is 'progress TIME' followed by ngspice's rusage lines. The simulator's own messages may
    fall among them or run into the mark without a line break.
    """
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    marks = []
    for chunk in re.split(r"progress (?=[-+.\d])", text)[1:]:
        fields = [chunk.split()[0] if chunk.split() else ""]
        for pattern in PROGRESS_FIELDS:
            match = re.search(pattern, chunk)
            if not match:
                raise MeasureError(f"{path}: a progress mark lacks '{pattern.split(' =')[0]}'")
            fields.append(match.group(1))
        try:
            marks.append([float(value) for value in fields])
        except ValueError as error:
            raise MeasureError(f"{path}: {error}") from error
    if len(marks) < 2:
        raise MeasureError(f"{path}: {len(marks)} progress marks, at least 2 needed")
    return np.array(marks)


def frame_cost(marks, frame=500e-9):
    """Accepted and rejected timepoints, iterations and analysis seconds a frame.

    The cost is taken between the second mark and the last, so the frames right after the reset stay out.
    """
    marks = np.asarray(marks, dtype=float)
    if marks.ndim != 2 or marks.shape[1] != 5 or marks.shape[0] < 3:
        raise MeasureError("at least three progress marks are needed")
    if np.any(np.diff(marks, axis=0) < 0):
        raise MeasureError("the progress marks do not grow")
    span = marks[-1] - marks[1]
    frames = span[0] / frame
    if frames < 1:
        raise MeasureError("the progress marks span less than a frame")
    return {name: value / frames for name, value in zip(["accepted", "rejected", "iterations", "seconds"], span[1:])}


def levels_before_edges(time, signal, clock, threshold, start, lead):
    """Signal at a lead time before each falling clock edge after start, with the instants."""
    falls = edges(np.asarray(time, dtype=float), np.asarray(clock, dtype=float), threshold, rising=False)
    instants = falls[falls - lead > start]
    if len(instants) == 0:
        raise MeasureError("no falling clock edge after the start")
    instants = instants - lead
    return instants, np.interp(instants, time, signal)


def largest_difference(instants, first, second):
    """Largest magnitude of the difference between two (time, signal) runs at the given instants."""
    instants = np.asarray(instants, dtype=float)
    if instants.size == 0:
        raise MeasureError("no instants to compare")
    values = []
    for time, signal in (first, second):
        time = np.asarray(time, dtype=float)
        if instants.min() < time[0] or instants.max() > time[-1]:
            raise MeasureError("an instant lies outside a run's simulated time")
        values.append(np.interp(instants, time, np.asarray(signal, dtype=float)))
    return worst(values[0] - values[1])


def cycle_currents(time, currents, conv, threshold, period, conversion_cycles=8):
    """Mean current of each conversion cycle less the same frame's mean over sampling cycles 0 and 1.

    conv is high over the conversion cycles 4 to 11, so each of its whole pulses marks a frame, and the
    sampling cycles 0 and 1 span four to two periods before its rising edge. Frames whose sampling
    cycles lie before the first timepoint or whose pulse has not ended are left out. Returns, for each
    named current, an array of frames by conversion cycles.
    """
    time = np.asarray(time, dtype=float)
    conv = np.asarray(conv, dtype=float)
    rises = edges(time, conv, threshold, rising=True)
    falls = edges(time, conv, threshold, rising=False)
    starts = []
    for rise in rises:
        later = falls[falls > rise]
        if len(later) == 0 or rise - 4 * period < time[0]:
            continue
        if abs(later[0] - rise - conversion_cycles * period) > 0.1 * period:
            raise MeasureError(f"the conversion from {rise:.4e} s lasts {(later[0] - rise) / period:.2f} cycles, "
                               f"not {conversion_cycles}")
        starts.append(rise)
    if not starts:
        raise MeasureError("no whole conversion with its sampling cycles")
    excess = {}
    for name, current in currents.items():
        rows = []
        for start in starts:
            idle = window_average(time, current, start - 4 * period, start - 2 * period)
            rows.append([window_average(time, current, start + index * period, start + (index + 1) * period) - idle
                         for index in range(conversion_cycles)])
        excess[name] = np.array(rows)
    return excess
