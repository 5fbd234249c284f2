"""SNDR of 128 words of the whole circuit at typical."""
import argparse
import importlib.util
import os
import subprocess
import sys
import time

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, ROOT)
from nssar import figures, measure

CONFIG = "signoff/nssar.toml"
CORNER = "typ_1p20V_27C"
SETTLE = 2
WORDS = 128
TONE_BIN = 3
BAND_BINS = WORDS // 16
VDD = 1.2


def load_post():
    spec = importlib.util.spec_from_file_location("sine_post", os.path.join(ROOT, "benches/sine_post.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def simulate(out):
    """One continuous sine run of SETTLE + WORDS words through signoff sim."""
    frequency = TONE_BIN * 2e6 / WORDS
    command = ["signoff", "sim", CONFIG, "sine", "--corner", CORNER, "--samples", "0",
               "--at", f"words={SETTLE + WORDS}", "--at", f"frequency={frequency:g}", "--out", out]
    print("sndr128: " + " ".join(command), flush=True)
    with open(os.path.join(out + ".log"), "w") as log:
        status = subprocess.run(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT).returncode
    print(f"sndr128: signoff sim exit {status}", flush=True)
    runs = [os.path.join(out, "spec", "sine", name, "run0") for name in sorted(os.listdir(os.path.join(out, "spec", "sine")))
            if name.startswith(CORNER)] if os.path.isdir(os.path.join(out, "spec", "sine")) else []
    if len(runs) != 1:
        raise measure.MeasureError(f"expected one sine run under {out}, found {len(runs)}")
    return runs[0], frequency


def result_text(sndr, errors, frequency, minutes):
    rows = [["SNDR, 128 words, band of 8 bins (125 kHz)", f"{sndr:.1f} dB"],
            ["tone", f"{frequency / 1e3:.3f} kHz, -1 dBFS"],
            ["worst word error against the sampled input", f"{measure.worst(errors):.2f} LSB"],
            ["run time", f"{minutes:.0f} min"]]
    return figures.list_table(["Figure", "Value"], rows)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/sndr128")
    parser.add_argument("--datasheet", help="document whose sndr128 block takes the result")
    arguments = parser.parse_args()
    out = os.path.join(ROOT, arguments.out)
    started = time.time()

    # Simulate and read the words
    try:
        folder, frequency = simulate(out)
        post = load_post()
        columns, word_times, words, samples = post.read_words(folder, VDD, VDD)
        if len(words) < SETTLE + WORDS:
            raise measure.MeasureError(f"only {len(words)} words, expected {SETTLE + WORDS}")
        errors = measure.word_errors(word_times, words, samples, columns["time"],
                                     columns["vip_s"] - columns["vin_s"], VDD)
        counted = words[SETTLE:SETTLE + WORDS] / measure.WORD_SCALE
        sndr = measure.inband_sndr(counted, TONE_BIN, BAND_BINS)
    except measure.MeasureError as error:
        text = f"The last ``make sndr128`` failed: {error}\n"
        print(f"sndr128: FAILED {error}", flush=True)
        if arguments.datasheet:
            figures.write_block(os.path.join(ROOT, arguments.datasheet), "sndr128", text)
        return 1

    # Report
    minutes = (time.time() - started) / 60
    print(f"sndr128: sndr_db = {sndr:.2f} from {WORDS} words at {frequency / 1e3:.3f} kHz, "
          f"worst word error {measure.worst(errors[SETTLE:SETTLE + WORDS]):.2f} LSB, {minutes:.0f} min", flush=True)
    if arguments.datasheet:
        figures.write_block(os.path.join(ROOT, arguments.datasheet), "sndr128",
                            result_text(sndr, errors[SETTLE:SETTLE + WORDS], frequency, minutes))
        print(f"sndr128: result written into {arguments.datasheet}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
