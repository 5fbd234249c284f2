# BF1 and BF2 drawn cores
import argparse
import os
import re
from collections import defaultdict

import gdstk

# Rows from the bottom up, one table for each core. Each group gets its own guard ring (and n-well
# for p): (kind, bulk net, [flat device names]). NAME/j-k draws fingers j to k of NAME alone, and NAME~
# swaps its source and drain strips. Every row is centred on the core's centre line, and rows 2 and 3
# place each device of the left twins opposite its flip twin.
LOGIC = [
    "xi0.xn", "xi1.xn", "xi2.xn", "xi3.xn", "xi4.xn", "xi10.xn", "xi11.xn", "xi12.xn", "xi13.xn",
    "xg0.xn0", "xg0.xn1", "xg0.xn2", "xg1.xn0", "xg1.xn1", "xg1.xn2",
    "xg2.xn0", "xg2.xn1", "xg2.xn2", "xg3.xn0", "xg3.xn1", "xg3.xn2",
    "xg4.xn0", "xg4.xn1", "xg5.xn0", "xg5.xn1", "xg6.xn0", "xg6.xn1", "xg7.xn0", "xg7.xn1",
    "xi5.xn", "xi6.xn", "xi7.xn", "xi8.xn", "xi14.xn", "xi15.xn", "xi16.xn", "xi17.xn",
    "xg8.xn0", "xg8.xn1", "xg8.xn2", "xg9.xn0", "xg9.xn1", "xg9.xn2", "xi18.xn", "xi19.xn",
    "xg10.xn0", "xg10.xn1", "xg11.xn0", "xg11.xn1", "xg12.xn0", "xg12.xn1"]


# Logic rows: the NMOS list, or its PMOS twin, without the gates that a core lacks
def logic_row(kind, bulk, absent=()):
    return [(kind, bulk, [name.replace(".xn", ".x" + kind) for name in LOGIC if name.split(".")[0] not in absent])]


ROWS = {
    "bf1": [
        logic_row("n", "avss"),
        logic_row("p", "avdd"),
        [("n", "avss", [
            "xha.xm3", "xha.xm4", "xk0", "xs0", "xs1", "xr1", "xd5", "xn3", "xn0", "xq0",
            "xq1~", "xn2~", "xn1~", "xd6", "xr2~", "xs3~", "xs2~", "xk2", "xhb.xm4~", "xhb.xm3"])],
        [("p", "avdd", [
            "xha.xc0", "xha.xm2", "xha.xp0", "xha.xh0", "xha.xh1", "xk1", "xwd2", "xwd3", "xw7", "xw6",
            "xw5", "xw4", "xw3", "xw2", "xw1", "xw0", "xwd0", "xwd1", "xk3", "xhb.xh1", "xhb.xh0", "xhb.xp0",
            "xhb.xm2", "xhb.xc0"])],
        [("p", "xha/raw", ["xha.xm1/0-3"]), ("p", "xhb/raw", ["xhb.xm1/0-3"]),
         ("p", "xhb/raw", ["xhb.xm1/4-7"]), ("p", "xha/raw", ["xha.xm1/4-7"])],
        [("res", "avss", ["xha.xr0", "xhb.xr0"])],
    ],
    # BF2 puts C_o on the N side, so n_top and n_cmp stand on the left beside C_o. It has no rppd row,
    # and its input devices' wells are tied to the follower outputs.
    "bf2": [
        logic_row("n", "avss", ("xi2", "xi4")),
        logic_row("p", "avdd", ("xi2", "xi4")),
        [("n", "avss", [
            "xha.xm3", "xha.xm4", "xk0", "xs0", "xs1", "xn1", "xn2", "xq0",
            "xq1~", "xn0~", "xn3~", "xs3~", "xs2~", "xk2", "xhb.xm4~", "xhb.xm3"])],
        [("p", "avdd", [
            "xha.xc0", "xha.xm2", "xha.xh1", "xk1", "xbal0", "xwd2", "xwd3", "xw7", "xw6", "xw5", "xw4",
            "xw3", "xw2", "xw1", "xw0", "xwd0", "xwd1", "xbal1", "xk3", "xhb.xh1", "xhb.xm2", "xhb.xc0"])],
        [("p", "oa", ["xha.xm1/0-1"]), ("p", "ob", ["xhb.xm1/0-1"]),
         ("p", "ob", ["xhb.xm1/2-3"]), ("p", "oa", ["xha.xm1/2-3"])],
    ],
}

# Rows drawn upside down, so that their gates face the channel above
FLIPPED = {0}

# Rows placed at one offset rather than centred, so that the gates of each gate's two devices still
# meet in the channel between them at one x
ALIGNED = {0, 1}

# Capacitor array above the rows: (name, column, row) of each MIM, None for a dummy
CAPS = [("xco", 0, 0), ("xce", 1, 0), (None, 0, 1), (None, 1, 1)]

# Flip twins, drawn as mirror images about the centre line, first the left net (C_o's side), then the
# right one. A net that the flip leaves in place is its own twin and gets a spine on either side.
# The twins run in shared rows of the channels, the left net left of the centre line and the right net
# right of it, with a grounded row between every two and a grounded spine column between every two
# spines, so that each plate and input node sees the same neighbours in both flip states.
# The MIM top plates join the stack last and keep the charge of whatever fixed potential they face, so
# their rows and spine run between rows and columns of the other plates of the same capacitors instead.
PLATES = [("o_a", "e_b"), ("o_b", "e_a")]
GATES = [("ga", "ga"), ("gb", "gb")]
TWINS = {
    "bf1": PLATES + [("p_top", "n_top"), ("p_cmp", "n_cmp")] + GATES,
    "bf2": PLATES + [("n_top", "p_top"), ("n_cmp", "p_cmp")] + GATES,
}
SHIELD = "avss"

# Nets on a track and a spine column of their own, with a free track above and free columns beside
# Charge coupled into a follower drain or the bias at the enable or the fast-phase edge must settle
# again through the rppd.
QUIET = {"xa", "xb", "ibias", "vhold"}

# GDS layers
ACTIV, GATPOLY, CONT, PSD, NWELL = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0)}
LABEL3 = (30, 25)
SALBLOCK, POLYRES, EXTBLOCK, HEATRES = (28, 0), (128, 0), (111, 0), (52, 0)
MIM, VMIM = (36, 0), (129, 0)

# Rules and pitches, um
GRID = 0.005
CONTACT_ACTIVE = 0.3
RING = 0.36
CLEAR = 0.8           # device to ring
GROUP_GAP = 2.2       # ring to ring, wells of different nets included
DEVICE_GAP = 0.6
WIRE = 0.26
PAD = 0.29
TRACK = 0.5
SPINE = 0.7
MIM_SIDE = 25.8
ALLEY = 7.5
MIM_GAP = 2.0


def snap(value):
    return round(round(value / GRID) * GRID, 4)


class Drawing:
    def __init__(self, cell):
        self.cell = cell

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def square(self, layer, x, y, side):
        x, y = snap(x), snap(y)
        self.box(layer, x - side / 2, y - side / 2, x + side / 2, y + side / 2)

    def via(self, level, x, y, tall=0.0):
        self.square(VIA[level], x, y, 0.19)
        for metal in (level, level + 1):
            self.box(METAL[metal], x - PAD / 2, y - PAD / 2 - tall, x + PAD / 2, y + PAD / 2 + tall)

    def vline(self, level, x, y0, y1):
        self.box(METAL[level], x - WIRE / 2, y0, x + WIRE / 2, y1)

    def hline(self, level, y, x0, x1):
        self.box(METAL[level], x0, y - WIRE / 2, x1, y + WIRE / 2)


# Read the schematic
def read_netlist(path, top):
    subckts, current = {}, None
    for raw in open(path):
        line = raw.split(";")[0].strip().lower()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        if words[0] == ".subckt":
            current = subckts[words[1]] = {"ports": words[2:], "lines": []}
        elif words[0] == ".ends":
            current = None
        elif current is not None:
            current["lines"].append(words)

    devices = {}

    def flatten(name, prefix, nets):
        for words in subckts[name]["lines"]:
            if not words[0].startswith("x"):
                continue
            nodes = [word for word in words[1:] if "=" not in word]
            params = dict(word.split("=") for word in words[1:] if "=" in word)
            model, nodes = nodes[-1], [nets.get(node, prefix.replace(".", "/") + node) for node in nodes[:-1]]
            path = prefix + words[0]
            if model in subckts:
                flatten(model, path + ".", dict(zip(subckts[model]["ports"], nodes)))
            else:
                devices[path] = {"model": model, "nodes": nodes, **{key: value_of(params.get(key, "1")) for key in ("w", "l", "ng")}}

    flatten(top, "", {port: port for port in subckts[top]["ports"]})
    return subckts[top]["ports"], devices


def value_of(text):
    number, unit = re.fullmatch(r"([0-9.e+-]+?)([unp]?)", text).groups()
    return float(number) * {"u": 1.0, "n": 1e-3, "p": 1e-6, "": 1.0}[unit]


# Device shapes in local coordinates, active from y = 0 up
def mos_shapes(draw, x, device, fingers, swap=False):
    drain, gate, source, bulk = device["nodes"]
    if swap:
        drain, source = source, drain
    length = device["l"]
    width = finger_width(device)
    # A finger under the contact width gets 0.3 um of active at its contacts, 0.07 um clear of the gate.
    narrow = (CONTACT_ACTIVE - width) / 2 if width < CONTACT_ACTIVE else 0.0
    gap = 0.14 if narrow else 0.11
    pitch = length + 0.16 + 2 * gap
    right = x + fingers * pitch + 0.3
    if narrow:
        draw.box(ACTIV, x, narrow, right, narrow + width)
        width = CONTACT_ACTIVE
        for strip in range(fingers + 1):
            draw.box(ACTIV, x + strip * pitch, 0, x + strip * pitch + 0.3, width)
    else:
        draw.box(ACTIV, x, 0, right, width)
    pins = []

    # strips and their contacts
    count = max(1, int((width - 0.14 - 0.16) / 0.34) + 1)
    step = (width - 0.14 - 0.16) / (count - 1) if count > 1 else 0
    for strip in range(fingers + 1):
        left = x + strip * pitch
        for row in range(count):
            bottom = 0.07 + row * step if count > 1 else (width - 0.16) / 2
            draw.box(CONT, left + 0.07, bottom, left + 0.23, bottom + 0.16)
        top = width + 0.05
        draw.box(METAL[1], left + 0.07, 0, left + 0.23, top)
        draw.via(1, left + 0.15, top)
        pins.append((source if strip % 2 == 0 else drain, left + 0.15, top, "up"))

    # gates joined by a poly bar below the active
    for finger in range(fingers):
        left = x + finger * pitch + 0.23 + gap
        draw.box(GATPOLY, left, -0.6, left + length, width - narrow + 0.18)
    first, last = x + 0.23 + gap, x + (fingers - 1) * pitch + 0.23 + gap + length
    middle = (first + last) / 2
    draw.box(GATPOLY, min(first, middle - 0.15), -0.6, max(last, middle + 0.15), -0.3)
    draw.square(CONT, middle, -0.45, 0.16)
    # pads of a lone stack are stretched to the minimum metal area
    for level in (1, 2, 3):
        draw.via(level, middle, -0.45, tall=0.12)
    pins.append((gate, middle, -0.45, "down"))
    return right, bulk, pins


def rppd_shapes(draw, x, device):
    ends = device["nodes"][:2]
    length, width = device["l"], device["w"]
    x0 = x + 0.61
    draw.box(GATPOLY, x0 - 0.43, 0, x0 + length + 0.43, width)
    draw.box(PSD, x0 - 0.61, -0.18, x0 + length + 0.61, width + 0.18)
    draw.box(SALBLOCK, x0, -0.2, x0 + length, width + 0.2)
    draw.box(POLYRES, x0, 0, x0 + length, width)
    draw.box(HEATRES, x0, 0, x0 + length, width)
    draw.box(EXTBLOCK, x0 - 0.61, -0.18, x0, width + 0.18)
    draw.box(EXTBLOCK, x0, -0.2, x0 + length, width + 0.2)
    draw.box(EXTBLOCK, x0 + length, -0.18, x0 + length + 0.61, width + 0.18)
    pins = []
    for net, head in zip(ends, (x0 - 0.43, x0 + length + 0.13)):
        draw.box(CONT, head + 0.07, 0.07, head + 0.23, width - 0.07)
        draw.box(METAL[1], head, 0.02, head + 0.3, width - 0.02)
        draw.via(1, head + 0.15, width / 2)
        pins.append((net, head + 0.15, width / 2, "up"))
    return x0 + length + 0.61, device["nodes"][2], pins


def ring(draw, kind, x0, y0, x1, y1):
    for box in ((x0, y0, x1, y0 + RING), (x0, y1 - RING, x1, y1), (x0, y0, x0 + RING, y1), (x1 - RING, y0, x1, y1)):
        draw.box(ACTIV, *box)
        draw.box(METAL[1], *box)
        if kind != "p":
            draw.box(PSD, box[0] - 0.1, box[1] - 0.1, box[2] + 0.1, box[3] + 0.1)
    half = RING / 2
    for y in (y0 + half, y1 - half):
        steps = int((x1 - x0 - 0.6) / 0.6)
        for step in range(steps + 1):
            draw.square(CONT, x0 + 0.3 + step * (x1 - x0 - 0.6) / steps, y, 0.16)
    for x in (x0 + half, x1 - half):
        steps = int((y1 - y0 - 1.2) / 0.6)
        for step in range(steps + 1):
            draw.square(CONT, x, y0 + 0.6 + step * (y1 - y0 - 1.2) / steps, 0.16)
    if kind == "p":
        draw.box(NWELL, x0 - 0.3, y0 - 0.3, x1 + 0.3, y1 + 0.3)
    draw.via(1, x0 + half, y1 - half)
    return (x0 + half, y1 - half)


# Place one row of groups at y = 0; returns its pins, extent and width
def place_row(cell, devices, groups, used):
    draw = Drawing(cell)
    tallest = max(max(finger_width(devices[entry.partition("/")[0].rstrip("~")]), CONTACT_ACTIVE)
                  for _, _, names in groups for entry in names)
    bottom, top = -0.6 - CLEAR - RING, tallest + 0.2 + CLEAR + RING
    pins, x = [], 0.0
    for kind, bulk, names in groups:
        start = x = x + RING + CLEAR
        for entry in names:
            name, _, finger = entry.partition("/")
            swap = name.endswith("~")
            name = name.rstrip("~")
            device = devices[name]
            used.add(name)
            if device["model"] == "rppd":
                x, device_bulk, device_pins = rppd_shapes(draw, x, device)
            else:
                assert device["model"].endswith(kind + "mos"), f"{name} is not a {kind} device"
                first, _, last = finger.partition("-")
                count = int(last) - int(first) + 1 if finger else int(device["ng"])
                x, device_bulk, device_pins = mos_shapes(draw, x, device, count, swap)
            assert device_bulk == bulk, f"{name} has its bulk on {device_bulk}, in a ring of {bulk}"
            pins += device_pins
            x += DEVICE_GAP
        x -= DEVICE_GAP
        if kind == "p":
            draw.box(PSD, start - 0.18, -0.3, x + 0.18, tallest + 0.3)
        ring_pin = ring(draw, kind, start - CLEAR - RING, bottom, x + CLEAR + RING, top)
        pins.append((bulk, *ring_pin, "up"))
        x += CLEAR + RING + GROUP_GAP
    well = 0.3 if any(group[0] == "p" for group in groups) else 0.0
    return pins, bottom - well, top + well, x - GROUP_GAP + well


def finger_width(device):
    return device["w"] if device["model"] == "rppd" else device["w"] / device["ng"]


# MIM array; the tabs face the alley between the two columns
def place_caps(cell, devices, used):
    draw = Drawing(cell)
    pins = []
    pitch = MIM_SIDE + ALLEY
    for name, column, row in CAPS:
        x0, y0 = column * pitch, row * (MIM_SIDE + MIM_GAP)
        x1, y1 = x0 + MIM_SIDE, y0 + MIM_SIDE
        draw.box(MIM, x0, y0, x1, y1)
        draw.box(METAL[5], x0 - 0.6, y0 - 0.6, x1 + 0.6, y1 + 0.6)
        draw.box(METAL[6], x0 + 0.3, y0 + 0.3, x1 - 0.3, y1 - 0.3)
        count = int((MIM_SIDE - 1.44) / 1.26) + 1
        for i in range(count):
            for j in range(count):
                draw.square(VMIM, x0 + 0.93 + i * 1.26, y0 + 0.93 + j * 1.26, 0.42)

        # alley lines, the top row outermost
        side = 1 if column == 0 else -1
        edge = x1 if column == 0 else x0
        below = [other for other, other_column, other_row in CAPS if other_column == column and other_row < row]
        offset = 1.0 + sum(1 if other is None else 2 for other in below)
        if name is None:
            bottom_net = top_net = "avss"
        else:
            used.add(name)
            top_net, bottom_net = devices[name]["nodes"]
        # The right column's dummy tabs sit higher, to keep the TopMetal1 tabs apart across the alley.
        tab_y = y0 + (6.0 if column == 1 and name is None else 1.3)
        bottom_x = edge + side * offset
        draw.box(METAL[5], edge, tab_y - 0.3, bottom_x + side * 0.3, tab_y + 0.3)
        draw.via(4, bottom_x, tab_y)
        pins.append((bottom_net, bottom_x, tab_y, "down"))
        top_x = bottom_x if name is None else edge + side * (offset + 1.0)
        island_y = tab_y + 2.6
        draw.box(METAL[6], edge - side * 0.3, island_y - 0.9, top_x + side * 0.9, island_y + 0.9)
        draw.square(VIA[5], top_x, island_y, 0.42)
        # short a dummy's plates, which LVS then drops
        if name is None:
            draw.box(METAL[5], edge, island_y - 0.5, top_x + side * 0.5, island_y + 0.5)
        else:
            draw.box(METAL[5], top_x - 0.4, island_y - 1.3, top_x + 0.4, island_y + 0.5)
            draw.via(4, top_x, island_y - 1.0)
            pins.append((top_net, top_x, island_y - 1.0, "down"))
    return pins


# One track per net segment, shared where segments do not meet
def assign_tracks(segments):
    tracks = []
    placed = {}

    # quiet nets first, sharing a track only end to end
    quiet_tracks = []
    for net, low, high in sorted(segments, key=lambda item: item[1]):
        if net not in QUIET:
            continue
        index = next((index for index in quiet_tracks if low >= tracks[index] + 2.0), None)
        if index is None:
            index = len(tracks)
            quiet_tracks.append(index)
            tracks += [high, float("inf")]
        tracks[index] = high
        placed[net] = index
    for index in quiet_tracks:
        tracks[index] = float("inf")

    for net, low, high in sorted(segments, key=lambda item: item[1]):
        if net in placed:
            continue
        for index, end in enumerate(tracks):
            if low >= end + TRACK:
                tracks[index] = high
                placed[net] = index
                break
        else:
            placed[net] = len(tracks)
            tracks.append(high)
    return placed, len(tracks)


# Rows of the flip twins in one channel, from the rows' side outward; None is a grounded row, and the
# last plates' row lies between two rows of their cover
def twin_rows(twins, nets, has_shield, last, cover):
    rows = [None]
    for pair in twins:
        if pair == cover or not (pair[0] in nets or pair[1] in nets):
            continue
        if pair == last:
            rows[-1:] = [cover, last, cover, None]
        else:
            rows += [pair, None]
    return rows if len(rows) > 1 or has_shield else []


def build(core, schematic, out):
    ports, devices = read_netlist(schematic, core)
    rows = ROWS[core]

    # the plates that join last, and the plates of the same capacitors that cover them
    last = tuple(devices[name]["nodes"][0] for name in ("xco", "xce"))
    cover = tuple(devices[name]["nodes"][1] for name in ("xco", "xce"))
    assert {last, cover} == set(PLATES), f"{core}: capacitor plates {last} and {cover} are no flip twins"
    twins = [last, cover] + [pair for pair in TWINS[core] if pair not in PLATES]
    flip_nets = {net for pair in twins for net in pair} | {SHIELD}
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    top = library.new_cell(core)
    draw = Drawing(top)
    used = set()

    # place rows in their own cells, centred on one line, then stack them with channels between
    row_cells, row_pins, row_extent, row_x = [], [], [], []
    for index, groups in enumerate(rows):
        cell = gdstk.Cell(f"{core}_row{index}")
        pins, low, high, width = place_row(cell, devices, groups, used)
        if index in FLIPPED:
            pins = [(net, x, -y, "down" if way == "up" else "up") for net, x, y, way in pins]
            low, high = -high, -low
        row_cells.append(cell)
        row_pins.append(pins)
        row_extent.append((low, high))
        row_x.append(width)
    widths = list(row_x)
    right_edge = max(widths)
    middle = right_edge / 2
    aligned = max(widths[index] for index in ALIGNED)
    row_x = [(right_edge - (aligned if index in ALIGNED else width)) / 2 for index, width in enumerate(widths)]
    row_pins = [[(net, x + offset, y, way) for net, x, y, way in pins] for pins, offset in zip(row_pins, row_x)]

    # gather the pins of each channel; channel k lies below row k
    channel_pins = defaultdict(list)
    for index, pins in enumerate(row_pins):
        for net, x, y, way in pins:
            channel_pins[index + 1 if way == "up" else index].append((net, x, y, way, index))
    free_ports = [port for port in ports if not any(port == pin[0] for pins in row_pins for pin in pins)]

    # draw the capacitors now, for their pins join the top channel; the alley lies on the centre line
    cap_cell = gdstk.Cell(f"{core}_caps")
    cap_pins = place_caps(cap_cell, devices, used)
    cap_x = middle - MIM_SIDE - ALLEY / 2
    for net, x, y, way in cap_pins:
        channel_pins[len(rows)].append((net, x + cap_x, y, way, "caps"))
    # give a port that no device uses a labelled stub, so that LVS still finds it
    channel_pins[0] += [(port, 0.6 * index, None, "stub", None) for index, port in enumerate(free_ports)]
    missing = sorted(set(devices) - used)
    assert not missing, f"devices with no place in the table: {missing}"
    channels_of = defaultdict(set)
    for channel, pins in channel_pins.items():
        for pin in pins:
            channels_of[pin[0]].add(channel)
    for inside, outside in zip(last, cover):
        assert channels_of[inside] == channels_of[outside], f"{outside} does not reach every channel of {inside}"

    # grounded columns at the core's edges, which join every grounded row
    def column_x(side, column, edge=right_edge):
        return middle - edge / 2 - 1.0 - column * SPINE if side == "left" else middle + edge / 2 + 1.0 + column * SPINE

    spine_x, shield_x = defaultdict(list), [column_x("left", 0), column_x("right", 0)]

    # twin spines beside the rows that they pass, with grounded columns between them, mirrored; the two
    # columns either side of the last plates' spine are covers
    twin_spines = [pair for pair in twins if pair[0] != pair[1] and len(channels_of[pair[0]] | channels_of[pair[1]]) > 1]
    assert twin_spines[:2] == [last, cover], f"{core}: the capacitor plates need spines"
    twin_channels = set().union(*(channels_of[net] for pair in twin_spines for net in pair))
    passed = max(width for index, width in enumerate(widths) if min(twin_channels) <= index < max(twin_channels))
    inner = []
    for place, (left, right) in enumerate(twin_spines):
        spine_x[left].append(column_x("left", 2 * place + 1, passed))
        spine_x[right].append(column_x("right", 2 * place + 1, passed))
    for column in range(0, 2 * len(twin_spines) + 1, 2):
        left, right = cover if column < 4 else (SHIELD, SHIELD)
        inner += [(column_x("left", column, passed), left), (column_x("right", column, passed), right)]

    # The follower gates join their two channels on the centre line, through the write-switch row,
    # which keeps them short and loads the P and N nodes alike.
    for net, side in (("ga", -1), ("gb", 1)):
        spine_x[net].append(middle + side * 0.25)

    # other nets share a column with spines whose channels lie wholly below; a quiet spine has free columns beside it
    blocked = float("inf")
    spine_nets = sorted((net for net in channels_of if net not in flip_nets), key=lambda net: (min(channels_of[net]), net))
    columns = {"left": [], "right": []}
    for net in spine_nets:
        if len(channels_of[net]) < 2:
            continue
        xs = [pin[1] for pins in channel_pins.values() for pin in pins if pin[0] == net]
        side = "left" if sum(xs) / len(xs) < middle else "right"
        ends = columns[side]
        if net in QUIET:
            if not ends or ends[-1] != blocked:
                ends.append(blocked)
            column = len(ends)
            ends += [blocked, blocked]
        else:
            column = next((index for index, end in enumerate(ends) if end < min(channels_of[net])), len(ends))
            if column == len(ends):
                ends.append(0)
            ends[column] = max(channels_of[net])
        spine_x[net].append(column_x(side, 1 + column))

    # assign tracks: the twins' rows beside the row that holds most of their pins, the other nets apart
    track_index, spans, channel_height = {}, {}, {}
    shield_low, shield_high = min(shield_x) - 0.3, max(shield_x) + 0.3
    for channel in range(len(rows) + 1):
        xs_of = defaultdict(list)
        for net, x, *_ in channel_pins[channel]:
            xs_of[net].append(x)
            xs_of[net] += spine_x.get(net, [])
        for net, xs in xs_of.items():
            spans[(channel, net)] = (min(xs) - 0.3, max(xs) + 0.3)

        # give each twin the mirror image of its twin's span, because a p row's well puts its pins 0.15 um off centre
        for left, right in twins:
            if left != right and (channel, left) in spans and (channel, right) in spans:
                (left_low, left_high), (right_low, right_high) = spans[(channel, left)], spans[(channel, right)]
                low, high = min(left_low, 2 * middle - right_high), max(left_high, 2 * middle - right_low)
                spans[(channel, left)], spans[(channel, right)] = (low, high), (2 * middle - high, 2 * middle - low)

        # stretch the cover rows over the rows that they cover
        for inside, outside in zip(last, cover):
            if (channel, inside) in spans:
                (low, high), (own_low, own_high) = spans[(channel, inside)], spans[(channel, outside)]
                spans[(channel, outside)] = (min(own_low, low), max(own_high, high))
        generic = [(net, *spans[(channel, net)]) for net in xs_of if net not in flip_nets]
        placed, count = assign_tracks(generic)
        pairs = twin_rows(twins, set(xs_of), SHIELD in xs_of, last, cover)
        from_above = sum(1 for net, _, _, _, owner in channel_pins[channel] if net in flip_nets and owner in ("caps", channel))
        above = from_above > sum(1 for pin in channel_pins[channel] if pin[0] in flip_nets) / 2
        for net, index in placed.items():
            track_index[(channel, net)] = [index + (0 if above else len(pairs))]
        for place, pair in enumerate(pairs):
            index = count + len(pairs) - 1 - place if above else place
            for net in set(pair or [SHIELD]):
                track_index.setdefault((channel, net), []).append(index)
        channel_height[channel] = (count + len(pairs)) * TRACK + 0.6

    # keep each twin on its own side of the centre line
    for (channel, net), (low, high) in spans.items():
        for left, right in twins:
            if left != right and net == left:
                assert high < middle - 0.2, f"{net} crosses the centre line in channel {channel}"
            if left != right and net == right:
                assert low > middle + 0.2, f"{net} crosses the centre line in channel {channel}"

    # stack channels and rows
    y = 0.0
    channel_y, row_y = {}, []
    for index in range(len(rows) + 1):
        channel_y[index] = y + 0.3
        y += channel_height[index]
        if index < len(rows):
            low, high = row_extent[index]
            row_y.append(y - low)
            y += high - low
    for index, (cell, offset) in enumerate(zip(row_cells, row_y)):
        library.add(cell)
        top.add(gdstk.Reference(cell, (row_x[index], offset), x_reflection=index in FLIPPED))
    cap_y = y + 0.6 + 2.0
    library.add(cap_cell)
    top.add(gdstk.Reference(cap_cell, (cap_x, cap_y)))

    # wires: tracks, the grounded rows across the whole core, verticals and spines
    def level(channel, index):
        return channel_y[channel] + 0.3 + index * TRACK

    track_y, pads = {}, defaultdict(list)
    for (channel, net), indices in track_index.items():
        track_y[(channel, net)] = [level(channel, row) for row in indices]
        for row in indices:
            if net == SHIELD:
                draw.hline(3, level(channel, row), shield_low, shield_high)
                for x in shield_x:
                    draw.via(3, x, level(channel, row))
            else:
                draw.hline(3, level(channel, row), *spans[(channel, net)])
    for channel, pins in channel_pins.items():
        for net, x, y0, way, owner in pins:
            if way == "stub":
                continue
            start = y0 + (cap_y if owner == "caps" else row_y[owner])
            # a pin joins the row of its net nearest to it
            levels = track_y[(channel, net)]
            target = max(levels) if owner in ("caps", channel) else min(levels)
            pads[target].append(x)
            # source and drain pins rise on Metal2, gate and capacitor pins on Metal4
            if (way == "up") != (owner in FLIPPED):
                draw.vline(2, x, start, target)
                draw.via(2, x, target)
            else:
                draw.vline(4, x, start, target)
                draw.via(3, x, target)
    for net, xs in spine_x.items():
        levels = sorted(y for channel in channels_of[net] for y in track_y[(channel, net)])
        for x in xs:
            draw.vline(4, x, levels[0], levels[-1])
            for level_y in levels:
                draw.via(3, x, level_y)
    shield_levels = sorted(y for (channel, net), ys in track_y.items() if net == SHIELD for y in ys)
    for x in shield_x:
        draw.vline(4, x, shield_levels[0], shield_levels[-1])
    for x, column_net in inner:
        inner_levels = sorted(y for (channel, net), ys in track_y.items()
                              if net == column_net and min(twin_channels) <= channel <= max(twin_channels) for y in ys)
        draw.vline(4, x, inner_levels[0], inner_levels[-1])
        # leave out a via beside a pin's pad on the same row; the row is joined at the other columns
        for level_y in inner_levels:
            if all(abs(x - other) > 0.6 for other in pads[level_y]):
                draw.via(3, x, level_y)

    # port labels on their first track
    for port in ports:
        channel = min(channels_of[port])
        low, high = (shield_low, shield_high) if port == SHIELD else spans[(channel, port)]
        level_y = track_y[(channel, port)][0]
        top.add(gdstk.Label(port, ((low + high) / 2, level_y), layer=LABEL3[0], texttype=LABEL3[1]))

    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    library.write_gds(out)
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"{core}: {len(devices)} devices, {x1 - x0:.1f} x {y1 - y0:.1f} um, written to {out}")


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="Draw the BF1 or BF2 core")
    parser.add_argument("core", nargs="?", choices=sorted(ROWS), default="bf1")
    parser.add_argument("--schematic", help="default cells/CORE.spice")
    parser.add_argument("--out", help="default build/gds/CORE.gds")
    arguments = parser.parse_args()
    core = arguments.core
    build(core, arguments.schematic or f"cells/{core}.spice", arguments.out or f"build/gds/{core}.gds")
