"""Differences between the two flip states."""
import numpy as np

from nssar.measure import MeasureError

NODES = ("p_top", "n_top", "p_cmp", "n_cmp")


def read_decisions(path, vdd):
    """Comparator inputs and decisions printed by the threshold search as 'decision k comparator V output V'.

    The comparator output is high when p_cmp is below n_cmp, so a high output marks an input below
    the threshold.
    """
    decisions = []
    try:
        with open(path) as handle:
            for line in handle:
                fields = line.split()
                if len(fields) == 6 and fields[0] == "decision":
                    decisions.append((float(fields[3]), float(fields[5]) > vdd / 2))
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    except ValueError as error:
        raise MeasureError(f"{path}: {error}") from error
    return decisions


def bracket_threshold(decisions, count=8):
    """Threshold midway between the highest input decided below it and the lowest decided above it."""
    if len(decisions) != count:
        raise MeasureError(f"{len(decisions)} decisions, expected {count}")
    below = [value for value, is_below in decisions if is_below]
    above = [value for value, is_below in decisions if not is_below]
    if not below or not above or max(below) >= min(above):
        raise MeasureError("the decisions do not bracket one threshold")
    return 0.5 * (max(below) + min(above))


def stack_reads(state, written, stacked):
    """What BF1 and BF2 read in a frame and what their capacitors add at the comparator in the next.

    State A (pp high) stacks C_o1 on the P side and C_o2 on the N side, so BF1 reads p_cmp - n_top and
    writes C_e1, which the next frame stacks on the N side. Every value is in the comparator's own
    sense, p_cmp - n_cmp. Returns (read1, added1, read2, added2).
    """
    for nodes in (written, stacked):
        missing = [name for name in NODES if name not in nodes]
        if missing:
            raise MeasureError(f"no value for {', '.join(missing)}")
    if state:
        read1 = written["p_cmp"] - written["n_top"]
        added1 = -(stacked["n_cmp"] - stacked["n_top"])
        added2 = stacked["p_cmp"] - stacked["p_top"]
    else:
        read1 = written["p_top"] - written["n_cmp"]
        added1 = stacked["p_cmp"] - stacked["p_top"]
        added2 = -(stacked["n_cmp"] - stacked["n_top"])
    read2 = written["p_cmp"] - written["n_cmp"]
    return read1, added1, read2, added2


def integrator_errors(plus, minus):
    """Gain and error of each integrator in each state, from runs at two residues.

    plus and minus map each state (True for A) to the tuple of stack_reads. The gain of an integrator
    is its slope between the two runs, averaged over the states, and its error in a state is what it
    adds less that gain times what its buffer read, at the mean of the two runs.
    Returns ({integrator: (gain A, gain B)}, {(integrator, state): error}).
    """
    gains, errors = {}, {}
    for integrator in (1, 2):
        slot = 2 * (integrator - 1)
        slopes = []
        for state in (True, False):
            read_plus, added_plus = plus[state][slot:slot + 2]
            read_minus, added_minus = minus[state][slot:slot + 2]
            if read_plus == read_minus:
                raise MeasureError(f"integrator {integrator} read the same in both runs")
            slopes.append((added_plus - added_minus) / (read_plus - read_minus))
        gain = sum(slopes) / 2
        for state in (True, False):
            read = (plus[state][slot] + minus[state][slot]) / 2
            added = (plus[state][slot + 1] + minus[state][slot + 1]) / 2
            errors[integrator, state] = added - gain * read
        gains[integrator] = tuple(slopes)
    values = [value for pair in gains.values() for value in pair] + list(errors.values())
    if not np.all(np.isfinite(values)):
        raise MeasureError("a gain or an error is not finite")
    return gains, errors
