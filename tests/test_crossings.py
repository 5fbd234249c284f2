"""Tests of the crossed-corner headers and the judging of their figures."""
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from nssar import figures
from nssar.measure import MeasureError
from tools import crossings

CORNERS = {
    "ss_1p08V_m40C": {"process": "ss", "vdd": 1.08, "temp": -40, "res": "wcs", "cap": "wcs", "hbt": "wcs"},
    "ff_1p32V_85C": {"process": "ff", "vdd": 1.32, "temp": 85, "res": "bcs", "cap": "bcs", "hbt": "bcs"},
}


def test_header_swaps_the_passive_sections():
    case = crossings.Case("ff_wcs", "ff_1p32V_85C", 1.32, 85, passives="wcs")
    text = crossings.header(case, CORNERS, "method=gear reltol=1e-4")
    assert "cornerMOSlv.lib mos_ff\n" in text
    assert "cornerRES.lib res_wcs\n" in text
    assert "cornerCAP.lib cap_wcs\n" in text
    assert "cornerDIO.lib dio_ff\n" in text
    assert ".option seed=1 method=gear reltol=1e-4\n" in text
    assert ".temp 85\n.param vdd=1.32\n.param dvdd=1.32\n" in text
    assert case.direct()
    assert case.label(CORNERS) == "ff, 1.32 V, 85 C, res and cap wcs"


def test_cases_through_signoff_keep_the_corner_passives():
    case = crossings.Case("ff_low", "ff_1p32V_85C", 1.08, 85)
    assert case.sections(CORNERS) == ("ff", {"res": "bcs", "cap": "bcs", "hbt": "bcs"})
    assert not case.direct()


def test_judge_known_answer():
    results = {"bf1": {"figures": {"gain": 0.95, "supply_shift_pct": 0.47}, "errors": []}}
    limits = [figures.Limit("bf1", "gain", "bf1_gain", minimum=0.9),
              figures.Limit("bf1", "supply_shift_pct", "bf1_supply_step", maximum=0.3)]
    verdicts, broken = crossings.judge(results, limits)
    assert verdicts["bf1.gain"]["met"] and not verdicts["bf1.supply_shift_pct"]["met"]
    assert broken == []


def test_judge_marks_a_missing_figure_or_an_error_as_a_failed_run():
    results = {"bf1": {"figures": {"gain": 0.95}, "errors": ["Error: no such vector"]}}
    limits = [figures.Limit("bf1", "phase_margin_deg", "bf1_stability", minimum=45)]
    verdicts, broken = crossings.judge(results, limits)
    assert not verdicts["bf1.phase_margin_deg"]["met"]
    assert len(broken) == 2


def test_deck_body_refuses_a_deck_with_its_own_includes(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text("* header\n.include cells.spice\n.include cells/nssar.spice\n.end\n")
    with pytest.raises(MeasureError):
        crossings.deck_body(str(deck))
    deck.write_text("* header\n.lib models.lib mos_tt\n.end\n")
    with pytest.raises(MeasureError):
        crossings.deck_body(str(deck))


def test_deck_body_keeps_signoff_probe_names(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text("* header\n.lib models.lib mos_tt\n.include cells.spice\nlet v = v(xdut.xha_raw)\n.end\n")
    assert crossings.deck_body(str(deck)) == "let v = v(xdut.xha_raw)\n.end\n"
