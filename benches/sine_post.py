"""Word errors, last decisions and supply power of one sine run."""
import os
import sys

import numpy as np

sys.path.insert(0, os.getcwd())
from nssar import measure

BLOCKS = ["dac", "cmp", "bf1", "bf2", "bias", "ph", "dec"]
WORD_NAMES = ["vip_s", "vin_s", "tp_reset", "p_cmp", "n_cmp", "clk_cmp", "dvalid"] + [f"dout{bit}" for bit in range(13, -1, -1)]
SUPPLY_NAMES = ["bfen_i"] + [name for block in BLOCKS for name in (f"avdd_{block}", f"i_{block}")] + ["iref", "i_ref"]


def block_powers(folder, start, stop, dvdd):
    """Power of each supply pin and of the reference pin (W), and BF1's current while bf_en is high (A)."""
    print(f"reading {folder}/sine_supply.txt")
    columns = measure.read_wrdata(os.path.join(folder, "sine_supply.txt"), SUPPLY_NAMES)
    time = columns["time"]
    powers = {block: measure.average_power(time, columns[f"avdd_{block}"], columns[f"i_{block}"], start, stop)
              for block in BLOCKS}
    powers["ref"] = measure.average_power(time, columns["iref"], columns["i_ref"], start, stop)
    bf1_current, windows = measure.gated_average(time, columns["i_bf1"], columns["bfen_i"], dvdd / 2, start)
    return powers, bf1_current, windows


def read_words(folder, vdd, dvdd):
    """Columns of a run's sine_words.txt, its word times and words, and its sampling edges."""
    print(f"reading {folder}/sine_words.txt")
    columns = measure.read_wrdata(os.path.join(folder, "sine_words.txt"), WORD_NAMES)
    time = columns["time"]
    bits = [columns[f"dout{bit}"] for bit in range(13, -1, -1)]
    word_times, values = measure.decode_words(time, bits, columns["dvalid"], dvdd / 2)
    samples = measure.edges(time, columns["tp_reset"], vdd / 2, rising=False)
    return columns, word_times, values, samples


def last_decisions(columns, word_times, words, samples, vdd):
    """Comparator input at each word's last decision (V) and the LSB that the last bit then adds.

    The last decision is the eighth comparator clock after the word's sampling edge, and the input is read
    0.5 ns before it, ahead of the kickback. The words carry preset weights, so the last bit is the low bit
    of the 8-bit code, and a cleared last bit moves the residue by one LSB after the decision.
    """
    time = columns["time"]
    clocks = measure.edges(time, columns["clk_cmp"], vdd / 2, rising=True)
    levels, moves = [], []
    for word_time, word in zip(word_times, words):
        earlier = samples[samples < word_time]
        if len(earlier) == 0:
            raise measure.MeasureError(f"no sampling edge before the word at {word_time:.3e} s")
        decisions = clocks[(clocks > earlier[-1]) & (clocks < word_time)]
        if len(decisions) < 8:
            raise measure.MeasureError(f"{len(decisions)} comparator clocks before the word at {word_time:.3e} s")
        levels.append(np.interp(decisions[7] - 0.5e-9, time, columns["p_cmp"] - columns["n_cmp"]))
        moves.append(1 - measure.preset_code(word) % 2)
    return np.array(levels), np.array(moves)


def read_segment(folder, vdd, dvdd, words, skip):
    """Word errors, last decisions and supply power of one run from reset.

    Errors and last decisions cover the first skip + words words. The power is averaged over the frames
    from the sampling edge of word skip to the last one. Returns (errors, last-decision levels, last-bit
    moves, powers in W, duration in s, BF1 current, its windows, and the run's words with their dvalid
    times and the power's window).
    """
    columns, word_times, values, samples = read_words(folder, vdd, dvdd)
    time = columns["time"]
    errors = measure.word_errors(word_times, values, samples, time, columns["vip_s"] - columns["vin_s"], vdd)
    print(f"{folder}: {len(values)} words, errors in LSB: " + " ".join(f"{value:+.2f}" for value in errors))
    if len(values) < skip + words:
        raise measure.MeasureError(f"{folder}: only {len(values)} words, expected {skip + words}")
    levels, moves = last_decisions(columns, word_times, values, samples, vdd)

    # Average the power over whole frames after the skipped words
    counted = samples[samples < word_times[skip]]
    if len(counted) == 0 or samples[-1] <= counted[-1]:
        raise measure.MeasureError(f"{folder}: no whole frame to average the power over")
    start, stop = counted[-1], samples[-1]
    powers, bf1_current, windows = block_powers(folder, start, stop, dvdd)
    count = skip + words
    record = {"times": word_times, "words": values, "start": start, "stop": stop}
    return (errors[:count], levels[:count], moves[:count], powers, stop - start, bf1_current, windows, record)


def controller_frames(record):
    """The controller bench's input for one run: a line a word with its preset code and the word, and
    the count of words whose dvalid comes before the power's window ends."""
    lines = [f"{measure.preset_code(word)} {int(word)}" for word in record["words"]]
    expected = int(sum(time < record["stop"] for time in record["times"]))
    if expected == 0:
        raise measure.MeasureError("no word before the end of the power's window")
    return "\n".join(lines) + "\n", expected


def power_shares(analog, controller_uw):
    """The bench's power lines: the whole macro in uW, then the analog pins' and the controller's shares,
    then each analog pin; analog maps each pin to its power in W."""
    analog_uw = sum(analog.values()) * 1e6
    lines = [f"power_uw = {analog_uw + controller_uw:.3f}", f"power_analog_uw = {analog_uw:.3f}",
             f"power_controller_uw = {controller_uw:.3f}"]
    return lines + [f"power_{name}_uw = {value * 1e6:.3f}" for name, value in analog.items()]
