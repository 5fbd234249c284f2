"""Tests of the logic bench driver."""
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from tools import logic_bench


def test_figure_is_read():
    print("driver: one figure line")
    output = "logic bench: 10 checks\nfailures = 3\n"
    assert logic_bench.read_figure(output, "failures") == 3


def test_missing_figure_fails():
    print("driver: no figure line")
    with pytest.raises(logic_bench.BenchError):
        logic_bench.read_figure("logic bench: 10 checks, 3 failures\n", "failures")


def test_repeated_or_garbled_figure_fails():
    print("driver: repeated and garbled figure lines")
    with pytest.raises(logic_bench.BenchError):
        logic_bench.read_figure("failures = 0\nfailures = 2\n", "failures")
    with pytest.raises(logic_bench.BenchError):
        logic_bench.read_figure("failures = x\n", "failures")


def test_missing_vectors_fail(tmp_path, monkeypatch):
    print("driver: missing vector file")
    monkeypatch.setattr(logic_bench, "VECTORS", "tests/cases/absent_vectors.txt")
    with pytest.raises(logic_bench.BenchError, match="missing"):
        logic_bench.figure("failures", str(tmp_path))


def test_failed_command_fails(tmp_path):
    print("driver: a command that fails")
    with pytest.raises(logic_bench.BenchError):
        logic_bench.run(["iverilog", "-g2012", "-o", str(tmp_path / "x.vvp"), "tests/rtl/absent.sv"],
                        str(tmp_path / "log"))
