"""Curves of the datasheet."""
import argparse
import glob
import os
import shutil
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from nssar import measure, model

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

CONFIG = "signoff/nssar.toml"
SLOW = "ss_1p08V_m40C"
TYPICAL = "typ_1p20V_27C"
TONE_BIN = 47
SEED = 1
BAND = 50e-6
INIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/ngspice/.spiceinit")


def bf1_settling(out):
    """BF1's error against its final value after the enable, from the bf1_settle deck at ss."""
    folder = os.path.join(out, "settle")
    command = ["signoff", "sim", CONFIG, "bf1_settle", "--corner", SLOW, "--samples", "0", "--out", folder]
    print("plots: " + " ".join(command), flush=True)
    subprocess.run(command, cwd=ROOT, stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT, check=True)
    runs = glob.glob(os.path.join(folder, "spec", "bf1_settle", f"{SLOW}*", "run.sp"))
    if len(runs) != 1:
        raise measure.MeasureError(f"expected one bf1_settle deck under {folder}, found {len(runs)}")
    run = os.path.dirname(runs[0])

    # Write the differential output of the same deck
    with open(runs[0]) as handle:
        deck = handle.read()
    if deck.count("let dv = ") != 1:
        raise measure.MeasureError("the bf1_settle deck has no single 'let dv' line")
    deck = deck.replace("let dv = v(xdut.e_b)-v(xdut.e_a)\n",
                        "let dv = v(xdut.e_b)-v(xdut.e_a)\nlinearize dv\nwrdata settle_wave.txt dv\n")
    with open(os.path.join(run, "settle_wave.sp"), "w") as handle:
        handle.write(deck)
    shutil.copy(INIT, os.path.join(run, ".spiceinit"))
    subprocess.run(["ngspice", "-b", "settle_wave.sp"], cwd=run, stdout=subprocess.DEVNULL,
                   stderr=subprocess.STDOUT, check=True, timeout=600, env=dict(os.environ, PDK="ihp-sg13g2"))
    columns = measure.read_wrdata(os.path.join(run, "settle_wave.txt"), ["dv"])
    return columns["time"], columns["dv"]


def model_parameters(out):
    """The model's parameters at typical and 1.2 V, from a run of the model bench there."""
    folder = os.path.join(out, "model")
    command = ["signoff", "sim", CONFIG, "model", "--corner", TYPICAL, "--samples", "0", "--at", "vdd=1.2",
               "--out", folder]
    print("plots: " + " ".join(command), flush=True)
    subprocess.run(command, cwd=ROOT, stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT, check=True)
    files = glob.glob(os.path.join(folder, "spec", "model", f"{TYPICAL}*", "model_parameters.json"))
    if len(files) != 1:
        raise measure.MeasureError(f"expected one model parameter file under {folder}, found {len(files)}")
    return model.load_parameters(files[0])


def plot_spectrum(values, path):
    frequency_bin = TONE_BIN
    words, _ = model.run_tone(values, frequency_bin, SEED)
    points = len(words)
    power = 2 * np.abs(np.fft.rfft(words - np.mean(words))) ** 2 / points ** 2
    frequency = np.arange(len(power)) * model.SAMPLE_RATE / points
    sndr = model.sndr(words, frequency_bin)
    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=100)
    axis.semilogx(frequency[1:] / 1e3, model.dbfs(1.0) + 10 * np.log10(power[1:] + 1e-30), lw=0.6)
    axis.axvline(model.BAND / 1e3, color="k", ls="--", lw=0.8)
    axis.set_ylim(-160, 5)
    axis.set_xlabel("frequency (kHz)")
    axis.set_ylabel("power (dBFS)")
    axis.set_title(f"model, typ 1.2 V, -1 dBFS, 4096 points, SNDR {sndr:.1f} dB", fontsize=9)
    axis.grid(True, which="both", lw=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
    print(f"plots: {path}", flush=True)


def plot_sndr_sweep(values, path):
    amplitudes = np.arange(-80.0, 0.5, 5.0)
    results = []
    for amplitude in amplitudes:
        words, _ = model.run_tone(values, TONE_BIN, SEED, amplitude_dbfs=amplitude)
        results.append(model.sndr(words, TONE_BIN))
        print(f"plots: {amplitude:.0f} dBFS, SNDR {results[-1]:.1f} dB", flush=True)
    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=100)
    axis.plot(amplitudes, results, "o-", ms=3, lw=1)
    axis.set_xlabel("input (dBFS)")
    axis.set_ylabel("SNDR (dB)")
    axis.set_title("model, typ 1.2 V, tone near 23 kHz, 4096 points", fontsize=9)
    axis.grid(True, lw=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
    print(f"plots: {path}", flush=True)


def plot_settling(time, dv, path, start=81.25e-9, end=143.5e-9):
    final = np.interp(end, time, dv)
    shown = (time > start) & (time < end)
    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=100)
    axis.semilogy((time[shown] - start) * 1e9, np.maximum(np.abs(dv[shown] - final), 1e-7), lw=1)
    axis.axhline(BAND, color="k", ls="--", lw=0.8)
    axis.set_xlabel("time after the write starts (ns)")
    axis.set_ylabel("|error| (V)")
    axis.set_title("BF1, 100 mV step, ss 1.08 V -40 C, extracted cores", fontsize=9)
    axis.grid(True, which="both", lw=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
    print(f"plots: {path}", flush=True)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/plots")
    arguments = parser.parse_args()
    out = os.path.join(ROOT, arguments.out)
    os.makedirs(out, exist_ok=True)

    # Draw each curve
    time, dv = bf1_settling(out)
    plot_settling(time, dv, os.path.join(ROOT, "doc", "bf1_settling.png"))
    values = model_parameters(out)
    plot_spectrum(values, os.path.join(ROOT, "doc", "model_spectrum.png"))
    plot_sndr_sweep(values, os.path.join(ROOT, "doc", "model_sndr.png"))
    return 0


if __name__ == "__main__":
    sys.exit(main())
