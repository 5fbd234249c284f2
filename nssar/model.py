"""Frame model of the converter."""
import json
import math
import os

import numpy as np

import nssar.controller as controller

BOLTZMANN = 1.380649e-23
BITS = 8
SAMPLE_RATE = 2e6
BAND = 125e3
FULL_SCALE = 1.0
WORD_SCALE = 64
DEFAULT_SEED = 1
STATES = ("A", "B")
SIDES = ("p", "n")
STAGE_KEYS = ("buffer_gain", "buffer_offset", "stack_gain", "stack_offset", "droop_gain", "droop_offset",
              "read_gain")
NOISE_SOURCES = ("sampling", "bf1", "bf2", "comparator")


class ParameterError(Exception):
    pass


def _number(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ParameterError(f"{name} is not a finite number: {value!r}")
    return float(value)


def _pair(value, name):
    if not isinstance(value, list) or len(value) != 2:
        raise ParameterError(f"{name} needs one value for each flip state")
    return [_number(item, f"{name}[{index}]") for index, item in enumerate(value)]


def check_parameters(parameters):
    """Check that every parameter the model uses is present and finite; return a clean copy."""
    if not isinstance(parameters, dict):
        raise ParameterError("the parameters are not a JSON object")
    try:
        clean = {"vdd": _number(parameters["vdd"], "vdd"),
                 "temperature": _number(parameters["temperature"], "temperature"),
                 "dac": {}, "comparator": {}}
        for side in SIDES:
            dac = parameters["dac"][side]
            bits = dac["bits"]
            if not isinstance(bits, list) or len(bits) != BITS:
                raise ParameterError(f"dac.{side}.bits needs {BITS} capacitances")
            clean["dac"][side] = {
                "bits": [_number(value, f"dac.{side}.bits[{i}]") for i, value in enumerate(bits)],
                "terminating": _number(dac["terminating"], f"dac.{side}.terminating"),
                "total": _number(dac["total"], f"dac.{side}.total"),
            }
            if min(clean["dac"][side]["bits"]) <= 0 or clean["dac"][side]["total"] <= 0:
                raise ParameterError(f"dac.{side} has a capacitance that is not positive")
        for stage in ("integrator1", "integrator2"):
            block = parameters[stage]
            clean[stage] = {key: _pair(block[key], f"{stage}.{key}") for key in STAGE_KEYS}
            clean[stage]["noise"] = _number(block["noise"], f"{stage}.noise")
        clean["comparator"]["threshold"] = _pair(parameters["comparator"]["threshold"], "comparator.threshold")
        clean["comparator"]["noise"] = _number(parameters["comparator"]["noise"], "comparator.noise")
    except (KeyError, TypeError) as error:
        raise ParameterError(f"missing or malformed parameter: {error}") from error
    return clean


def load_parameters(path):
    """Read the block-run parameters of one corner from a JSON file."""
    try:
        with open(path) as handle:
            parameters = json.load(handle)
    except OSError as error:
        raise ParameterError(f"cannot read {path}: {error}") from error
    except json.JSONDecodeError as error:
        raise ParameterError(f"{path} is not valid JSON: {error}") from error
    return check_parameters(parameters)


def run_seed():
    """The mismatch seed of the run, so that every noise draw repeats with it; a run without one takes the default."""
    value = os.environ.get("SIGNOFF_SEED", "").strip()
    return int(value) if value else DEFAULT_SEED


def loop_gains(parameters):
    """Gain from what each buffer reads to what its capacitor adds at the comparator, per flip state."""
    gains = {}
    for stage in ("integrator1", "integrator2"):
        block = parameters[stage]
        gains[stage] = [block["buffer_gain"][s] * block["stack_gain"][s] * (1 + block["droop_gain"][s])
                        for s in range(2)]
    return gains


def ideal_parameters(vdd=1.2, a1=0.9, a2=0.9, unit=6.3e-15, temperature=27.0):
    """Parameters of a loop with exact capacitors, gains a1 and a2 in both states and no noise or offset."""
    dac = {"bits": [unit * 2 ** i for i in range(BITS)], "terminating": unit, "total": 256 * unit}
    parameters = {"vdd": vdd, "temperature": temperature, "dac": {"p": dict(dac), "n": dict(dac)},
                  "comparator": {"threshold": [0.0, 0.0], "noise": 0.0}}
    for stage, gain in (("integrator1", a1), ("integrator2", a2)):
        parameters[stage] = {"buffer_gain": [gain, gain], "buffer_offset": [0.0, 0.0],
                             "droop_gain": [0.0, 0.0], "droop_offset": [0.0, 0.0],
                             "stack_gain": [1.0, 1.0], "stack_offset": [0.0, 0.0],
                             "read_gain": [1.0, 1.0], "noise": 0.0}
    return check_parameters(parameters)


class Converter:
    """One converter at one corner: DAC capacitors, stacked integrators, comparator and controller word.

    Voltages are differential at the comparator in the sense p_cmp - n_cmp, and the top-plate residue
    r = V(p_top) - V(n_top) rises with the DAC code. The comparator keeps a trial bit while its input
    lies below its threshold, as cmp does in the controller. Index 0 of every pair is flip state A
    (pp high), index 1 state B. noise selects the random sources that are drawn.
    """

    def __init__(self, parameters, rng, noise=NOISE_SOURCES):
        self.p = parameters
        self.vdd = parameters["vdd"]
        self.lsb = 2 * self.vdd / 2 ** BITS
        self.rng = rng
        self.noise = set(noise)
        unknown = self.noise - set(NOISE_SOURCES)
        if unknown:
            raise ValueError(f"unknown noise sources: {sorted(unknown)}")
        self.kt = BOLTZMANN * (parameters["temperature"] + 273.15)

        # element capacitances, terminating unit last
        self.elements = {side: np.array(parameters["dac"][side]["bits"] + [parameters["dac"][side]["terminating"]])
                         for side in SIDES}
        self.total = {side: parameters["dac"][side]["total"] for side in SIDES}

        self.weights = list(controller.NOMINAL)
        self.state = 0
        self.c1 = 0.0
        self.c2 = 0.0

    def clear(self):
        self.c1 = 0.0
        self.c2 = 0.0

    def draw(self, source, sigma):
        if source not in self.noise or sigma == 0.0:
            return 0.0
        return float(self.rng.normal(0.0, sigma))

    def sample(self, levels_p, levels_n):
        """Charge each top plate at VCM with its bottom plates at the given levels (volts, 9 elements)."""
        self.sampled = {"p": float(self.elements["p"] @ levels_p), "n": float(self.elements["n"] @ levels_n)}
        self.sampling_noise = {side: self.draw("sampling", math.sqrt(self.kt / self.total[side])) for side in SIDES}

    def residue(self, code):
        """Top-plate difference with the P bits at code, the N bits at its complement and both terminating units low."""
        bits = np.array([(code >> i) & 1 for i in range(BITS)] + [0], dtype=float)
        complement = np.array([1 - ((code >> i) & 1) for i in range(BITS)] + [0], dtype=float)
        top = {}
        for side, levels in (("p", bits), ("n", complement)):
            charge = self.vdd * float(self.elements[side] @ levels) - self.sampled[side]
            top[side] = charge / self.total[side] + self.sampling_noise[side]
        return top["p"] - top["n"]

    def comparator_input(self, residue):
        return self.c1 + self.c2 + self.p["integrator2"]["read_gain"][self.state] * residue

    def convert(self, bits):
        """Successive approximation over the given bits, MSB first; returns the code and the end residue."""
        code = 0
        threshold = self.p["comparator"]["threshold"][self.state]
        sigma = self.p["comparator"]["noise"]
        for bit in bits:
            trial = code | (1 << bit)
            decision = self.comparator_input(self.residue(trial)) + self.draw("comparator", sigma) < threshold
            code = trial if decision else code
        residue = self.residue(code)
        return code, residue, self.comparator_input(residue)

    def write(self, stage, read, source):
        """What an integrator's capacitor adds at the comparator in the next frame."""
        block = self.p[stage]
        s = self.state
        written = block["buffer_gain"][s] * read + block["buffer_offset"][s] + self.draw(source, block["noise"])
        stacked = block["stack_gain"][s] * written + block["stack_offset"][s]
        return stacked * (1 + block["droop_gain"][s]) + block["droop_offset"][s]

    def integrate(self, residue, end):
        read1 = self.c1 + self.p["integrator1"]["read_gain"][self.state] * residue
        read2 = end
        self.c1, self.c2 = self.write("integrator1", read1, "bf1"), self.write("integrator2", read2, "bf2")

    def frame(self, levels_p, levels_n, bits=range(BITS - 1, -1, -1), clear=False):
        """One frame: sample, convert, integrate (or clear), then flip the network."""
        self.sample(levels_p, levels_n)
        code, residue, end = self.convert(list(bits))
        if clear:
            self.clear()
        else:
            self.integrate(residue, end)
        self.state ^= 1
        return code, end

    def input_levels(self, vin):
        """Bottom-plate levels while tracking a differential input vin about mid-supply."""
        levels_p = np.full(BITS + 1, self.vdd / 2 + vin / 2)
        levels_n = np.full(BITS + 1, self.vdd / 2 - vin / 2)
        return levels_p, levels_n

    def pattern_levels(self, dp, tp):
        """Bottom-plate levels of a calibration window: P from dp and tp, N from their complements."""
        bits = np.array([(dp >> i) & 1 for i in range(BITS)] + [tp], dtype=float)
        return self.vdd * bits, self.vdd * (1 - bits)

    def convert_input(self, vin, clear=False):
        code, end = self.frame(*self.input_levels(vin), clear=clear)
        return controller.word(code, self.weights), end

    def calibrate(self):
        """Measure weights 5, 6 and 7 with the controller's schedule and estimator, and keep them."""
        calibration = controller.Calibration()
        for record in controller.calibration_schedule():
            levels = self.pattern_levels(record["dp_sample"], record["tp_sample"])
            code, _ = self.frame(*levels, bits=record["bits"], clear=record["kind"] == "clear")
            calibration.feed(code)
        if not calibration.ready:
            raise RuntimeError("the calibration did not raise ready at the end of its schedule")
        self.weights = list(calibration.weights)
        return self.weights


def capacitor_ratios(parameters):
    """C_k / C_lsb of every bit, from the mean of both sides.

    The differential DAC weighs each bit by the sum of its P and N capacitors, and the calibration
    windows take the P terminating unit in one window and the N one in the other, so the calibrated
    weights estimate the ratio of the two sides' sums.
    """
    bits = sum(np.array(parameters["dac"][side]["bits"]) for side in SIDES) / 2
    terminating = sum(parameters["dac"][side]["terminating"] for side in SIDES) / 2
    unit = (bits[:5].sum() + terminating) / 32
    return bits / unit


def calibration_error(parameters, weights):
    """Worst |W_k - C_k / C_lsb| over k = 5, 6, 7, in LSB at 8 bits."""
    ratios = capacitor_ratios(parameters)
    return max(abs(weights[k] / 2 ** controller.FRACTION - ratios[k]) for k in (5, 6, 7))


def tone(frequency_bin, points=4096, amplitude_dbfs=-1.0, phase=0.0):
    """Differential input of a coherent tone, one value a frame, in volts."""
    amplitude = FULL_SCALE * 10 ** (amplitude_dbfs / 20)
    n = np.arange(points)
    return amplitude * np.sin(2 * np.pi * frequency_bin * n / points + phase)


def band_bins(points):
    return int(round(BAND / SAMPLE_RATE * points))


def sndr(signal, frequency_bin):
    """SNDR in dB over the band from a coherent record with a rectangular window."""
    points = len(signal)
    power = np.abs(np.fft.rfft(signal - np.mean(signal))) ** 2
    band = power[1:band_bins(points) + 1]
    signal_power = power[frequency_bin]
    return 10 * np.log10(signal_power / (band.sum() - signal_power))


def inband_noise(signal, frequency_bin):
    """In-band power other than the tone, in V^2, from a coherent record."""
    points = len(signal)
    power = 2 * np.abs(np.fft.rfft(signal - np.mean(signal))) ** 2 / points ** 2
    band = power[1:band_bins(points) + 1]
    return float(band.sum() - power[frequency_bin])


def run_tone(parameters, frequency_bin, seed, points=4096, settle=64, noise=NOISE_SOURCES, calibrate=True,
             amplitude_dbfs=-1.0):
    """Calibrate a fresh converter, then convert a coherent tone; returns words in volts and end residues."""
    converter = Converter(parameters, np.random.default_rng([seed, frequency_bin]), noise)
    if calibrate:
        converter.calibrate()
    stimulus = tone(frequency_bin, points, amplitude_dbfs)
    words = np.zeros(points)
    ends = np.zeros(points)
    converter.clear()
    for n in range(-settle, points):
        word, end = converter.convert_input(stimulus[n % points])
        if n >= 0:
            words[n], ends[n] = word, end
    return words / WORD_SCALE * converter.lsb, ends


def inband_fraction(numerator, points=8192):
    """Share of a white source's power that a transfer, given by its z^-1 polynomial, puts in band."""
    omega = np.linspace(0, np.pi * 2 * BAND / SAMPLE_RATE, points)
    response = np.polyval(numerator[::-1], np.exp(-1j * omega))
    return float(np.trapezoid(np.abs(response) ** 2, omega) / np.pi)


def dbfs(power):
    """Power of a differential signal in dB below a full-scale sine."""
    return 10 * np.log10(power / (FULL_SCALE ** 2 / 2)) if power > 0 else float("-inf")


def noise_split(parameters, frequency_bin, seed, points=4096):
    """In-band noise power of each source, referred to the input in V^2.

    Quantization comes from a noise-free run of the loop on exact capacitors, and the DAC term is
    what the measured capacitors add to it after calibration. The random sources are computed from
    their variances and transfers: sampling unshaped, BF1 unshaped, BF2 through (1 - a1 z^-1) and the
    comparator through the whole noise transfer. The random terms are referred from the comparator to
    the input through the top-plate and stacking losses.
    """
    ideal = json.loads(json.dumps(parameters))
    for side in SIDES:
        unit = (sum(parameters["dac"][side]["bits"]) + parameters["dac"][side]["terminating"]) / 2 ** BITS
        ideal["dac"][side]["bits"] = [unit * 2 ** i for i in range(BITS)]
        ideal["dac"][side]["terminating"] = unit
    quantization = inband_noise(run_tone(ideal, frequency_bin, seed, points, noise=(), calibrate=False)[0],
                                frequency_bin)
    measured = inband_noise(run_tone(parameters, frequency_bin, seed, points, noise=())[0], frequency_bin)

    gains = loop_gains(parameters)
    a1, a2 = (sum(gains[stage]) / 2 for stage in ("integrator1", "integrator2"))
    kt = BOLTZMANN * (parameters["temperature"] + 273.15)
    dac = parameters["dac"]
    attenuation = {side: (sum(dac[side]["bits"]) + dac[side]["terminating"]) / dac[side]["total"] for side in SIDES}
    to_input = 1 / (np.mean(list(attenuation.values())) * np.mean(parameters["integrator2"]["read_gain"]))
    sampling = sum(kt / dac[side]["total"] / attenuation[side] ** 2 for side in SIDES)
    return {
        "quant": quantization,
        "dac": measured - quantization,
        "sampling": sampling * inband_fraction([1.0]),
        "bf1": (parameters["integrator1"]["noise"] * to_input) ** 2 * inband_fraction([1.0]),
        "bf2": (parameters["integrator2"]["noise"] * to_input) ** 2 * inband_fraction([1.0, -a1]),
        "comparator": (parameters["comparator"]["noise"] * to_input) ** 2
                      * inband_fraction([1.0, -(a1 + a2), a1 * a2]),
    }


def dc_run(parameter_path, seed=None, fraction=0.5, words=8):
    """Words and end residues of the dc stimulus, from the model at one corner.

    The converter starts cleared with the nominal weights preset, as after a reset with cal_skip
    asserted, and converts words frames of a dc input of the given fraction of full scale (the dc
    bench uses +0.5, -0.5 and 0, each after its own reset). Returns (words, residues): the words as
    integers at 1/64 LSB, and the end residues in 8-bit LSB, each the comparator input p_cmp - n_cmp
    after the last decision of its frame, taken from the model's state before its integration.
    """
    parameters = load_parameters(parameter_path)
    seed = run_seed() if seed is None else seed
    converter = Converter(parameters, np.random.default_rng([seed, int(round(fraction * 1000)) & 0xFFFF]))
    results = [converter.convert_input(fraction * FULL_SCALE) for _ in range(words)]
    codes = np.array([word for word, _ in results], dtype=int)
    residues = np.array([end for _, end in results]) / converter.lsb
    return codes, residues


def corrected_mean(words, residues, a1, a2):
    """Mean input in LSB from words after a clear, with the loop's shaped error taken out.

    Each word is the input plus the noise transfer (1 - a1 z^-1)(1 - a2 z^-1) of the end residues,
    with the residues before the first word zero after the clear, so the mean of that filtered
    sequence is subtracted from the mean word. The residues are taken as referred to the input,
    which holds within the stacking and top-plate losses, a few percent of a correction that is
    itself a fraction of an LSB.
    """
    words = np.asarray(words, dtype=float) / WORD_SCALE
    residues = np.asarray(residues, dtype=float)
    if words.shape != residues.shape or words.size == 0:
        raise ValueError("words and residues must be equal, non-empty sequences")
    padded = np.concatenate([[0.0, 0.0], residues])
    shaped = padded[2:] - (a1 + a2) * padded[1:-1] + a1 * a2 * padded[:-2]
    return float(words.mean() - shaped.mean())


def dc_gain(positive, negative, applied_lsb, a1, a2):
    """Gain of the converter from the +0.5 and -0.5 points, corrected by their end residues.

    positive and negative are (words, residues) pairs as dc_run returns them, applied_lsb is the
    applied difference between the two inputs in 8-bit LSB, and a1, a2 are the loop's zeros. The
    gain is 1 for a converter without gain error; its difference from the transistors' gain, taken
    the same way, is what model_gain_agreement compares.
    """
    if applied_lsb == 0:
        raise ValueError("the applied difference is zero")
    return (corrected_mean(*positive, a1, a2) - corrected_mean(*negative, a1, a2)) / applied_lsb
