"""Word errors, loop fit and supply power of the sine bench."""
import os
import sys

import numpy as np

sys.path.insert(0, os.getcwd())
from nssar import measure

# --at words=N shortens the run, as make typical does
WORDS = int(float(os.environ.get("SIGNOFF_WORDS", "32")))
BLOCKS = ["dac", "cmp", "bf1", "bf2", "bias", "ph"]
WORD_NAMES = ["vip_s", "vin_s", "tp_reset", "p_cmp", "n_cmp", "dvalid"] + [f"dout{bit}" for bit in range(13, -1, -1)]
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


def main():
    folder = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    dvdd = float(os.environ["SIGNOFF_DVDD"])

    # Report the simulation cost of a frame
    try:
        cost = measure.frame_cost(measure.read_progress(os.path.join(folder, "run.log")))
        print(f"per frame: {cost['accepted']:.0f} accepted and {cost['rejected']:.0f} rejected timepoints, "
              f"{cost['iterations']:.0f} iterations, {cost['seconds']:.1f} s of analysis")
    except measure.MeasureError as error:
        print(f"sine_post: no frame cost: {error}")

    # Decode the words
    print(f"reading {folder}/sine_words.txt")
    columns = measure.read_wrdata(os.path.join(folder, "sine_words.txt"), WORD_NAMES)
    time = columns["time"]
    bits = [columns[f"dout{bit}"] for bit in range(13, -1, -1)]
    word_times, words = measure.decode_words(time, bits, columns["dvalid"], dvdd / 2)
    samples = measure.edges(time, columns["tp_reset"], vdd / 2, rising=False)
    errors = measure.word_errors(word_times, words, samples, time, columns["vip_s"] - columns["vin_s"], vdd)
    print(f"{len(words)} words, errors in LSB: " + " ".join(f"{value:+.2f}" for value in errors))
    if len(words) < WORDS:
        raise measure.MeasureError(f"only {len(words)} words, expected {WORDS}")

    # Average the power over whole frames after the first
    if len(samples) < 4:
        raise measure.MeasureError(f"only {len(samples)} sampling edges")
    start, stop = samples[1], samples[-1]
    powers, bf1_current, windows = block_powers(folder, start, stop, dvdd)
    print(f"power over {len(samples) - 2} frames from {start * 1e6:.3f} us to {stop * 1e6:.3f} us, in uW: "
          + " ".join(f"{name} {value * 1e6:.2f}" for name, value in powers.items()))
    print(f"bf1 supply current with bf_en high, {windows} windows: {bf1_current * 1e6:.2f} uA")
    print(f"words = {len(words)}")
    print(f"max_error_lsb = {measure.worst(errors[:WORDS]):.4f}")
    print(f"power_uw = {sum(powers.values()) * 1e6:.3f}")
    for name, value in powers.items():
        print(f"power_{name}_uw = {value * 1e6:.3f}")
    print(f"bf1_integrate_ua = {bf1_current * 1e6:.3f}")

    # Fit the loop to the word errors and the comparator-input residues
    # A failed fit prints no loop figures, so their goals fail, and the figures above stand.
    residues = np.interp(word_times, time, columns["p_cmp"] - columns["n_cmp"])
    try:
        first, second, scale, residual = measure.ntf_fit(errors[:WORDS], residues[:WORDS])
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
