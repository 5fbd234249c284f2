"""Row table of the datasheet."""
import importlib.util
import os
import subprocess

import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")


def load_tool():
    spec = importlib.util.spec_from_file_location("performance", os.path.join(ROOT, "tools/performance.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


VALUES = """row,where,value,unit,netlist
gain,typ,0.95,V/V,schematic
gain,ss,0.91,V/V,layout
gain,ff,0.89,V/V,schematic
sndr,typ vdd=1.08,77.0,dB,schematic
sndr,typ vdd=1.32,74.0,dB,schematic
step,"typ, sigma/mean of 30 samples",0.2,%,schematic
"""
LIMITS = [{"name": "gain", "min": 0.9, "unit": "V/V"}, {"name": "sndr", "min": 72, "unit": "dB"},
          {"name": "step", "max": 0.3, "unit": "%"}, {"name": "absent", "max": 1}]


def test_table_takes_the_worst_value_a_corner_and_judges_every_value(tmp_path):
    tool = load_tool()
    path = tmp_path / "values.csv"
    path.write_text(VALUES)
    text = tool.table(LIMITS, ["typ", "ss", "ff"], tool.read_values(path), {"gain"})
    rows = text.split("   * - ")[1:]
    assert "0.89" in rows[1] and "missed (pending)" in rows[1] and "layout" in rows[1]
    assert "     - 74\n" in rows[2] and "77" not in rows[2] and "model" in rows[2]
    assert "     - 0.2\n" in rows[3] and "met" in rows[3]
    assert "not run" in rows[4]


def test_rows_on_drawn_cells_name_the_extracted_cores(tmp_path):
    tool = load_tool()
    config = {"cell": [{"name": "core", "layout": "core.gds"}, {"name": "half", "schematic": "half.spice"}],
              "bench": [{"name": "amp", "cell": "core"}, {"name": "whole", "cell": ["dac", "core"]},
                        {"name": "tree", "cell": "bias"}]}
    limits = [{"name": "gain", "figure": "amp.gain"}, {"name": "sndr", "figure": "whole.sndr"},
              {"name": "start", "figure": "tree.start"}]
    drawn = tool.drawn_rows(limits, config)
    assert drawn == {"gain", "sndr"}
    assert tool.source("gain", {"schematic", "layout"}, drawn) == "extracted cores and extracted layout"
    assert tool.source("sndr", {"schematic"}, drawn) == "model (block runs on the extracted cores)"
    assert tool.source("start", {"schematic"}, drawn) == "schematic"
    assert tool.source("bf2_stability", {"schematic", "layout"}, {"bf2_stability"}) == "extracted layout and schematic"


def test_worst_follows_the_bound_in_both_orders():
    tool = load_tool()
    assert tool.worst({"min": 1}, [3.0, 2.0]) == 2.0
    assert tool.worst({"min": 1}, [2.0, 3.0]) == 2.0
    assert tool.worst({"max": 1}, [2.0, 3.0]) == 3.0
    assert tool.worst({"max": 1}, [3.0, 2.0]) == 3.0


def test_garbled_or_missing_values_fail(tmp_path):
    tool = load_tool()
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\ngain,typ,abc,V/V,schematic\n")
    with pytest.raises(tool.MeasureError):
        tool.read_values(path)
    path.write_text("a,b\n1,2\n")
    with pytest.raises(tool.MeasureError):
        tool.read_values(path)
    with pytest.raises(tool.MeasureError):
        tool.read_values(tmp_path / "missing.csv")


def test_markdown_block_is_replaced_once_and_refused_without_markers(tmp_path):
    tool = load_tool()
    readme = tmp_path / "README.md"
    readme.write_text("intro\n<!-- begin performance -->\nold\n<!-- end performance -->\ntail\n")
    tool.write_markdown_block(readme, "performance", tool.markdown(["Row", "Value"], [["gain", "0.95"]]))
    assert readme.read_text() == ("intro\n<!-- begin performance -->\n| Row | Value |\n|---|---|\n| gain | 0.95 |\n"
                                  "<!-- end performance -->\ntail\n")
    readme.write_text("no markers\n")
    with pytest.raises(tool.MeasureError):
        tool.write_markdown_block(readme, "performance", "x\n")


def test_run_time_comes_from_the_report_beside_the_values(tmp_path):
    tool = load_tool()
    spec = tmp_path / "signoff" / "nssar" / "spec"
    spec.mkdir(parents=True)
    values = spec / "values.csv"
    values.write_text(VALUES)
    report = tmp_path / "signoff" / "nssar" / "report.json"
    report.write_text("{}")
    os.utime(values, (1798000000, 1798000000))
    os.utime(report, (1798146000, 1798146000))
    date, source = tool.run_time([str(values)])
    assert date == "2026-12-24 21:00 UTC"
    assert source.endswith(os.path.join("signoff", "nssar", "report.json"))
    report.unlink()
    date, source = tool.run_time([str(values)])
    assert date == "2026-12-23 04:26 UTC" and source.endswith("values.csv")


def test_run_line_heads_both_tables_and_names_the_commit(tmp_path):
    tool = load_tool()
    line = tool.run_line("abc1234", "2026-12-20 20:58 UTC", "build/signoff/nssar/report.json", code="`")
    assert line == ("From the run of commit `abc1234` that ended 2026-12-20 20:58 UTC "
                    "(the time of `build/signoff/nssar/report.json`).\n\n")
    readme = tmp_path / "README.md"
    readme.write_text("<!-- begin performance -->\n<!-- end performance -->\n")
    tool.write_markdown_block(readme, "performance", line + tool.markdown(["Row"], [["gain"]]))
    assert readme.read_text().splitlines()[1].startswith("From the run of commit `abc1234`")
    assert tool.run_line("abc1234", "2026-12-20").startswith("From the run of commit ``abc1234`` that ended 2026-12-20.")
    assert "``abc1234`` with local changes that ended" in tool.run_line("abc1234", "2026-12-20", changed=True)


def test_head_commit_is_the_clone_head():
    tool = load_tool()
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                          check=True).stdout.strip()
    commit, changed = tool.head_commit()
    assert commit == head and changed in (True, False)


def test_a_row_whose_figure_leaves_out_a_pending_share_is_missed(tmp_path):
    tool = load_tool()
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\npower,typ,94.7,uW,schematic\n")
    limits = [{"name": "power", "max": 150, "unit": "uW"}]
    rows = tool.table(limits, ["typ"], tool.read_values(path), {"power_controller_share"}).split("   * - ")[1:]
    assert "94.7 (analog pins only)" in rows[1] and "missed (pending)" in rows[1]
    rows = tool.table(limits, ["typ"], tool.read_values(path), set()).split("   * - ")[1:]
    assert "(analog pins only)" not in rows[1] and rows[1].rstrip().endswith("met")


def test_pending_keys_of_both_kinds_are_read(tmp_path, monkeypatch):
    tool = load_tool()
    pending = tmp_path / "pending"
    pending.write_text("# heading\npower_controller_share the controller is left out\n\n"
                       "nssar:spec:gain  below its limit\nnssar:goals:spec.flip  over its goal\n")
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\npower,typ_1p20V_27C,94.7,uW,schematic\n")
    monkeypatch.setattr("sys.argv", ["performance.py", str(values), "--pending", str(pending), "--commit", "abc1234",
                                     "--date", "2026-01-01 00:00 UTC"])
    printed = []
    monkeypatch.setattr("builtins.print", lambda *args, **kwargs: printed.append(" ".join(map(str, args))))
    assert tool.main() == 0
    text = "\n".join(printed)
    assert "94.7 (analog pins only)" in text and "missed (pending)" in text
