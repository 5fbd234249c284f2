"""Tests of the logic bench vectors."""
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from nssar import controller
from tools import logic_vectors

VECTORS = os.path.join(os.path.dirname(__file__), "cases", "logic_vectors.txt")


def committed_lines():
    with open(VECTORS) as handle:
        return handle.read().splitlines()


def write(tmp_path, lines):
    path = tmp_path / "vectors.txt"
    path.write_text("\n".join(lines) + "\n")
    return str(path)


def test_committed_vectors_read():
    print("vectors: committed file")
    sequences = logic_vectors.read_vectors(VECTORS)
    assert [header["cal_skip"] for header, _ in sequences] == [0, 1]
    calibrating, frames = sequences[0]
    assert len(frames) == controller.CALIBRATION_FRAMES + logic_vectors.NORMAL_FRAMES
    assert (calibrating["ready_frame"], calibrating["ready_cycle"]) == (controller.READY_FRAME, controller.READY_CYCLE)
    assert sum(frame["cal"] for frame in frames) == controller.CALIBRATION_FRAMES
    assert calibrating["weights"][5:] != controller.NOMINAL[5:]
    skipped, frames = sequences[1]
    assert skipped["weights"] == controller.NOMINAL
    assert all(frame["ready_at_dvalid"] == 1 and frame["cal"] == 0 for frame in frames)


def test_committed_vectors_match_the_generator():
    print("vectors: committed file against a fresh one")
    assert committed_lines() == logic_vectors.vector_lines()


def test_weights_match_the_capacitors():
    # The stand-in converter's ratios C_k / C_lsb, with C_lsb the mean unit of bits 0 to 4 and the terminating unit
    print("vectors: calibrated weights against the stand-in capacitors")
    converter = logic_vectors.Converter()
    unit = (sum(converter.capacitors[:5]) + converter.terminating) / 32
    header, _ = logic_vectors.read_vectors(VECTORS)[0]
    for k in (5, 6, 7):
        assert header["weights"][k] / controller.UNIT == pytest.approx(converter.capacitors[k] / unit, abs=0.01)


def test_missing_file_fails(tmp_path):
    print("vectors: missing file")
    with pytest.raises(OSError):
        logic_vectors.read_vectors(str(tmp_path / "absent.txt"))


def test_cut_file_fails(tmp_path):
    print("vectors: file without its end")
    with pytest.raises(ValueError, match="end"):
        logic_vectors.read_vectors(write(tmp_path, committed_lines()[:100]))


def test_file_without_header_fails(tmp_path):
    print("vectors: file without the generator's header")
    with pytest.raises(ValueError, match="header"):
        logic_vectors.read_vectors(write(tmp_path, committed_lines()[1:]))


def test_garbled_frame_fails(tmp_path):
    print("vectors: garbled frame line")
    lines = committed_lines()
    index = next(i for i, line in enumerate(lines) if line.startswith("frame 7 "))
    lines[index] = lines[index].replace("frame 7 ", "frame 7 zz", 1)
    with pytest.raises(ValueError):
        logic_vectors.read_vectors(write(tmp_path, lines))


def test_dropped_frame_fails(tmp_path):
    print("vectors: a frame left out")
    lines = [line for line in committed_lines() if not line.startswith("frame 12 ")]
    with pytest.raises(ValueError, match="order"):
        logic_vectors.read_vectors(write(tmp_path, lines))
