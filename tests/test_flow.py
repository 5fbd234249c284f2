"""Tests of the flow script's report reading."""
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from tools import flow
from tools.flow import FlowError

CASES = os.path.join(os.path.dirname(__file__), "cases")


def case(name):
    with open(os.path.join(CASES, name)) as file:
        return file.read()


def with_slacks(text, setup, hold):
    """A corner report with its worst slacks replaced."""
    lines = []
    for line in text.splitlines():
        if line.startswith("worst slack max "):
            line = f"worst slack max {setup}"
        elif line.startswith("worst slack min "):
            line = f"worst slack min {hold}"
        lines.append(line)
    return "\n".join(lines) + "\n"


@pytest.fixture
def reports():
    return [case("flow_report_slow.log"), case("flow_report_fast.log")]


def test_known_slacks_of_each_corner(reports):
    slow, fast = reports
    print("flow: known slacks of the recorded slow and fast reports")
    assert flow.corner_of(slow) == "slow" and flow.corner_of(fast) == "fast"
    assert flow.worst_slack(slow, "setup") == pytest.approx(3.877)
    assert flow.worst_slack(slow, "hold") == pytest.approx(0.2707)
    assert flow.worst_slack(fast, "setup") == pytest.approx(4.5312)
    assert flow.worst_slack(fast, "hold") == pytest.approx(0.1143)


def test_worse_corner_is_picked_in_both_orders(reports):
    slow, fast = reports
    print("flow: the worse of two unequal corner slacks, either corner worse")
    worst, slacks = flow.worst_of_corners([with_slacks(slow, 1.5, -0.02), with_slacks(fast, 2.5, 0.3)], "setup")
    assert worst == 1.5 and slacks == {"slow": 1.5, "fast": 2.5}
    worst, _ = flow.worst_of_corners([with_slacks(slow, 2.5, 0.3), with_slacks(fast, 1.5, -0.02)], "setup")
    assert worst == 1.5
    worst, _ = flow.worst_of_corners([with_slacks(slow, 1.5, -0.02), with_slacks(fast, 2.5, 0.3)], "hold")
    assert worst == -0.02
    worst, _ = flow.worst_of_corners([with_slacks(slow, 2.5, 0.3), with_slacks(fast, 1.5, -0.02)], "hold")
    assert worst == -0.02


def test_setup_and_hold_are_not_swapped(reports):
    slow, _ = reports
    print("flow: setup reads the max report and hold the min report")
    text = with_slacks(slow, 7.25, 0.5)
    assert flow.worst_slack(text, "setup") == 7.25
    assert flow.worst_slack(text, "hold") == 0.5


def with_total(text, watts):
    """A power report with its total replaced."""
    return text.replace("8.819326e-05", watts)


def windows():
    typical = case("flow_report_typical.log")
    return {"normal": with_total(typical, "4.25e-05"), "calibration": with_total(typical, "1.5e-04")}


def test_known_figures_and_lines(reports):
    print("flow: bench lines from the recorded reports")
    figures, corners, errors = flow.read_figures(case("flow_route.log"), reports, case("flow_report_typical.log"),
                                                 windows())
    assert errors == []
    assert figures == {"route_violations": 0, "setup_slack_ns": pytest.approx(3.877),
                       "hold_slack_ns": pytest.approx(0.1143), "power_uw": pytest.approx(88.19326),
                       "power_normal_uw": pytest.approx(42.5), "power_calibration_uw": pytest.approx(150.0)}
    assert corners["hold_slack_ns"] == {"slow": pytest.approx(0.2707), "fast": pytest.approx(0.1143)}
    assert flow.figure_lines(figures) == ["route_violations = 0", "setup_slack_ns = 3.877",
                                          "hold_slack_ns = 0.1143", "power_uw = 88.19", "power_normal_uw = 42.5",
                                          "power_calibration_uw = 150"]


def test_windows_are_not_swapped(reports):
    print("flow: each window's power comes from its own report")
    swapped = {"normal": windows()["calibration"], "calibration": windows()["normal"]}
    figures, _, _ = flow.read_figures(case("flow_route.log"), reports, case("flow_report_typical.log"), swapped)
    assert figures["power_normal_uw"] == pytest.approx(150.0)
    assert figures["power_calibration_uw"] == pytest.approx(42.5)


def test_missing_window_fails(reports):
    print("flow: a window without a power report leaves no figure")
    figures, _, errors = flow.read_figures(case("flow_route.log"), reports, case("flow_report_typical.log"),
                                           {"normal": windows()["normal"]})
    assert "power_calibration_uw" not in figures and "power_normal_uw" in figures
    assert len(errors) == 1


MODELS = """module sg13g2_inv_1 (Y, A);
	output Y;
	input A;
	not (Y, A);
	specify
		(A => Y) = (0.0,0.0);
	endspecify
endmodule
module sg13g2_dlhq_1 (Q, D, GATE);
	output Q;
	input D, GATE;
	reg notifier;
	wire delayed_D, delayed_GATE;
	ihp_latch (Q, notifier, delayed_GATE, delayed_D);
        specify
		$setuphold (negedge GATE, posedge D, 0.0, 0.0, notifier,,, delayed_GATE, delayed_D);
        endspecify
endmodule
"""


def test_models_lose_their_timing():
    print("flow: cell models without specify blocks and delayed signals")
    text = flow.untimed_models(MODELS)
    assert "specify" not in text and "delayed_" not in text and "$setuphold" not in text
    assert "\tnot (Y, A);\nendmodule" in text
    assert "\twire D, GATE;\n" in text and "ihp_latch (Q, notifier, GATE, D);" in text
    assert text.count("endmodule") == 2


@pytest.mark.parametrize("text", ["", MODELS.replace("\tendspecify\n", ""),
                                  MODELS.replace("specify", "spec")])
def test_unexpected_models_fail(text):
    print("flow: cell models without a matched set of specify blocks are refused")
    with pytest.raises(FlowError):
        flow.untimed_models(text)


def test_size_of_the_recorded_run():
    print("flow: cell counts without fill cells, and the design area")
    text = case("flow_report_typical.log")
    counts = flow.cell_counts(text)
    assert counts["Total"] == 204 and counts["Sequential cell"] == 33
    assert flow.design_area(text) == (3046.0, 43.0)
    assert flow.electrical_violations(text) == 0


def test_router_count_is_the_last_iteration():
    print("flow: the router's last count, not its first")
    log = case("flow_route.log")
    assert flow.route_violations(log) == 0
    ending = log.index("[INFO DRT-0198]")
    changed = log[:ending] + "[INFO DRT-0199]   Number of violations = 3.\n" + log[ending:]
    assert flow.route_violations(changed) == 3


@pytest.mark.parametrize("text", ["", "[INFO DRT-0199]   Number of violations = 0.\n",
                                  "[INFO DRT-0199]   Number of violations = some.\n[INFO DRT-0198] Complete detail routing.\n"])
def test_missing_or_unfinished_router_log_fails(text):
    print("flow: a router log without a count or an end")
    with pytest.raises(FlowError):
        flow.route_violations(text)


@pytest.mark.parametrize("setup", ["INF", "abc", ""])
def test_garbled_slack_fails(reports, setup):
    slow, fast = reports
    print(f"flow: setup slack '{setup}' is refused")
    text = with_slacks(slow, setup, 0.2)
    with pytest.raises(FlowError):
        flow.worst_slack(text, "setup")
    figures, _, errors = flow.read_figures(case("flow_route.log"), [text, fast], case("flow_report_typical.log"),
                                           windows())
    assert "setup_slack_ns" not in figures and "hold_slack_ns" in figures
    assert len(errors) == 1
    assert not any(line.startswith("setup_slack_ns") for line in flow.figure_lines(figures))


def test_missing_report_fails(reports):
    slow, _ = reports
    print("flow: a missing corner report leaves no slack figures")
    figures, _, errors = flow.read_figures(case("flow_route.log"), [slow, ""], "")
    assert set(figures) == {"route_violations"}
    assert len(errors) == 5


def test_report_without_a_section_fails(reports):
    slow, fast = reports
    print("flow: a report that lost its hold section")
    cut = slow.replace("nssar_flow: hold\n", "")
    with pytest.raises(FlowError):
        flow.worst_slack(cut, "hold")
    doubled = slow + "nssar_flow: hold\nworst slack min 1.0\n"
    with pytest.raises(FlowError):
        flow.worst_slack(doubled, "hold")


def test_same_corner_twice_fails(reports):
    slow, _ = reports
    print("flow: two slow reports do not stand for both corners")
    with pytest.raises(FlowError):
        flow.worst_of_corners([slow, slow], "setup")


def test_garbled_power_fails():
    print("flow: a power report without a readable total")
    text = case("flow_report_typical.log")
    with pytest.raises(FlowError):
        flow.total_power_uw(text.replace("8.819326e-05", "n/a"))
    with pytest.raises(FlowError):
        flow.total_power_uw(text.replace("nssar_flow: power\n", ""))
    assert flow.total_power_uw(text) == pytest.approx(88.19326)
