"""Word errors and power of the sine bench."""
import os
import sys

import numpy as np

sys.path.insert(0, os.getcwd())
from nssar import measure

POWER_FROM = 1.5e-6
IREF = 10e-6


def main():
    folder = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    dvdd = float(os.environ["SIGNOFF_DVDD"])

    # decode the words
    names = ["vinp", "vinn", "tp_reset", "p_cmp", "n_cmp", "dvalid"] + [f"dout{bit}" for bit in range(13, -1, -1)]
    print(f"reading {folder}/sine_words.txt")
    columns = measure.read_wrdata(os.path.join(folder, "sine_words.txt"), names)
    time = columns["time"]
    bits = [columns[f"dout{bit}"] for bit in range(13, -1, -1)]
    word_times, words = measure.decode_words(time, bits, columns["dvalid"], dvdd / 2)
    samples = measure.edges(time, columns["tp_reset"], vdd / 2, rising=False)
    errors = measure.word_errors(word_times, words, samples, time, columns["vinp"] - columns["vinn"], vdd)
    print(f"{len(words)} words, errors in LSB: " + " ".join(f"{value:+.2f}" for value in errors))
    if len(words) < 32:
        raise measure.MeasureError(f"only {len(words)} words, expected 32")

    # average supply power
    values = measure.read_values(os.path.join(folder, "sine_power.txt"), ["qavdd", "qdvdd", "viref"])
    duration = time[-1] - POWER_FROM
    power = measure.average_power([-values["qavdd"], -values["qdvdd"], IREF * duration],
                                  [vdd, dvdd, values["viref"]], duration)
    print(f"words = {len(words)}")
    print(f"max_error_lsb = {measure.worst(errors[:32]):.4f}")
    print(f"power_uw = {power * 1e6:.3f}")

    # loop check: word errors against the comparator-input residues read during integration
    # A failed fit prints no loop figures, so their goals fail, and the rows above keep their figures.
    residues = np.interp(word_times, time, columns["p_cmp"] - columns["n_cmp"])
    try:
        first, second, scale, residual = measure.ntf_fit(errors[:32], residues[:32])
    except measure.MeasureError as error:
        print(f"sine_post: no loop fit: {error}")
        return
    print(f"ntf zeros {first:.3f} and {second:.3f}, scale {scale:.1f} LSB/V, largest residual {residual:.3f} LSB")
    print(f"ntf_zero_min = {second:.4f}")
    print(f"ns_residual_lsb = {residual:.4f}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        print(f"sine_post: {error}")
        sys.exit(1)
