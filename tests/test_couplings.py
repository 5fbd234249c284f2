"""Tests of the coupling report of BF1's flip nets."""
import os
import subprocess
import sys

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, ROOT)
from tools import couplings

CASE = os.path.join(ROOT, "tests", "cases", "couplings_core.spice")


def rows_by_pair(rows):
    return {(first, second): (value, mirrored) for first, second, value, _, _, mirrored in rows}


def test_known_couplings_add_up_in_either_order():
    found, totals = couplings.read_couplings(CASE)
    assert couplings.coupling(found, "o_a", "e_a") == pytest.approx(3.0)
    assert couplings.coupling(found, "e_a", "o_a") == pytest.approx(3.0)
    assert couplings.coupling(found, "o_b", "e_a") == pytest.approx(0.23)
    assert totals["p_cmp"] == pytest.approx(2.2 + 6.0 + 2.4)


def test_each_pair_meets_its_flip_image():
    found, totals = couplings.read_couplings(CASE)
    rows, totals_rows = couplings.flip_differences(found, totals)
    pairs = rows_by_pair(rows)
    assert pairs["o_a", "e_a"] == pytest.approx((3.0, 1.0))
    assert pairs["p_top", "n_cmp"] == pytest.approx((0.1, 2.2))
    assert pairs["p_cmp", "ga"] == pytest.approx((2.4, 1.8))
    assert pairs["o_a", "o_b"] == pytest.approx((17.0, 19.5))
    assert ("e_b", "o_b") not in pairs and ("n_top", "p_cmp") not in pairs
    net_totals = {net: (image, value, mirrored) for net, value, image, mirrored in totals_rows}
    assert net_totals["p_cmp"] == ("n_cmp", pytest.approx(10.6), pytest.approx(6.9))
    assert "n_cmp" not in net_totals


def test_difference_changes_sign_with_the_order():
    found, totals = couplings.read_couplings(CASE)
    found[frozenset(("o_a", "e_a"))], found[frozenset(("e_b", "o_b"))] = 1.0, 3.0
    pairs = rows_by_pair(couplings.flip_differences(found, totals)[0])
    assert pairs["o_a", "e_a"] == pytest.approx((1.0, 3.0))


def test_garbled_capacitor_fails(tmp_path):
    netlist = tmp_path / "bf1.spice"
    netlist.write_text("Cw0 o_a e_a 2.5 ff\n")
    with pytest.raises(couplings.NetlistError):
        couplings.read_couplings(str(netlist))


def test_missing_flip_net_fails(tmp_path):
    netlist = tmp_path / "bf1.spice"
    netlist.write_text(open(CASE).read().replace("gb avss", "xb avss"))
    found, totals = couplings.read_couplings(str(netlist))
    with pytest.raises(couplings.NetlistError, match="gb"):
        couplings.flip_differences(found, totals)


def test_netlist_without_capacitors_fails(tmp_path):
    netlist = tmp_path / "bf1.spice"
    netlist.write_text("* empty\n.subckt bf1 a b\n.ends\n")
    with pytest.raises(couplings.NetlistError):
        couplings.read_couplings(str(netlist))


def test_missing_file_exits_with_an_error(tmp_path):
    result = subprocess.run([sys.executable, os.path.join(ROOT, "tools", "couplings.py"), str(tmp_path / "none.spice")],
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "worst_pair_difference_ff" not in result.stdout


def test_top_plates_join_last():
    assert couplings.top_plates(CASE) == ["o_a", "e_b"]


def test_fixed_capacitance_leaves_out_the_stack():
    found, _ = couplings.read_couplings(CASE)
    assert couplings.fixed_capacitance(found, "o_a") == pytest.approx((1.4, 1.0))
    assert couplings.fixed_capacitance(found, "o_b") == pytest.approx((0.0, 0.0))
    assert couplings.fixed_capacitance(found, "p_cmp") == pytest.approx((8.4, 6.0))


def test_report_gives_the_worst_last_plate():
    result = subprocess.run([sys.executable, os.path.join(ROOT, "tools", "couplings.py"), CASE],
                            capture_output=True, text=True)
    assert result.returncode == 0
    assert "last_plate_fixed_ff = 1.400" in result.stdout
