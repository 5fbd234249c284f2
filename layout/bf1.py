# BF1 drawn core
import argparse
import os
import re
from collections import defaultdict

import gdstk

# Rows from the bottom up. Each group gets its own guard ring (and n-well for p):
# (kind, bulk net, [flat device names]). NAME/j-k draws fingers j to k of NAME alone.
ROWS = [
    [("n", "avss", [
        "xi0.xn", "xi1.xn", "xi2.xn", "xi3.xn", "xi4.xn", "xi10.xn", "xi11.xn", "xi12.xn", "xi13.xn",
        "xg0.xn0", "xg0.xn1", "xg0.xn2", "xg1.xn0", "xg1.xn1", "xg1.xn2",
        "xg2.xn0", "xg2.xn1", "xg2.xn2", "xg3.xn0", "xg3.xn1", "xg3.xn2",
        "xg4.xn0", "xg4.xn1", "xg5.xn0", "xg5.xn1", "xg6.xn0", "xg6.xn1", "xg7.xn0", "xg7.xn1",
        "xi5.xn", "xi6.xn", "xi7.xn", "xi8.xn", "xi14.xn", "xi15.xn", "xi16.xn", "xi17.xn",
        "xg8.xn0", "xg8.xn1", "xg8.xn2", "xg9.xn0", "xg9.xn1", "xg9.xn2", "xi18.xn", "xi19.xn",
        "xg10.xn0", "xg10.xn1"])],
    [("p", "avdd", [
        "xi0.xp", "xi1.xp", "xi2.xp", "xi3.xp", "xi4.xp", "xi10.xp", "xi11.xp", "xi12.xp", "xi13.xp",
        "xg0.xp0", "xg0.xp1", "xg0.xp2", "xg1.xp0", "xg1.xp1", "xg1.xp2",
        "xg2.xp0", "xg2.xp1", "xg2.xp2", "xg3.xp0", "xg3.xp1", "xg3.xp2",
        "xg4.xp0", "xg4.xp1", "xg5.xp0", "xg5.xp1", "xg6.xp0", "xg6.xp1", "xg7.xp0", "xg7.xp1",
        "xi5.xp", "xi6.xp", "xi7.xp", "xi8.xp", "xi14.xp", "xi15.xp", "xi16.xp", "xi17.xp",
        "xg8.xp0", "xg8.xp1", "xg8.xp2", "xg9.xp0", "xg9.xp1", "xg9.xp2", "xi18.xp", "xi19.xp",
        "xg10.xp0", "xg10.xp1", "xk1", "xk3"])],
    [("n", "avss", [
        "xha.xm3", "xha.xm4", "xq0", "xn0", "xn2", "xn1", "xn3", "xq1", "xhb.xm4", "xhb.xm3",
        "xs0", "xs1", "xs2", "xs3", "xr1", "xd5", "xr2", "xd6", "xk0", "xk2"])],
    [("p", "avdd", [
        "xha.xc0", "xha.xm2", "xha.xp0", "xha.xh0", "xha.xh1", "xw0", "xw1", "xw2", "xw3",
        "xw4", "xw5", "xw6", "xw7", "xhb.xh1", "xhb.xh0", "xhb.xp0", "xhb.xm2", "xhb.xc0"])],
    [("p", "xha/raw", ["xha.xm1/0-3"]), ("p", "xhb/raw", ["xhb.xm1/0-3"]),
     ("p", "xhb/raw", ["xhb.xm1/4-7"]), ("p", "xha/raw", ["xha.xm1/4-7"])],
    [("res", "avss", ["xha.xr0", "xhb.xr0"])],
]

# Rows drawn upside down, so that their gates face the channel above
FLIPPED = {0}

# Capacitor array above the rows: (column, row) of each MIM, None for a dummy
CAPS = [(None, 0, 0), ("xce", 1, 0), ("xco", 0, 1), (None, 1, 1)]

# Nets on a track and a spine column of their own, with a free track above and free columns beside
# Charge coupled into a follower input or a capacitor plate at the enable or the fast-phase edge must
# settle again through the rppd, and a coupling of enable lines into ibias moves the tail kick that
# XT0 and XT1 cancel.
QUIET = {
    "ga", "gb", "xa", "xb", "e_a", "e_b", "o_a", "o_b", "p_cmp", "n_cmp", "p_top", "n_top", "ibias", "vhold"}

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
ALLEY = 7.0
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
def read_netlist(path, top="bf1"):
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
def mos_shapes(draw, x, device, fingers):
    drain, gate, source, bulk = device["nodes"]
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
    tallest = max(max(finger_width(devices[entry.partition("/")[0]]), CONTACT_ACTIVE) for _, _, names in groups for entry in names)
    bottom, top = -0.6 - CLEAR - RING, tallest + 0.2 + CLEAR + RING
    pins, x = [], 0.0
    for kind, bulk, names in groups:
        start = x = x + RING + CLEAR
        for entry in names:
            name, _, finger = entry.partition("/")
            device = devices[name]
            used.add(name)
            if device["model"] == "rppd":
                x, device_bulk, device_pins = rppd_shapes(draw, x, device)
            else:
                assert device["model"].endswith(kind + "mos"), f"{name} is not a {kind} device"
                first, _, last = finger.partition("-")
                count = int(last) - int(first) + 1 if finger else int(device["ng"])
                x, device_bulk, device_pins = mos_shapes(draw, x, device, count)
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
        # The right column's tabs sit higher, to keep the TopMetal1 tabs apart across the alley.
        tab_y = y0 + (1.3 if column == 0 else 6.0)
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


def build(schematic, out):
    ports, devices = read_netlist(schematic)
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    top = library.new_cell("bf1")
    draw = Drawing(top)
    used = set()

    # place rows in their own cells, then stack them with channels between
    row_cells, row_pins, row_extent, right_edge = [], [], [], 0.0
    for index, groups in enumerate(ROWS):
        cell = gdstk.Cell(f"bf1_row{index}")
        pins, low, high, width = place_row(cell, devices, groups, used)
        if index in FLIPPED:
            pins = [(net, x, -y, "down" if way == "up" else "up") for net, x, y, way in pins]
            low, high = -high, -low
        row_cells.append(cell)
        row_pins.append(pins)
        row_extent.append((low, high))
        right_edge = max(right_edge, width)

    # gather the pins of each channel; channel k lies below row k
    channel_pins = defaultdict(list)
    for index, pins in enumerate(row_pins):
        for net, x, y, way in pins:
            channel_pins[index + 1 if way == "up" else index].append((net, x, y, way, index))
    free_ports = [port for port in ports if not any(port == pin[0] for pins in row_pins for pin in pins)]

    # draw the capacitors now, for their pins join the top channel
    cap_cell = gdstk.Cell("bf1_caps")
    cap_pins = place_caps(cap_cell, devices, used)
    for net, x, y, way in cap_pins:
        channel_pins[len(ROWS)].append((net, x, y, way, "caps"))
    # give a port that no device uses a labelled stub, so that LVS still finds it
    channel_pins[0] += [(port, 0.6 * index, None, "stub", None) for index, port in enumerate(free_ports)]
    missing = sorted(set(devices) - used)
    assert not missing, f"devices with no place in the table: {missing}"

    # join a net's channels on a spine beside the rows, on the side of most of its pins
    channels_of = defaultdict(set)
    for channel, pins in channel_pins.items():
        for pin in pins:
            channels_of[pin[0]].add(channel)
    spine_nets = sorted(channels_of, key=lambda net: (min(channels_of[net]), net))
    middle = right_edge / 2
    blocked = float("inf")
    spine_x, columns = {}, {"left": [], "right": []}
    for net in spine_nets:
        if len(channels_of[net]) < 2:
            continue
        xs = [pin[1] for pins in channel_pins.values() for pin in pins if pin[0] == net]
        side = "left" if sum(xs) / len(xs) < middle else "right"

        # share a column with spines whose channels lie wholly below; a quiet spine has free columns beside it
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
        spine_x[net] = -1.0 - column * SPINE if side == "left" else right_edge + 1.0 + column * SPINE

    # assign tracks
    channel_tracks, channel_height = {}, {}
    for channel in range(len(ROWS) + 1):
        spans = defaultdict(list)
        for net, x, *_ in channel_pins[channel]:
            spans[net].append(x)
            if net in spine_x:
                spans[net].append(spine_x[net])
        segments = [(net, min(xs) - 0.3, max(xs) + 0.3) for net, xs in spans.items()]
        placed, count = assign_tracks(segments)
        channel_tracks[channel] = (placed, {net: (low, high) for net, low, high in segments})
        channel_height[channel] = count * TRACK + 0.6

    # stack channels and rows
    y = 0.0
    channel_y, row_y = {}, []
    for index in range(len(ROWS) + 1):
        channel_y[index] = y + 0.3
        y += channel_height[index]
        if index < len(ROWS):
            low, high = row_extent[index]
            row_y.append(y - low)
            y += high - low
    for index, (cell, offset) in enumerate(zip(row_cells, row_y)):
        library.add(cell)
        top.add(gdstk.Reference(cell, (0, offset), x_reflection=index in FLIPPED))
    cap_y = y + 0.6 + 2.0
    library.add(cap_cell)
    top.add(gdstk.Reference(cap_cell, (0, cap_y)))

    # wires: verticals, tracks and spines
    track_y = {}
    for channel, (placed, spans) in channel_tracks.items():
        for net, index in placed.items():
            level_y = channel_y[channel] + 0.3 + index * TRACK
            track_y[(channel, net)] = level_y
            draw.hline(3, level_y, *spans[net])
    for channel, pins in channel_pins.items():
        for net, x, y0, way, owner in pins:
            target = track_y[(channel, net)]
            if way == "stub":
                continue
            # source and drain pins rise on Metal2, gate and capacitor pins on Metal4
            start = y0 + (cap_y if owner == "caps" else row_y[owner])
            if (way == "up") != (owner in FLIPPED):
                draw.vline(2, x, start, target)
                draw.via(2, x, target)
            else:
                draw.vline(4, x, start, target)
                draw.via(3, x, target)
    for net, x in spine_x.items():
        levels = sorted(track_y[(channel, net)] for channel in channels_of[net])
        draw.vline(4, x, levels[0], levels[-1])
        for level in levels:
            draw.via(3, x, level)

    # port labels on their first track
    for port in ports:
        channel = min(channel for channel in channels_of[port])
        low, high = channel_tracks[channel][1][port]
        top.add(gdstk.Label(port, ((low + high) / 2, track_y[(channel, port)]), layer=LABEL3[0], texttype=LABEL3[1]))

    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    library.write_gds(out)
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"bf1: {len(devices)} devices, {x1 - x0:.1f} x {y1 - y0:.1f} um, written to {out}")


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="Draw the BF1 core")
    parser.add_argument("--schematic", default="cells/bf1.spice")
    parser.add_argument("--out", default="build/gds/bf1.gds")
    arguments = parser.parse_args()
    build(arguments.schematic, arguments.out)
