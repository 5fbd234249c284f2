"""SNDR of 128 words of the whole circuit at typical."""
import argparse
import glob
import os
import shutil
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from nssar import figures, measure, runner

CONFIG = "signoff/nssar.toml"
CORNER = "typ_1p20V_27C"
SETTLE = 2
WORDS = 128
TONE_BIN = 3
BAND_BINS = WORDS // 16
VDD = 1.2


def simulate(out):
    """One continuous sine run of SETTLE + WORDS words at typical.

    signoff sim limits a bench to 40 minutes, so a two-word sine run through it only provides the
    corner's header and netlists, and the long run is started here with the sine bench's own deck.
    """
    frequency = TONE_BIN * 2e6 / WORDS
    setup = os.path.join(out, "setup")
    os.makedirs(out, exist_ok=True)
    command = ["signoff", "sim", CONFIG, "sine", "--corner", CORNER, "--samples", "0", "--at", "words=2",
               "--out", setup]
    print("sndr128: " + " ".join(command), flush=True)
    with open(setup + ".log", "w") as log:
        status = subprocess.run(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT).returncode
    print(f"sndr128: setup run exit {status}", flush=True)
    corners = glob.glob(os.path.join(setup, "spec", "sine", f"{CORNER}*"))
    if len(corners) != 1:
        raise measure.MeasureError(f"expected one sine run folder under {setup}, found {len(corners)}")
    header, netlist = os.path.join(corners[0], "header.spice"), os.path.join(corners[0], "cells.spice")
    for path in (header, netlist):
        if not os.path.exists(path):
            raise measure.MeasureError(f"the setup run left no {path}")

    # Run the long record with the sine bench's deck
    os.environ.update(SIGNOFF_HEADER=header, SIGNOFF_NETLIST=netlist, SIGNOFF_FREQUENCY=f"{frequency:g}")
    sine = runner.load_bench(ROOT, "sine")
    folder = os.path.join(out, "run0")
    os.makedirs(folder, exist_ok=True)
    shutil.copy(sine.INIT, os.path.join(folder, ".spiceinit"))
    print(f"sndr128: simulating {SETTLE + WORDS} words at {frequency / 1e3:.3f} kHz in {folder}", flush=True)
    runner.run_with_retry(folder, lambda strict: sine.write_deck(folder, 0, SETTLE + WORDS, strict),
                          os.path.join(folder, "run.log"), os.path.join(folder, "run.err"), 0,
                          f"{folder} ({SETTLE + WORDS} words)", timeout=6 * 3600)
    return folder, frequency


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
        post = runner.load_bench(ROOT, "sine_post")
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
