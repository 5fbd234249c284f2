"""Power measurement of the sine bench on a known load."""
import importlib.util
import os
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, ROOT)
from nssar import measure

VDD = 1.2
TSTOP = "3u"
FRAME = 500e-9
CYCLE = 31.25e-9
BF1_TAIL = 50e-6 * VDD


def load_post():
    spec = importlib.util.spec_from_file_location("sine_post", os.path.join(ROOT, "benches/sine_post.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def known_load_deck(folder):
    """The sine deck with the macro core replaced by resistors and one switched current."""
    with open(os.path.join(ROOT, "benches/sine.sp")) as handle:
        deck = handle.read()
    with open(os.path.join(ROOT, "benches/nssar_tb.inc")) as handle:
        wiring = handle.read().replace("$ROOT", os.path.abspath(ROOT))
    core = os.path.abspath(os.path.join(ROOT, "tests/cases/known_load_core.spice"))
    for line, replacement in [(".include cells/nssar.spice", f".include {core}"),
                              (".include benches/nssar_tb.inc", wiring),
                              (".end\n", f".param vdd={VDD} dvdd={VDD} tstop={TSTOP}\n.end\n")]:
        if line not in deck:
            pytest.fail(f"the sine deck has no line '{line.strip()}'")
        deck = deck.replace(line, replacement)
    path = os.path.join(folder, "known_load.sp")
    with open(path, "w") as handle:
        handle.write(deck)
    return path


def test_block_powers_of_a_known_load(tmp_path):
    controller = os.path.join(ROOT, "build/nssar_ctrl_cosim.vvp")
    assert os.path.exists(controller), "build/nssar_ctrl_cosim.vvp is missing: run make rtl"
    assert shutil.which("ngspice"), "ngspice is not installed"

    # Simulate the known load through the sine deck
    deck = known_load_deck(str(tmp_path))
    print(f"simulating {deck}")
    result = subprocess.run(["ngspice", "-b", deck], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]

    # Measure it as the sine bench does
    post = load_post()
    columns = measure.read_wrdata(tmp_path / "sine_words.txt", post.WORD_NAMES)
    samples = measure.edges(columns["time"], columns["tp_reset"], VDD / 2, rising=False)
    assert len(samples) >= 3, "the controller did not run"
    start, stop = samples[0], samples[-1]
    powers, bf1_current, windows = post.block_powers(str(tmp_path), start, stop, VDD)
    print("powers in uW: " + " ".join(f"{name} {value * 1e6:.3f}" for name, value in powers.items()))

    # Compare with the loads
    duty = 2 / 16
    expected = {"dac": VDD ** 2 / 12e3, "cmp": VDD ** 2 / 24e3, "bf1": VDD ** 2 / 100e3 + VDD * BF1_TAIL * duty,
                "bf2": VDD ** 2 / 48e3, "bias": VDD ** 2 / 96e3, "ph": VDD ** 2 / 120e3, "dec": VDD ** 2 / 200e3,
                "ref": 50e3 * 10e-6 ** 2}
    assert set(powers) == set(expected)
    for name, value in expected.items():
        assert powers[name] == pytest.approx(value, rel=0.005), name
    # bf_en is high in cycles 13 and 14, and the sampling edge ends cycle 3
    first_close = start + 11 * CYCLE
    assert windows == int((columns["time"][-1] - first_close) // FRAME) + 1
    assert bf1_current == pytest.approx(VDD / 100e3 + BF1_TAIL, rel=0.005)


def test_power_shares_add_the_controller_to_a_known_load():
    post = load_post()
    analog = {"dac": 30e-6, "cmp": 12.5e-6, "bf1": 20e-6, "ref": 2.5e-6}
    lines = dict(line.split(" = ") for line in post.power_shares(analog, 41.25))
    assert float(lines["power_uw"]) == pytest.approx(106.25)
    assert float(lines["power_analog_uw"]) == pytest.approx(65.0)
    assert float(lines["power_controller_uw"]) == pytest.approx(41.25)
    assert float(lines["power_dac_uw"]) == pytest.approx(30.0)
    assert post.power_shares(analog, 41.25)[0].startswith("power_uw = ")


def test_runs_are_weighted_by_their_windows():
    assert measure.mean_weighted([40.0, 100.0], [3e-6, 1e-6]) == pytest.approx(55.0)
    with pytest.raises(measure.MeasureError):
        measure.mean_weighted([40.0], [3e-6, 1e-6])
    with pytest.raises(measure.MeasureError):
        measure.mean_weighted([], [])


def test_words_give_their_codes_and_the_words_before_the_window_ends():
    post = load_post()
    codes = [0, 255, 128, 77]
    record = {"words": [(2 * code - 255) * measure.WORD_SCALE // 2 for code in codes],
              "times": [1.47e-6, 1.97e-6, 2.47e-6, 2.97e-6], "start": 1.1e-6, "stop": 2.6e-6}
    text, expected = post.controller_frames(record)
    assert text == "0 -8160\n255 8160\n128 32\n77 -3232\n"
    assert expected == 3
    with pytest.raises(measure.MeasureError):
        post.controller_frames(dict(record, words=[16] + record["words"][1:]))
    with pytest.raises(measure.MeasureError):
        post.controller_frames(dict(record, stop=1.0e-6))


def replay(tmp_path, lines, expected):
    """The controller's word bench on the RTL with the given frame lines; its exit code and output."""
    assert shutil.which("iverilog") and shutil.which("vvp"), "Icarus is not installed"
    frames = tmp_path / "frames.txt"
    frames.write_text(lines)
    image = tmp_path / "words.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(image), os.path.join(ROOT, "flow/nssar_ctrl_words_tb.sv"),
                            os.path.join(ROOT, "rtl/nssar_ctrl.sv"), os.path.join(ROOT, "rtl/sg13g2_lgcp_1.sv")],
                           capture_output=True, text=True)
    assert build.returncode == 0, build.stderr
    run = subprocess.run(["vvp", "-n", str(image), f"+frames={frames}", f"+vcd={tmp_path / 'words.vcd'}",
                          "+release=984.375", "+start=2150", "+stop=3650", f"+expected={expected}"],
                         capture_output=True, text=True, timeout=120, cwd=tmp_path)
    return run.returncode, run.stdout + run.stderr


def test_word_bench_converts_the_run_again(tmp_path):
    # Frame 0 starts at 1062.5 ns and frame f gives its word in cycle 13, so five words come before 3650 ns
    codes = [0, 255, 128, 77, 200, 13]
    lines = "".join(f"{code} {(2 * code - 255) * 32}\n" for code in codes)
    code, output = replay(tmp_path, lines, 5)
    assert code == 0, output
    assert "words: 5 words as the run converted them" in output
    assert (tmp_path / "words.vcd").stat().st_size > 0


def test_word_bench_fails_on_a_word_that_the_run_did_not_convert(tmp_path):
    codes = [0, 255, 128, 77, 200, 13]
    lines = "".join(f"{code} {(2 * code - 255) * 32 + (32 if index == 2 else 0)}\n" for index, code in enumerate(codes))
    code, output = replay(tmp_path, lines, 5)
    assert code != 0 and "word 2 is" in output, output


def test_word_bench_fails_on_a_missing_word_or_a_garbled_line(tmp_path):
    codes = [0, 255, 128, 77, 200, 13]
    lines = "".join(f"{code} {(2 * code - 255) * 32}\n" for code in codes)
    code, output = replay(tmp_path, lines, 6)
    assert code != 0 and "5 words checked" in output, output
    code, output = replay(tmp_path, lines.replace("77 ", "77x "), 5)
    assert code != 0 and "unreadable line" in output, output
