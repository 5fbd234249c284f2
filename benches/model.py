"""Model bench: block runs at the corner, then the numpy model."""
import json
import os
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

ROOT = os.getcwd()
sys.path.insert(0, ROOT)
from nssar import measure, model, parameters, runner

PERIOD = 31.25e-9
DELAY = 0.3e-9
EDGE = 0.1e-9
INIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/ngspice/.spiceinit")
WORKERS = 2
TONES = {"23k": 47, "61k": 125}
DAC_SLOT = 30e-9
DAC_START = 40e-9
INTEGRATOR_START = 50e-9
COMPARATOR_START = 40e-9
RAMP_CYCLES = 40
RAMP_SPAN = 30e-3
ELEMENTS = [f"d{bit}" for bit in range(8)] + ["term"]


def header(title):
    return f"""{title}
.include {os.environ['SIGNOFF_HEADER']}
.include {os.environ['SIGNOFF_NETLIST']}
.csparam vdd={{vdd}}
"""


def pwl(points):
    return "pwl(" + " ".join(f"{moment:.6e} {value}" for moment, value in points) + ")"


def pulse_points(edges, start_high=False):
    """PWL points of a logic control that toggles at the given times."""
    level = start_high
    points = [(0.0, "{vdd}" if level else "0")]
    for moment in edges:
        points.append((moment, "{vdd}" if level else "0"))
        level = not level
        points.append((moment + EDGE, "{vdd}" if level else "0"))
    return points


def dac_deck():
    """Both DAC sides: all elements together into a held top plate, then one at a time into a floating one.

    The held step gives the absolute sum of the capacitors from the charge drawn from the VCM source,
    and the floating steps give each element's share of the top plate's total capacitance from the
    top-plate voltage, which needs no current integration.
    """
    lines = [header("model dac capacitances"),
             "Vdd avdd 0 {vdd}",
             "Vin vin 0 {vdd/2}",
             "Vvcmp vcmp 0 {0.4*vdd}",
             "Vvcmn vcmn 0 {0.4*vdd}",
             f"Vreset reset_s 0 {pwl(pulse_points([DAC_START - 8e-9], start_high=True))}",
             "Rreset reset_s tp_reset 100"]
    for index, name in enumerate(ELEMENTS):
        slot = DAC_START + index * DAC_SLOT
        edges = [5e-9, 20e-9, slot, slot + DAC_SLOT / 2]
        lines.append(f"V{name} {name}_s 0 {pwl(pulse_points(edges))}")
        lines.append(f"R{name} {name}_s {name} 100")
    lines.append("Vnone none 0 0")
    bits = " ".join(f"d{bit}" for bit in range(7, -1, -1))
    lines.append(f"XDP avdd 0 vin p_top vcmp none tp_reset term {bits} dac")
    lines.append(f"XDN avdd 0 vin n_top vcmn none tp_reset term {bits} dac")
    stop = DAC_START + len(ELEMENTS) * DAC_SLOT
    plates = [f"plate{bit}" for bit in range(8)] + ["plate_term"]
    saved = " ".join(["p_top", "n_top"] + [f"xd{side}.{plate}" for side in "pn" for plate in plates])
    lines.append(f""".control
set num_threads=1
set noinit
save {saved} vvcmp#branch vvcmn#branch
tran 1n {stop:.6e}
meas tran charge_p integ vvcmp#branch from=4n to=19n
meas tran charge_n integ vvcmn#branch from=4n to=19n
echo "held_charge_p = $&charge_p"
echo "held_charge_n = $&charge_n"
linearize {saved}
wrdata model_dac.txt {saved}
rusage all
quit
.endc
.end
""")
    return "\n".join(lines)


class Frame:
    """One frame of the integrator run, its swap cycle (15) first, as the controller sequences it."""

    def __init__(self, state, kind, residue=0.0):
        self.state = state
        self.kind = kind
        self.residue = residue
        self.cycles = {"write": 16, "stack": 13, "swap": 3}[kind]

    def levels(self, cycle):
        integrate = self.kind == "write"
        clear_until = {"write": 12, "stack": None, "swap": 16}[self.kind]
        return {
            "tp_reset": cycle == 15 or cycle <= 3,
            "ten": integrate and 12 <= cycle <= 14,
            "en": integrate and 13 <= cycle <= 14,
            "fast": integrate and cycle == 13,
            "clr": clear_until is not None and (cycle == 15 or cycle < clear_until),
        }


def integrator_frames(lsb):
    """Each state writes a residue of +3 and -3 LSB after a clear, and the next frame stacks it."""
    residue = 3 * lsb
    return [Frame(True, "write", residue), Frame(False, "stack"), Frame(True, "write", -residue),
            Frame(False, "stack"), Frame(True, "swap"),
            Frame(False, "write", residue), Frame(True, "stack"), Frame(False, "write", -residue),
            Frame(True, "stack")]


def write_reads(frames, start):
    """(state, written, stacked, held) times of every write frame: the end of its integration, the end
    of the next swap cycle and the last decision of the next frame."""
    starts = frame_starts(frames, start)
    reads = []
    for index, frame in enumerate(frames):
        if frame.kind == "write":
            reads.append((frame.state, starts[index] + 16 * PERIOD - 0.5e-9, starts[index + 1] + PERIOD - 1e-9,
                          starts[index + 1] + 12 * PERIOD + 0.45 * PERIOD))
    return reads


def frame_starts(frames, start):
    starts = [start]
    for frame in frames:
        starts.append(starts[-1] + frame.cycles * PERIOD)
    return starts


def integrator_deck(frames, start):
    """BF1, BF2 and the bias tree with their capacitors, the comparator as load and 1.62 pF top plates.

    The controls follow the controller and the phase generator: pp and chop change 1.5 ns after the
    swap edge, the stack switches open at the edge, the comparator nodes are tied to their top plates
    from 1.5 to 4.5 ns, the comparator side is stacked at 3 ns and the DAC side at 6 ns.
    """
    starts = frame_starts(frames, start)
    names = ["tp_reset", "ten", "en", "fast", "clr"]
    points = {name: [(0.0, "0")] for name in names + ["pp", "stk", "stkn", "cres"]}
    points["tp_reset"] = [(0.0, "{vdd}")]
    points["clr"] = [(0.0, "{vdd}")]
    points["pp"] = [(0.0, "0" if frames[0].state else "{vdd}")]
    points["stk"] = [(0.0, "{vdd}")]
    points["stkn"] = [(0.0, "{vdd}")]
    bottom = [(0.0, 0.0)]

    def move(name, moment, high):
        level = "{vdd}" if high else "0"
        if points[name][-1][1] != level:
            points[name].append((moment, points[name][-1][1]))
            points[name].append((moment + EDGE, level))

    for frame, frame_start in zip(frames, starts):
        # swap window
        move("stk", frame_start + DELAY, False)
        move("stkn", frame_start + DELAY, False)
        move("pp", frame_start + 1.5e-9, frame.state)
        move("cres", frame_start + 1.5e-9, True)
        move("stkn", frame_start + 3e-9, True)
        move("cres", frame_start + 4.5e-9, False)
        move("stk", frame_start + 6e-9, True)

        # frame controls
        for position in range(frame.cycles):
            cycle = 15 if position == 0 else position - 1
            moment = frame_start + position * PERIOD + DELAY
            for name, high in frame.levels(cycle).items():
                move(name, moment + (0.2e-9 if name == "tp_reset" else 0.0), high)

        # residue on the top plates after the reset opens
        if frame.residue:
            step = frame_start + 5 * PERIOD + 1e-9
            bottom += [(step, bottom[-1][1]), (step + EDGE, frame.residue)]
            end = frame_start + frame.cycles * PERIOD + 1e-9
            bottom += [(end, frame.residue), (end + EDGE, 0.0)]

    lines = [header("model integrators"),
             "Vdd avdd 0 {vdd}",
             "Iref avdd iref 10u",
             "Rref avdd iref 10meg",
             "XB avdd 0 iref vcm vhold ibias1 ibias2 ten bias"]
    for name, values in points.items():
        lines.append(f"V{name} {name}_s 0 {pwl(values)}")
        lines.append(f"R{name} {name}_s {name} 100")
    lines.append(f"Vchop chop_s 0 {pwl(points['pp'])}")
    lines.append("Rchop chop_s chop 100")
    half_p = pwl([(moment, f"{{vdd/2+{value / 2:.6e}}}") for moment, value in bottom])
    half_n = pwl([(moment, f"{{vdd/2-{value / 2:.6e}}}") for moment, value in bottom])
    lines += [f"Vpb pbot_s 0 {half_p}", f"Vnb nbot_s 0 {half_n}", "Rpb pbot_s pbot 200", "Rnb nbot_s nbot 200",
              "CTP p_top pbot 1.62p", "CTN n_top nbot 1.62p",
              "XTP p_top tp_reset vcm 0 sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u",
              "XTN n_top tp_reset vcm 0 sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u",
              "CWP p_top 0 20f", "CWN n_top 0 20f", "CCP p_cmp 0 10f", "CCN n_cmp 0 10f",
              "XBF1 avdd 0 p_top n_top p_cmp n_cmp ibias1 vhold vcm ten en fast pp chop clr stk stkn cres bf1",
              "XBF2 avdd 0 p_top n_top p_cmp n_cmp ibias2 vhold vcm ten en pp chop clr stk stkn bf2",
              "XCMP avdd 0 n_cmp p_cmp 0 0 cmp cmp_n comparator"]
    saved = " ".join(parameters.integrator_columns())
    lines.append(f""".control
set num_threads=1
set noinit
save {saved}
tran 1n {starts[-1]:.6e}
linearize {saved}
wrdata model_integrators.txt {saved}
rusage all
quit
.endc
.end
""")
    return "\n".join(lines)


def comparator_deck():
    """The comparator on two 1.62 pF top plates whose bottom plates ramp the input across its threshold.

    The comparator evaluates in the second half of every cycle, and its SR latch holds the decision
    until the next evaluation, where it is read.
    """
    ramp = [(0.0, 0.0), (COMPARATOR_START - 5e-9, 0.0), (COMPARATOR_START - 4e-9, -RAMP_SPAN),
            (COMPARATOR_START, -RAMP_SPAN), (COMPARATOR_START + RAMP_CYCLES * PERIOD, RAMP_SPAN)]
    half_p = pwl([(moment, f"{{vdd/2+{value / 2:.6e}}}") for moment, value in ramp])
    half_n = pwl([(moment, f"{{vdd/2-{value / 2:.6e}}}") for moment, value in ramp])
    reset = pwl(pulse_points([COMPARATOR_START - 10e-9], start_high=True))
    stop = COMPARATOR_START + (RAMP_CYCLES + 1) * PERIOD
    return header("model comparator threshold") + f"""Vdd avdd 0 {{vdd}}
Iref avdd iref 10u
Rref avdd iref 10meg
XB avdd 0 iref vcm vhold ibias1 ibias2 avdd bias
Vreset reset_s 0 {reset}
Rreset reset_s tp_reset 100
Vpb pbot_s 0 {half_p}
Vnb nbot_s 0 {half_n}
Rpb pbot_s pbot 200
Rnb nbot_s nbot 200
CTP p_top pbot 1.62p
CTN n_top nbot 1.62p
XTP p_top tp_reset vcm 0 sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
XTN n_top tp_reset vcm 0 sg13_lv_nmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
Vclk clk_s 0 pulse(0 {{vdd}} {PERIOD / 2:.6e} 100p 100p {PERIOD / 2 - 100e-12:.6e} {PERIOD:.6e})
Rclk clk_s clk 100
XCMP avdd 0 n_top p_top clk avdd cmp cmp_n comparator
Cload cmp 0 5f
.control
set num_threads=1
set noinit
save {" ".join(parameters.COMPARATOR_COLUMNS)}
tran 0.2n {stop:.6e}
linearize {" ".join(parameters.COMPARATOR_COLUMNS)}
wrdata model_comparator.txt {" ".join(parameters.COMPARATOR_COLUMNS)}
rusage all
quit
.endc
.end
"""


def noise_deck():
    """Noise of BF1 and BF2 on their written capacitors in the slow phase, and of the comparator.

    The buffers are enabled in state A with both comparator nodes held at VCM. The comparator sits in
    its evaluation state with its drains and latch nodes held near their reset level, as at the start
    of the StrongARM's integration phase, where its input pair sets the noise.
    """
    return header("model noise") + """Vdd avdd 0 {vdd}
Iref avdd iref 10u
Rref avdd iref 10meg
XB avdd 0 iref vcm vhold ibias1 ibias2 avdd bias
Vtop p_top vcm dc 0 ac 1
Vtopn n_top vcm 0
Vcmp p_cmp vcm dc 0 ac 1
Vcmpn n_cmp vcm 0
XBF1 avdd 0 p_top n_top p_cmp n_cmp ibias1 vhold vcm avdd avdd 0 avdd avdd 0 avdd avdd 0 bf1
XBF2 avdd 0 p_top n_top p_cmp n_cmp ibias2 vhold vcm avdd avdd avdd avdd 0 avdd avdd bf2
Vcin cin vcm dc 0 ac 1
Vcdd cdd 0 {vdd}
XCMP cdd 0 cin vcm cdd cdd cmp cmp_n comparator
Vlp xcmp.latch_p 0 0
Vln xcmp.latch_n 0 0
Rdp xcmp.drain_p 0 1 noisy=0
Rdn xcmp.drain_n 0 1 noisy=0
.control
set num_threads=1
set noinit
op
noise v(xbf1.e_b, xbf1.e_a) vtop dec 20 1e6 1e11
setplot noise2
let total = onoise_total
echo "bf1_noise_v = $&total"
setplot noise1
noise v(xbf2.e_b, xbf2.e_a) vcmp dec 20 1e6 1e11
setplot noise4
let total = onoise_total
echo "bf2_noise_v = $&total"
setplot noise3
noise v(xcmp.drain_p, xcmp.drain_n) vcin lin 2 1e9 2e9
setplot noise5
let density = inoise_spectrum[0]
echo "comparator_input_density = $&density"
rusage all
quit
.endc
.end
"""


def write(folder, name, text):
    path = os.path.join(folder, f"model_{name}.sp")
    with open(path, "w") as handle:
        handle.write(text)
    return path


def simulate(folder, path):
    label = os.path.basename(path)[:-3]
    print(f"running {label}", flush=True)
    started = time.time()
    log_path = os.path.join(folder, f"{label}.log")
    with open(log_path, "w") as log:
        returncode = runner.ngspice(["-b", path], folder, log, subprocess.STDOUT, 1200)
    with open(log_path) as log:
        text = log.read()
    if returncode != 0 or "simulation aborted" in text or "no such vector" in text:
        raise measure.MeasureError(f"ngspice failed on {label}, see {log_path}")
    print(f"finished {label} in {time.time() - started:.1f} s", flush=True)
    return log_path


def block_parameters(folder, logs, vdd, frames):
    """The parameter set of this corner and seed, from the block runs."""
    threshold, integration_time = parameters.comparator_parameters(
        os.path.join(folder, "model_comparator.txt"), COMPARATOR_START, PERIOD, RAMP_CYCLES, vdd)
    bf1_noise, bf2_noise, comparator_noise = parameters.noise_parameters(logs["noise"], integration_time)
    result = {"corner": os.environ.get("SIGNOFF_CORNER", ""), "seed": model.run_seed(), "vdd": vdd,
              "temperature": float(os.environ["SIGNOFF_TEMP"]),
              "dac": parameters.dac_capacitances(os.path.join(folder, "model_dac.txt"), logs["dac"], DAC_START,
                                                 DAC_SLOT),
              "comparator": {"threshold": [threshold, threshold], "noise": comparator_noise,
                             "integration_time": integration_time}}
    result.update(parameters.integrator_parameters(os.path.join(folder, "model_integrators.txt"),
                                                   write_reads(frames, INTEGRATOR_START)))
    result["integrator1"]["noise"] = bf1_noise
    result["integrator2"]["noise"] = bf2_noise
    return result


def report_parameters(values, lsb):
    """Print the block-run figures that the model uses, offsets in LSB and noise in mV."""
    gains = model.loop_gains(values)
    for stage, name in (("integrator1", "a1"), ("integrator2", "a2")):
        block = values[stage]
        for index, state in enumerate("ab"):
            print(f"{name}_state_{state} = {gains[stage][index]:.5f}")
            print(f"{stage}_buffer_gain_{state} = {block['buffer_gain'][index]:.5f}")
            print(f"{stage}_stack_gain_{state} = {block['stack_gain'][index]:.5f}")
            print(f"{stage}_droop_gain_{state} = {block['droop_gain'][index]:.6f}")
            error = block["stack_gain"][index] * block["buffer_offset"][index] + block["stack_offset"][index]
            print(f"{stage}_error_{state}_lsb = {(error + block['droop_offset'][index]) / lsb:.4f}")
        print(f"{stage}_noise_mv = {block['noise'] * 1e3:.4f}")
    print(f"comparator_threshold_lsb = {values['comparator']['threshold'][0] / lsb:.4f}")
    print(f"comparator_noise_mv = {values['comparator']['noise'] * 1e3:.4f}")
    print(f"comparator_integration_ns = {values['comparator']['integration_time'] * 1e9:.4f}")
    print(f"dac_total_pf = {values['dac']['p']['total'] * 1e12:.5f}")
    ratios = model.capacitor_ratios(values)
    for bit in (5, 6, 7):
        print(f"dac_ratio_{bit} = {ratios[bit]:.5f}")


def measure_parameters(folder, vdd):
    """Run the block decks at the corner in folder and write the model's parameter file there.

    Returns the file's path and the parameters as the model reads them. The dc bench calls this too,
    in a folder of its own, so that nothing is shared between the benches.
    """
    lsb = 2 * vdd / 256
    os.makedirs(folder, exist_ok=True)
    shutil.copy(INIT, os.path.join(folder, ".spiceinit"))

    # write and run the block decks
    frames = integrator_frames(lsb)
    decks = {"dac": write(folder, "dac", dac_deck()),
             "integrators": write(folder, "integrators", integrator_deck(frames, INTEGRATOR_START)),
             "comparator": write(folder, "comparator", comparator_deck()),
             "noise": write(folder, "noise", noise_deck())}
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        logs = dict(zip(decks, pool.map(lambda path: simulate(folder, path), decks.values())))

    # write the parameter file and read it back as the model sees it
    path = os.path.join(folder, "model_parameters.json")
    measured = block_parameters(folder, logs, vdd, frames)
    with open(path, "w") as handle:
        json.dump(measured, handle, indent=1)
    print(f"parameters written to {path}")
    values = model.load_parameters(path)
    report_parameters(measured, lsb)
    return path, values


def main():
    folder = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    seed = model.run_seed()
    _, values = measure_parameters(folder, vdd)

    # calibration
    print("running the calibration", flush=True)
    converter = model.Converter(values, np.random.default_rng([seed, 0]))
    weights = converter.calibrate()
    for bit in (5, 6, 7):
        print(f"weight_{bit} = {weights[bit] / 2 ** model.controller.FRACTION:.5f}")
    print(f"cal_error_lsb = {model.calibration_error(values, weights):.5f}")

    # SNDR of both tones
    results = {}
    for name, frequency_bin in TONES.items():
        print(f"running the {name} tone (bin {frequency_bin})", flush=True)
        signal, _ = model.run_tone(values, frequency_bin, seed)
        results[name] = model.sndr(signal, frequency_bin)
        print(f"sndr_{name}_db = {results[name]:.3f}")
    print(f"sndr_db = {min(results.values()):.3f}")

    # noise split
    print("running the noise split", flush=True)
    gains = model.loop_gains(values)
    zeros = [sum(gains[stage]) / 2 for stage in ("integrator1", "integrator2")]
    print(f"ntf_zero_1 = {zeros[0]:.5f}")
    print(f"ntf_zero_2 = {zeros[1]:.5f}")
    for name, power in model.noise_split(values, TONES["23k"], seed).items():
        if power > 0:
            print(f"inband_{name}_dbfs = {model.dbfs(power):.2f}")
        else:
            print(f"{name}: no in-band power above the quantization run's ({power:.3e} V^2)")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, model.ParameterError, subprocess.TimeoutExpired) as error:
        print(f"model: {error}")
        sys.exit(1)
