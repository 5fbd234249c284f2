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
