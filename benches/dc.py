"""Whole-circuit dc bench: 8 words after reset at +0.5, -0.5 and 0 of full scale."""
import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

ROOT = os.getcwd()
sys.path.insert(0, ROOT)
from nssar import measure

POINTS = {"positive": 0.5, "negative": -0.5, "zero": 0.0}
FULL_SCALE = 1.0
WORDS = 8
TSTOP = "5.35u"
INIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/ngspice/.spiceinit")


def write_deck(folder, label, fraction):
    """Build a deck from the sine bench's wiring, with a dc input and its own control block."""
    with open(os.path.join(ROOT, "benches/sine.sp")) as handle:
        wiring = handle.read()
    wiring = wiring[wiring.index("\n") + 1:wiring.index(".control")]
    half = fraction * FULL_SCALE / 2
    wiring = wiring.replace("sin({vdd/2} {amp} {fin})", f"{{vdd/2+{half}}}")
    wiring = wiring.replace("sin({vdd/2} {-amp} {fin})", f"{{vdd/2-{half}}}")
    wiring = wiring.replace(".param tstop=17.25u", f".param tstop={TSTOP}")
    wiring = wiring.replace("$ROOT", ROOT)
    wiring = wiring.replace(".include cells/", f".include {ROOT}/cells/")
    if f"{{vdd/2+{half}}}" not in wiring or f".param tstop={TSTOP}" not in wiring:
        raise measure.MeasureError("the sine bench no longer has the lines that the dc bench replaces")
    words = " ".join(f"dout{bit}" for bit in range(13, -1, -1))
    deck = f"""dc point {label}
.include {os.environ['SIGNOFF_HEADER']}
.include {os.environ['SIGNOFF_NETLIST']}
{wiring}
.control
set num_threads=1
set noinit
save vinp vinn xdut.xcore.tp_reset dvalid {words}
tran 1n {TSTOP}
linearize vinp vinn xdut.xcore.tp_reset dvalid {words}
wrdata dc_{label}.txt vinp vinn xdut.xcore.tp_reset dvalid {words}
rusage
.endc
.end
"""
    path = os.path.join(folder, f"dc_{label}.sp")
    with open(path, "w") as handle:
        handle.write(deck)
    return path


def run(folder, label, fraction):
    deck = write_deck(folder, label, fraction)
    print(f"running {label} ({fraction:+.2f} FS)", flush=True)
    environment = dict(os.environ, PDK="ihp-sg13g2")
    with open(os.path.join(folder, f"dc_{label}.log"), "w") as log:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                env=environment, timeout=3600)
    if result.returncode != 0:
        raise measure.MeasureError(f"ngspice failed on the {label} point")
    return label


def evaluate(folder, label, vdd, dvdd):
    names = ["vinp", "vinn", "tp_reset", "dvalid"] + [f"dout{bit}" for bit in range(13, -1, -1)]
    columns = measure.read_wrdata(os.path.join(folder, f"dc_{label}.txt"), names)
    time = columns["time"]
    bits = [columns[f"dout{bit}"] for bit in range(13, -1, -1)]
    word_times, words = measure.decode_words(time, bits, columns["dvalid"], dvdd / 2)
    if len(words) < WORDS:
        raise measure.MeasureError(f"{label}: only {len(words)} words, expected {WORDS}")
    samples = measure.edges(time, columns["tp_reset"], vdd / 2, rising=False)
    vin = columns["vinp"] - columns["vinn"]
    errors = measure.word_errors(word_times[:WORDS], words[:WORDS], samples, time, vin, vdd)
    mean_word = float(sum(words[:WORDS])) / WORDS / measure.WORD_SCALE
    applied = mean_word - float(errors.mean())
    print(f"{label}: words {' '.join(str(word) for word in words[:WORDS])}, mean {mean_word:+.3f} LSB, "
          f"input {applied:+.3f} LSB")
    return mean_word, applied


def main():
    folder = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    dvdd = float(os.environ["SIGNOFF_DVDD"])
    shutil.copy(INIT, os.path.join(folder, ".spiceinit"))

    # run the three points side by side
    with ThreadPoolExecutor(max_workers=len(POINTS)) as pool:
        done = list(pool.map(lambda item: run(folder, *item), POINTS.items()))
    print(f"finished {', '.join(done)}")

    points = {label: evaluate(folder, label, vdd, dvdd) for label in POINTS}
    gain_error, code_error = measure.dc_figures(points)
    print(f"gain_error_pct = {gain_error:.4f}")
    print(f"code_error_lsb = {code_error:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, subprocess.TimeoutExpired) as error:
        print(f"dc: {error}")
        sys.exit(1)
