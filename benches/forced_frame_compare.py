"""Comparator node of a forced frame at relaxed and at reference tolerances."""
import os
import sys

sys.path.insert(0, os.getcwd())
from nssar import measure

NAMES = ["p_cmp", "n_cmp", "clk"]
FRAME_START = 1.0625e-6
LEAD = 0.3e-9
LIMIT_LSB = 0.1


def main(relaxed_folder, reference_folder, vdd):
    runs = []
    for folder in (relaxed_folder, reference_folder):
        print(f"reading {folder}/forced_frame.txt")
        columns = measure.read_wrdata(os.path.join(folder, "forced_frame.txt"), NAMES)
        runs.append(columns)

    # Compare just before every comparator decision
    reference = runs[1]
    instants, _ = measure.levels_before_edges(reference["time"], reference["p_cmp"] - reference["n_cmp"],
                                              reference["clk"], vdd / 2, FRAME_START, LEAD)
    lsb = 2 * vdd / 256
    difference = measure.largest_difference(instants, *[(run["time"], run["p_cmp"] - run["n_cmp"]) for run in runs])
    print(f"{len(instants)} decision instants, largest difference {difference / lsb:.4f} LSB (limit {LIMIT_LSB})")
    print(f"forced_frame_diff_lsb = {difference / lsb:.4f}")
    return difference / lsb <= LIMIT_LSB


if __name__ == "__main__":
    try:
        sys.exit(0 if main(sys.argv[1], sys.argv[2], float(sys.argv[3]) if len(sys.argv) > 3 else 1.2) else 1)
    except (measure.MeasureError, IndexError) as error:
        print(f"forced_frame_compare: {error}")
        sys.exit(1)
