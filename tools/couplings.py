"""Couplings of a drawn core's flip nets in an extracted netlist."""
import argparse
import itertools
import re
import sys

# The flip exchanges these nets in pairs and leaves the other nets in place
MIRROR = {"p_top": "n_top", "p_cmp": "n_cmp", "o_a": "e_b", "o_b": "e_a"}
MIRROR.update({second: first for first, second in list(MIRROR.items())})
NETS = ["p_top", "n_top", "p_cmp", "n_cmp", "o_a", "o_b", "e_a", "e_b", "ga", "gb"]
PLATES = ["o_a", "o_b", "e_a", "e_b"]

# The stack moves these nets when a plate joins, and every other net holds a fixed potential then
MOVING = {"p_top", "n_top", "p_cmp", "n_cmp"} | set(PLATES)
SUPPLIES = {"avdd", "avss"}
CAPACITOR = re.compile(r"^c\S*\s+(\S+)\s+(\S+)\s+([0-9.eE+-]+)([afpnu]?)\s*$")
MIM = re.compile(r"^x\S*\s+(\S+)\s+(\S+)\s+cap_cmim\b")
SCALE = {"a": 1e-3, "f": 1.0, "p": 1e3, "n": 1e6, "u": 1e9, "": 1e15}


class NetlistError(Exception):
    pass


def mirror(net):
    return MIRROR.get(net, net)


# Sum the wiring capacitors of every net pair, in fF
def read_couplings(path):
    couplings, totals = {}, {}
    with open(path) as handle:
        lines = handle.read().splitlines()
    for number, line in enumerate(lines, 1):
        if not line[:1].lower() == "c":
            continue
        match = CAPACITOR.match(line.strip().lower())
        if not match:
            raise NetlistError(f"{path}:{number}: unreadable capacitor: {line.strip()}")
        first, second, value, unit = match.groups()
        femto = float(value) * SCALE[unit]
        if first == second:
            continue
        key = frozenset((first, second))
        couplings[key] = couplings.get(key, 0.0) + femto
        for net in (first, second):
            totals[net] = totals.get(net, 0.0) + femto
    if not couplings:
        raise NetlistError(f"{path}: no wiring capacitors")
    return couplings, totals


def coupling(couplings, first, second):
    return couplings.get(frozenset((first, second)), 0.0)


# MIM top plates, which join the stack last; a shorted dummy has none
def top_plates(path):
    with open(path) as handle:
        matches = [MIM.match(line.strip().lower()) for line in handle]
    return [match.group(1) for match in matches if match and match.group(1) in PLATES]


# Sum a net's wiring capacitance to the fixed nets and to the supplies alone, in fF
def fixed_capacitance(couplings, net):
    fixed = supplies = 0.0
    for pair, value in couplings.items():
        if net not in pair:
            continue
        other = next(iter(pair - {net}))
        if other not in MOVING:
            fixed += value
            supplies += value if other in SUPPLIES else 0.0
    return fixed, supplies


# Compare each pair with its image under the flip
def flip_differences(couplings, totals, nets=NETS):
    missing = [net for net in nets if net not in totals]
    if missing:
        raise NetlistError(f"nets without wiring capacitance: {', '.join(missing)}")
    rows, seen = [], set()
    for first, second in itertools.combinations(nets, 2):
        pair = frozenset((first, second))
        image = frozenset((mirror(first), mirror(second)))
        if pair in seen:
            continue
        seen.update((pair, image))
        value = coupling(couplings, first, second)
        mirrored = coupling(couplings, mirror(first), mirror(second))
        rows.append((first, second, value, mirror(first), mirror(second), mirrored))
    totals_rows, done = [], set()
    for net in nets:
        if net in done:
            continue
        done.update((net, mirror(net)))
        totals_rows.append((net, totals[net], mirror(net), totals[mirror(net)]))
    return rows, totals_rows


def main():
    parser = argparse.ArgumentParser(description="Report the couplings of a drawn core's flip nets")
    parser.add_argument("netlist")
    parser.add_argument("--least", type=float, default=0.05, help="smallest coupling listed, fF")
    arguments = parser.parse_args()

    # read the extraction
    print(f"couplings: reading {arguments.netlist}", flush=True)
    try:
        couplings, totals = read_couplings(arguments.netlist)
        rows, totals_rows = flip_differences(couplings, totals)
        last = top_plates(arguments.netlist)
    except (OSError, NetlistError) as error:
        print(f"couplings: {error}")
        sys.exit(1)

    # print each pair beside its mirror image
    print(f"{'pair':<16} {'fF':>7}   {'mirror':<16} {'fF':>7} {'diff':>7}")
    worst = 0.0
    for first, second, value, image_first, image_second, mirrored in rows:
        if max(value, mirrored) < arguments.least:
            continue
        difference = value - mirrored
        worst = max(worst, abs(difference))
        print(f"{first + '-' + second:<16} {value:7.2f}   {image_first + '-' + image_second:<16} {mirrored:7.2f} {difference:+7.2f}")
    print(f"{'net total':<16} {'fF':>7}   {'mirror':<16} {'fF':>7} {'diff':>7}")
    for net, value, image, mirrored in totals_rows:
        print(f"{net:<16} {value:7.2f}   {image:<16} {mirrored:7.2f} {value - mirrored:+7.2f}")
    print(f"worst_pair_difference_ff = {worst:.3f}")

    # print each plate's capacitance to fixed nets, the plates that join last first
    print(f"{'plate':<8} {'joins':<6} {'fixed fF':>9} {'supplies fF':>12} {'total fF':>9}")
    for plate in sorted(PLATES, key=lambda net: net not in last):
        fixed, supplies = fixed_capacitance(couplings, plate)
        joins = "last" if plate in last else "first"
        print(f"{plate:<8} {joins:<6} {fixed:9.2f} {supplies:12.2f} {totals[plate]:9.2f}")
    if last:
        print(f"last_plate_fixed_ff = {max(fixed_capacitance(couplings, plate)[0] for plate in last):.3f}")


if __name__ == "__main__":
    main()
