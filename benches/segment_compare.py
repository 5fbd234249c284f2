"""Free-running sine segment at relaxed and at reference tolerances."""
import os
import sys

import numpy as np

sys.path.insert(0, os.getcwd())
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import sine_post
from nssar import measure

PERIOD = 31.25e-9
# The comparator starts each evaluation 14.5 ns after a cycle's rising edge, counted from the sampling edge
FIRST_DECISION = 14.0e-9
DECISIONS = 8
LIMIT_LSB = 0.1


def decision_instants(sample_edges):
    """Instants just before each of the eight evaluations that follow every sampling edge."""
    sample_edges = np.asarray(sample_edges, dtype=float)
    if sample_edges.size == 0:
        raise measure.MeasureError("no sampling edge")
    offsets = FIRST_DECISION + PERIOD * np.arange(DECISIONS)
    return (sample_edges[:, None] + offsets[None, :]).ravel()


def read_run(folder, vdd):
    columns, _, words, samples = sine_post.read_words(folder, vdd, vdd)
    return columns["time"], columns["p_cmp"] - columns["n_cmp"], words, samples


def compare(relaxed, reference, lsb):
    """Words that differ, and the largest comparator-input difference in LSB before any decision."""
    time, difference, words, samples = relaxed
    reference_time, reference_difference, reference_words, reference_samples = reference
    count = min(len(words), len(reference_words))
    if count == 0 or len(words) != len(reference_words):
        raise measure.MeasureError(f"the runs hold {len(words)} and {len(reference_words)} words")
    mismatched = int(np.sum(words[:count] != reference_words[:count]))
    instants = decision_instants(reference_samples[:count])
    largest = measure.largest_difference(instants, (time, difference), (reference_time, reference_difference))
    return mismatched, largest / lsb


def main(relaxed_folder, reference_folder, vdd):
    runs = [read_run(folder, vdd) for folder in (relaxed_folder, reference_folder)]
    mismatched, largest = compare(*runs, 2 * vdd / 256)
    print(f"{len(runs[1][2])} words, {mismatched} differ; largest comparator difference before a decision "
          f"{largest:.4f} LSB (limit {LIMIT_LSB})")
    print(f"segment_words_differing = {mismatched}")
    print(f"segment_diff_lsb = {largest:.4f}")
    return mismatched == 0 and largest <= LIMIT_LSB


if __name__ == "__main__":
    try:
        sys.exit(0 if main(sys.argv[1], sys.argv[2], float(sys.argv[3]) if len(sys.argv) > 3 else 1.2) else 1)
    except (measure.MeasureError, IndexError) as error:
        print(f"segment_compare: {error}")
        sys.exit(1)
