"""Model parameters from the block runs."""
import numpy as np

from nssar import flip
from nssar.figures import read_figures
from nssar.measure import MeasureError, edges, read_wrdata

ELEMENTS = 9
STAGE_KEYS = ("buffer_gain", "buffer_offset", "stack_gain", "stack_offset", "droop_gain", "droop_offset",
              "read_gain")
PLATES = [f"plate{bit}" for bit in range(8)] + ["plate_term"]


def dac_columns():
    return ["p_top", "n_top"] + [f"xd{side}.{plate}" for side in "pn" for plate in PLATES]


def dac_capacitances(data_path, log_path, start, slot):
    """Each DAC side's bit, terminating and total top-plate capacitances in farads.

    Element j rises at start + j slot and falls half a slot later into a floating top plate, so its
    share of the total is the top-plate step over the plate step, from both edges. The charge drawn
    from each side's VCM source while every element rose together into the held top plate scales
    the shares to farads.
    """
    columns = read_wrdata(data_path, dac_columns())
    figures = read_figures(log_path)
    time = columns["time"]

    def at(name, moment):
        return float(np.interp(moment, time, columns[name]))

    result = {}
    for side in "pn":
        top = f"{side}_top"
        shares, steps = [], []
        for index, plate in enumerate(PLATES):
            node = f"xd{side}.{plate}"
            moments = [start + index * slot - 1e-9, start + (index + 0.5) * slot - 1e-9,
                       start + (index + 1) * slot - 1e-9]
            top_levels = [at(top, moment) for moment in moments]
            plate_levels = [at(node, moment) for moment in moments]
            plate_swing = (plate_levels[1] - plate_levels[0]) + (plate_levels[1] - plate_levels[2])
            if abs(plate_swing) < 0.5:
                raise MeasureError(f"{node} swung only {plate_swing / 2:.3f} V in its slot")
            shares.append(((top_levels[1] - top_levels[0]) + (top_levels[1] - top_levels[2])) / plate_swing)
            steps.append(at(node, 15e-9) - at(node, 2e-9))
        name = f"held_charge_{side}"
        if name not in figures:
            raise MeasureError(f"{log_path} has no {name}")
        total = abs(figures[name]) / float(np.dot(shares, steps))
        capacitances = [share * total for share in shares]
        if min(capacitances) <= 0:
            raise MeasureError(f"DAC side {side}: a capacitance is not positive")
        result[side] = {"bits": capacitances[:8], "terminating": capacitances[8], "total": total}
    return result


def integrator_columns():
    return ["p_top", "n_top", "p_cmp", "n_cmp"] + [f"xbf{stage}.{node}" for stage in (1, 2)
                                                   for node in ("e_a", "e_b", "o_a", "o_b")]


def written_voltage(values, stage, state):
    """Voltage across the capacitor that a buffer writes in a state, in the sense of what it reads.

    State A (pp and chop high) writes C_e, whose plate e_b takes the follower that reads the P-side
    node; state B writes C_o, whose plate o_b takes the follower that reads the P-side node.
    """
    prefix = f"xbf{stage}."
    if state:
        return values[prefix + "e_b"] - values[prefix + "e_a"]
    return values[prefix + "o_b"] - values[prefix + "o_a"]


def line(x, y, name):
    """Slope and intercept through two points."""
    if x[0] == x[1]:
        raise MeasureError(f"{name}: both points read the same")
    slope = (y[0] - y[1]) / (x[0] - x[1])
    return slope, (y[0] + y[1]) / 2 - slope * (x[0] + x[1]) / 2


def integrator_parameters(data_path, writes):
    """Gains and offsets of both integrators in each flip state, from the integrator run.

    writes lists (state, written, stacked, held) times for every write frame, two residues a state:
    the end of the write, the end of the next swap cycle and the last decision of the next frame.
    For each integrator and state, the buffer maps what it reads to the voltage written across its
    capacitor, the stacking maps that to the capacitor's voltage once stacked, and the droop maps
    that to its voltage at the last decision, which is what the capacitor adds at the comparator. The
    read gains map the top-plate residue to what each buffer reads.
    """
    columns = read_wrdata(data_path, integrator_columns())
    time = columns["time"]

    def at(moment):
        return {name: float(np.interp(moment, time, columns[name])) for name in columns if name != "time"}

    points = {True: [], False: []}
    for state, written_time, stacked_time, held_time in writes:
        written, stacked, held = at(written_time), at(stacked_time), at(held_time)
        read1, added1, read2, added2 = flip.stack_reads(state, written, held)
        point = {"residue": written["p_top"] - written["n_top"]}
        for stage, read, added in ((1, read1, added1), (2, read2, added2)):
            voltages = [written_voltage(values, stage, state) for values in (written, stacked, held)]
            if abs(voltages[2] - added) > 1e-3 * max(abs(added), 1e-3):
                raise MeasureError(f"integrator {stage}: the stacked capacitor holds {voltages[2]:.6f} V "
                                   f"but adds {added:.6f} V at the comparator")
            point[stage] = [read] + voltages
        points[state].append(point)
    if any(len(points[state]) != 2 for state in points):
        raise MeasureError("the integrator run needs two writes in each flip state")

    result = {}
    for stage in (1, 2):
        block = {key: [0.0, 0.0] for key in STAGE_KEYS}
        for index, state in enumerate((True, False)):
            first, second = points[state]
            reads, writtens, stackeds, helds = zip(first[stage], second[stage])
            label = f"integrator {stage} state {'AB'[index]}"
            block["buffer_gain"][index], block["buffer_offset"][index] = line(reads, writtens, label)
            block["stack_gain"][index], block["stack_offset"][index] = line(writtens, stackeds, label)
            droops = [held - stacked for held, stacked in zip(helds, stackeds)]
            block["droop_gain"][index], block["droop_offset"][index] = line(stackeds, droops, label)
            block["read_gain"][index], _ = line([first["residue"], second["residue"]], reads, label)
        result[f"integrator{stage}"] = block
    return result


COMPARATOR_COLUMNS = ["p_top", "n_top", "cmp", "clk", "xcmp.drain_p", "xcmp.drain_n"]


def comparator_parameters(data_path, start, period, cycles, vdd):
    """Threshold of the comparator and the length of its integration phase, from the ramp run.

    The comparator evaluates in the second half of each cycle and its output is high while p_top lies
    below n_top plus the threshold. The threshold lies midway between the inputs of the last high and
    the first low decision. The integration phase lasts from the clock edge until the mean of the
    StrongARM's drains reaches vdd/3, where its cross-coupled PMOS pair starts to conduct.
    """
    columns = read_wrdata(data_path, COMPARATOR_COLUMNS)
    time = columns["time"]
    difference = columns["p_top"] - columns["n_top"]
    inputs, decisions = [], []
    for cycle in range(cycles):
        evaluated = start + cycle * period + period / 2
        inputs.append(float(np.interp(evaluated, time, difference)))
        decisions.append(float(np.interp(evaluated + period - 1e-9, time, columns["cmp"])) > vdd / 2)
    changes = [index for index in range(1, cycles) if decisions[index] != decisions[index - 1]]
    if len(changes) != 1 or not decisions[0]:
        raise MeasureError(f"the ramp gave {len(changes)} decision changes, expected exactly one from high to low")
    threshold = (inputs[changes[0] - 1] + inputs[changes[0]]) / 2

    clock_edges = edges(time, columns["clk"], vdd / 2)
    drains = (columns["xcmp.drain_p"] + columns["xcmp.drain_n"]) / 2
    drain_edges = edges(time, drains, vdd / 3)
    lengths = []
    for edge in clock_edges:
        later = drain_edges[drain_edges > edge]
        if later.size and later[0] - edge < period / 2:
            lengths.append(later[0] - edge)
    if len(lengths) < cycles // 2:
        raise MeasureError(f"the drains reached vdd/3 in only {len(lengths)} evaluations")
    return threshold, float(np.mean(lengths))


def noise_parameters(log_path, integration_time):
    """RMS noise in volts of each buffer on its written capacitor and of the comparator at its input.

    ngspice has no periodic noise analysis, so these are estimates from .noise at one operating
    point. The buffer figures integrate the noise across the written capacitor with the follower on,
    which holds its kT/C. The comparator figure takes the thermal input density of the integration
    phase over a noise bandwidth of 1/(2 T), T being the length of that phase.
    """
    figures = read_figures(log_path)
    missing = [name for name in ("bf1_noise_v", "bf2_noise_v", "comparator_input_density") if name not in figures]
    if missing:
        raise MeasureError(f"{log_path} has no {', '.join(missing)}")
    if integration_time <= 0:
        raise MeasureError("the comparator's integration phase has no length")
    density = figures["comparator_input_density"]
    return figures["bf1_noise_v"], figures["bf2_noise_v"], density * np.sqrt(1 / (2 * integration_time))
