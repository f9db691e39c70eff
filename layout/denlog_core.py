#!/usr/bin/env python3
import os
import sys

import gdstk

# LAYERS
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
POLY_RES = (66, 13)
RPM = (86, 20)
PSDM = (94, 20)
NSDM = (93, 44)
NPC = (95, 20)
LICON = (66, 44)
LI1 = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
LABEL = {LI1: (67, 5), MET1: (68, 5), MET2: (69, 5)}
PIN = {LI1: (67, 16), MET1: (68, 16), MET2: (69, 16)}

GRID = 0.005

# ABUTMENT
# Tap k of the ladder meets drain k of the tree on met1, centred at FIRST + k * PITCH in both cells.
# Only pin stubs reach an abutting edge, and every other shape keeps MARGIN from it.
PITCH = 1.2
FIRST = 2.0
TAPS = 31
MARGIN = 0.6


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), layer=layer[0], datatype=layer[1]))


def pin(cell, net, layer, x0, y0, x1, y1):
    rect(cell, layer, x0, y0, x1, y1)
    rect(cell, PIN[layer], x0, y0, x1, y1)
    label = LABEL[layer]
    cell.add(gdstk.Label(net, (snap((x0 + x1) / 2), snap((y0 + y1) / 2)), layer=label[0], texttype=label[1]))


# LEAF CELLS

# LADDER

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), os.pardir, "scripts"))
import csv  # noqa: E402
import re  # noqa: E402

import ladder_solve  # noqa: E402
import numpy as np  # noqa: E402

HEAD = 2.08
HALF_BODY = ladder_solve.WIDTH / 2
END_GAP = 0.21  # precision resistor to precision resistor
DUMMY = 1.0
DUMMY_ROOM = DUMMY + 2 * HEAD + END_GAP
RING_GAP = 0.6  # resistor poly to tap
RING = 0.5
PAD = 0.45  # met1 over a head, kept clear of the gap tracks
LEG = 1.0
TRACK = 0.3
STRAP = 1.0  # met2 between coarse heads
WIDE = 1.6  # met2 of VREF and BOT
STUB = 2.0
BAR = 2.0
COARSE_ROWS = {"xc0": 18, "xc1": 17, "group": 20}

# Nominal sheet and contact resistance from the kit's Magic tech file (sky130A.tech, resist and contact).
SHEET = {"met1": 0.125, "met2": 0.125}
CUT_OHMS = {"mcon": 9.3, "via": 4.5}
METALS = {"met1": MET1, "met2": MET2}
STRAP_FIELDS = ["net", "start", "end", "ohms", "current_ua", "met1_squares", "met2_squares", "mcon",
                "via", "segments", "contacts"]


# Row k lies between the tracks of taps k and k + 1, so each fine head drops straight onto its own track.
def row_y(row):
    return FIRST + (row + 0.5) * PITCH


def gap_y(node):
    return FIRST + node * PITCH


def cut_array(cell, layer, x0, y0, x1, y1, size, space):
    pitch = size + space
    columns = int((x1 - x0 + space) / pitch + 1e-6)
    rows = int((y1 - y0 + space) / pitch + 1e-6)
    left = snap((x0 + x1 - columns * pitch + space) / 2)
    bottom = snap((y0 + y1 - rows * pitch + space) / 2)
    for column in range(columns):
        for row in range(rows):
            x, y = snap(left + column * pitch), snap(bottom + row * pitch)
            rect(cell, layer, x, y, x + size, y + size)
    return columns * rows


def vias(cell, x0, y0, x1, y1):
    rect(cell, MET1, x0, y0, x1, y1)
    rect(cell, MET2, x0, y0, x1, y1)
    box = (snap(x0 + 0.085), snap(y0 + 0.085), snap(x1 - 0.085), snap(y1 - 0.06))
    return ("via", cut_array(cell, VIA, *box, 0.15, 0.17), box)


def wire(cell, layer, x0, y0, x1, y1, width):
    half = width / 2
    if y0 == y1:
        rect(cell, METALS[layer], min(x0, x1), y0 - half, max(x0, x1), y0 + half)
    else:
        rect(cell, METALS[layer], x0 - half, min(y0, y1), x0 + half, max(y0, y1))
    return (layer, snap(x0), snap(y0), snap(x1), snap(y1), width)


# RESISTORS

def head(cell, body_end, y, side):
    """One res_high_po head beyond BODY_END on SIDE (+1 right, -1 left), returns its li1 box and mcons."""
    far = body_end + side * HEAD
    slot = sorted((body_end, body_end + side * 2.0))
    rect(cell, LICON, slot[0], y - 0.095, slot[1], y + 0.095)
    li = sorted((body_end - side * 0.08, far))
    box = (snap(li[0]), snap(y - HALF_BODY), snap(li[1]), snap(y + HALF_BODY))
    rect(cell, LI1, *box)
    rect(cell, MET1, li[0], y - PAD / 2, li[1], y + PAD / 2)
    count = cut_array(cell, MCON, li[0] + 0.08, y - 0.085, li[1] - 0.08, y + 0.085, 0.17, 0.19)
    return ("mcon", count, box)


def resistor(cell, left, length, y):
    right = left + 2 * HEAD + length
    rect(cell, POLY, left, y - HALF_BODY, right, y + HALF_BODY)
    rect(cell, POLY_RES, left + HEAD, y - HALF_BODY, left + HEAD + length, y + HALF_BODY)
    return head(cell, left + HEAD, y, -1), head(cell, left + HEAD + length, y, 1)


# PLACEMENT

def fine_columns(lengths, first, low, floors, high):
    """Head columns of the fine string, one device a row, each joint on one column across its gap."""
    pitches = [lengths[f"xf{k}"] + HEAD for k in range(1, 32)]
    failed = set()

    def place(k, x):
        if k == 32:
            return [x]
        if (k, x) in failed:
            return None
        for sign in (-1, 1):
            nxt = snap(x + sign * pitches[k - 1])
            lo, hi = min(x, nxt) - HEAD / 2, max(x, nxt) + HEAD / 2
            if lo < max(low, floors.get(k, low)) or hi > high:
                continue
            rest = place(k + 1, nxt)
            if rest:
                return [x] + rest
        failed.add((k, x))
        return None

    return place(1, first)


# The drawing takes each length from the hand-written netlist, which a test holds to the solver.
def netlist_lengths(path=os.path.join(os.path.dirname(os.path.abspath(__file__)), os.pardir, "spice",
                                      "denlog_ladder.sp")):
    lengths = {}
    with open(path) as handle:
        for line in handle:
            if "res_high_po" not in line:
                continue
            match = re.fullmatch(r"(\w+) \w+ \w+ VSS sky130_fd_pr__res_high_po_0p69 l=([\d.]+)", line.strip())
            if not match:
                raise ValueError(f"{path}: unparsed resistor line: {line.strip()}")
            lengths[match.group(1)] = float(match.group(2))
    expected = {name for name, _, _ in ladder_solve.segments()}
    if set(lengths) != expected:
        raise ValueError(f"{path}: segments {sorted(set(lengths) ^ expected)} missing or unknown")
    return lengths


def ladder_plan():
    """Devices as (name, row, poly left, l, left node, right node), centred on xc0 at x = 0."""
    lengths = netlist_lengths()
    devices = []
    l0, l1 = lengths["xc0"], lengths["xc1"]
    devices.append(("xc0", COARSE_ROWS["xc0"], snap(-l0 / 2 - HEAD), l0, 0, 1))
    devices.append(("xc1", COARSE_ROWS["xc1"], snap(-l1 / 2 - HEAD), l1, 8, 1))

    # upper coarse group, body centroid on xc0
    group = [("xc2", 8, 16), ("xc3", 16, 24), ("xc4", 24, 32)]
    offsets, moment, total, start = [], 0.0, 0.0, 0.0
    for name, _, _ in group:
        offsets.append(start)
        moment += lengths[name] * (start + HEAD + lengths[name] / 2)
        total += lengths[name]
        start += lengths[name] + 2 * HEAD + END_GAP
    origin = snap(-moment / total)
    for (name, low, high), offset in zip(group, offsets):
        devices.append((name, COARSE_ROWS["group"], snap(origin + offset), lengths[name], low, high))
    group_right = origin + start - END_GAP

    first = snap(l0 / 2 + HEAD / 2)
    low = min(-l0 / 2 - HEAD, first - lengths["xf1"] - 1.5 * HEAD)
    floors = {COARSE_ROWS["xc0"]: l0 / 2 + HEAD + END_GAP, COARSE_ROWS["xc1"]: l1 / 2 + HEAD + END_GAP,
              COARSE_ROWS["group"]: group_right + END_GAP}
    high = max(floors.values())
    columns = None
    while columns is None:
        high = snap(high + 0.1)
        columns = fine_columns(lengths, first, low, floors, high)
    for k in range(1, 32):
        lower, upper = columns[k - 1], columns[k]
        left, right = (k, k + 1) if lower < upper else (k + 1, k)
        devices.append((f"xf{k}", k, snap(min(lower, upper) - HEAD / 2), lengths[f"xf{k}"], left, right))
    return devices, columns, snap(low - DUMMY_ROOM), snap(high + DUMMY_ROOM)


def centroid_offset(devices):
    """Body centroid of the upper coarse segments less that of xc0, in um."""
    def centre(entries):
        total = sum(entry[3] for entry in entries)
        x = sum(entry[3] * (entry[2] + HEAD + entry[3] / 2) for entry in entries) / total
        y = sum(entry[3] * row_y(entry[1]) for entry in entries) / total
        return x, y

    bottom = centre([entry for entry in devices if entry[0] == "xc0"])
    upper = centre([entry for entry in devices if entry[0] in ("xc1", "xc2", "xc3", "xc4")])
    return upper[0] - bottom[0], upper[1] - bottom[1]


# DRAWING AND STRAPS

def ladder_layout():
    cell = gdstk.Cell("denlog_ladder")
    devices, columns, low, high = ladder_plan()
    ring_left, ring_right = low - RING_GAP - RING, high + RING_GAP + RING
    shift = snap(0.125 - ring_left)
    devices = [(name, row, snap(left + shift), l, a, b) for name, row, left, l, a, b in devices]
    columns = [snap(x + shift) for x in columns]
    low, high = snap(low + shift), snap(high + shift)
    ring_left, ring_right = snap(ring_left + shift), snap(ring_right + shift)
    ring_bottom = snap(row_y(1) - HALF_BODY - RING_GAP - RING)
    ring_top = snap(row_y(31) + HALF_BODY + RING_GAP + RING)
    edge_right = snap(ring_right + 0.125 + MARGIN)
    edge_bottom = snap(ring_bottom - 0.125 - MARGIN)
    bar_bottom = snap(gap_y(32) + 0.1)

    # RESISTORS AND DUMMIES
    heads = {}
    rows = {}
    for name, row, left, length, a, b in devices:
        heads[name] = resistor(cell, left, length, row_y(row))
        rows.setdefault(row, []).append((left, left + length + 2 * HEAD))
    for row in range(1, 32):
        y = row_y(row)
        first = min(span[0] for span in rows[row])
        last = max(span[1] for span in rows[row])
        resistor(cell, low, first - END_GAP - low - 2 * HEAD, y)
        resistor(cell, last + END_GAP, high - last - END_GAP - 2 * HEAD, y)
        rect(cell, MET1, ring_left, y - PAD / 2, first - END_GAP, y + PAD / 2)
        # The right side of the ring carries no met1 because the tap tracks cross it, so these dummies
        # reach VSS through the ring's li1.
        rect(cell, MET1, last + END_GAP, y - PAD / 2, ring_right, y + PAD / 2)
        cut_array(cell, MCON, ring_right - RING + 0.08, y - 0.085, ring_right - 0.08, y + 0.085, 0.17, 0.19)

    # ARRAY IMPLANTS
    array_bottom, array_top = row_y(1) - HALF_BODY, row_y(31) + HALF_BODY
    rect(cell, RPM, low - 0.2, array_bottom - 0.2, high + 0.2, array_top + 0.2)
    rect(cell, NPC, low - 0.095, array_bottom - 0.095, high + 0.095, array_top + 0.095)
    rect(cell, PSDM, ring_left - 0.125, ring_bottom - 0.125, ring_right + 0.125, ring_top + 0.125)

    # GUARD RING
    ptap_ring(cell, ring_left, ring_bottom, ring_right, ring_top, RING)
    rect(cell, MET1, ring_left, ring_bottom, ring_left + RING, ring_top)
    cut_array(cell, MCON, ring_left + 0.165, ring_bottom + 0.1, ring_left + 0.335, ring_top - 0.1, 0.17, 0.19)
    middle = (ring_bottom + ring_top) / 2
    pin(cell, "VSS", MET1, ring_left, middle - 0.5, ring_left + RING, middle + 0.5)

    place = {name: (row, left, length, a, b) for name, row, left, length, a, b in devices}

    def head_at(name, node):
        row, left, length, a, b = place[name]
        if node == a:
            return left + HEAD / 2, row_y(row), heads[name][0]
        return left + length + 1.5 * HEAD, row_y(row), heads[name][1]

    straps = []

    def strap(net, start, end, segments, contacts):
        straps.append({"net": net, "start": start, "end": end, "segments": segments, "contacts": contacts})

    def via_on_head(name, node, x0, x1):
        x, y, _ = head_at(name, node)
        return vias(cell, max(x0, x - HEAD / 2 - 0.04), y - PAD / 2, min(x1, x + HEAD / 2 + 0.04), y + PAD / 2)

    def leg(k, name):
        x, y, contact = head_at(name, k)
        segment = wire(cell, "met1", x, y, x, gap_y(k), LEG)
        return segment, contact

    def fine_legs(k, junction):
        for name in (f"xf{k - 1}", f"xf{k}"):
            segment, contact = leg(k, name)
            strap(ladder_solve.node_name(k), f"{name}.T{k}", junction, [segment], [contact])

    def track(k, x0):
        rect(cell, MET1, x0, gap_y(k) - TRACK / 2, edge_right, gap_y(k) + TRACK / 2)
        pin(cell, f"T{k}", MET1, edge_right - 0.5, gap_y(k) - TRACK / 2, edge_right, gap_y(k) + TRACK / 2)

    def landing(k, x, width):
        return vias(cell, x - width / 2, gap_y(k) - TRACK / 2, x + width / 2, gap_y(k) + TRACK / 2)

    def coarse_tap(k, x, y, contacts):
        """Coarse met2 drop from the junction at (X, Y) to gap K, and the fine joint on its own column."""
        column = columns[k - 1]
        track(k, min(x, column) - LEG / 2)
        coarse, fine = (f"T{k}", f"T{k}.fine") if x >= column else (f"T{k}.landing", f"T{k}")
        if column == x:
            fine = coarse
        segment = wire(cell, "met2", x, y, x, gap_y(k), STRAP)
        strap(f"T{k}", f"T{k}.coarse", coarse, [segment], contacts + [landing(k, x, STRAP)])
        if fine != coarse:
            segment = wire(cell, "met1", x, gap_y(k), column, gap_y(k), TRACK)
            strap(f"T{k}", coarse, fine, [segment], [])
        fine_legs(k, fine)

    # FINE-ONLY TAPS
    for k in range(2, 32):
        if k in (8, 16, 24):
            continue
        track(k, columns[k - 1] - LEG / 2)
        fine_legs(k, f"T{k}")

    # T1: xc1 and xc0 joined on met2, one drop to the fine joint
    x0_head, y0_head, c0 = head_at("xc0", 1)
    x1_head, y1_head, c1 = head_at("xc1", 1)
    segment = wire(cell, "met2", x0_head, y0_head, x0_head, y1_head, STRAP)
    strap("T1", "xc0.T1", "T1.coarse", [segment], [c0, via_on_head("xc0", 1, x0_head - STRAP / 2,
                                                                       x0_head + STRAP / 2)])
    segment = wire(cell, "met2", x1_head, y1_head, x0_head, y1_head, STRAP)
    strap("T1", "xc1.T1", "T1.coarse", [segment], [c1, via_on_head("xc1", 1, x1_head, x1_head + HEAD)])
    column = columns[0]
    track(1, column - LEG / 2)
    segment = wire(cell, "met2", x0_head, y1_head, x0_head, gap_y(1), STRAP)
    strap("T1", "T1.coarse", "T1", [segment], [landing(1, x0_head, STRAP)])
    segment, contact = leg(1, "xf1")
    strap("T1", "xf1.T1", "T1", [segment], [contact])

    # T8: xc2 and xc1 on one met2 column
    xa, ya, ca = head_at("xc2", 8)
    xb, yb, cb = head_at("xc1", 8)
    x = snap((max(xa, xb) - HEAD / 2 + min(xa, xb) + HEAD / 2) / 2)
    segments = [wire(cell, "met2", x, ya, x, yb, STRAP)]
    if x != xa:
        segments.insert(0, wire(cell, "met1", xa, ya, x, ya, PAD))
    strap("T8", "xc2.T8", "T8.coarse", segments, [ca, via_on_head("xc2", 8, x - STRAP / 2, x + STRAP / 2)])
    segments = [wire(cell, "met1", xb, yb, x, yb, PAD)] if x != xb else []
    strap("T8", "xc1.T8", "T8.coarse", segments, [cb, via_on_head("xc1", 8, x - STRAP / 2, x + STRAP / 2)])
    coarse_tap(8, x, yb, [])

    # T16 AND T24: abutting coarse heads share one pad
    for k, lower, upper, direction in ((16, "xc2", "xc3", -1), (24, "xc3", "xc4", 1)):
        xa, ya, ca = head_at(lower, k)
        xb, yb, cb = head_at(upper, k)
        x = snap((xa + xb) / 2)
        for name, xh, contact in ((lower, xa, ca), (upper, xb, cb)):
            strap(f"T{k}", f"{name}.T{k}", f"T{k}.coarse", [wire(cell, "met1", xh, ya, x, ya, PAD)], [contact])
        coarse_tap(k, x, ya, [vias(cell, x - STRAP / 2, ya - PAD / 2, x + STRAP / 2, ya + PAD / 2)])

    # VREF BAR
    rect(cell, MET2, ring_left, bar_bottom, ring_right, bar_bottom + BAR)
    bar_y = snap(bar_bottom + BAR / 2)
    xv, yv, cv = head_at("xc4", 32)
    segment = wire(cell, "met2", xv, yv, xv, bar_y, WIDE)
    strap("VREF", "xc4.VREF", "VREF", [segment], [cv, via_on_head("xc4", 32, xv - WIDE / 2, xv + WIDE / 2)])
    pin(cell, "VREF", MET2, xv - WIDE / 2, bar_y - 0.5, xv + WIDE / 2, bar_y + 0.5)
    xf, yf, cf = head_at("xf31", 32)
    leg_top = snap(bar_bottom + 0.4)
    segments = [wire(cell, "met1", xf, yf, xf, leg_top, LEG), wire(cell, "met2", xf, leg_top, xf, bar_y, LEG)]
    strap("VREF", "xf31.VREF", "VREF.fine", segments, [cf, vias(cell, xf - LEG / 2, bar_bottom, xf + LEG / 2,
                                                               leg_top)])
    strap("VREF", "VREF.fine", "VREF", [wire(cell, "met2", xf, bar_y, xv, bar_y, BAR)], [])

    # BOT STUB
    xb, yb, cb = head_at("xc0", 0)
    stub_top = snap(gap_y(1) - TRACK / 2 - 0.15)
    via_bottom = snap(edge_bottom + MARGIN)
    segments = [wire(cell, "met2", xb, yb, xb, via_bottom, WIDE),
                wire(cell, "met1", xb, via_bottom, xb, edge_bottom, STUB)]
    rect(cell, MET1, xb - STUB / 2, edge_bottom, xb + STUB / 2, stub_top)
    contacts = [cb, via_on_head("xc0", 0, xb - WIDE / 2, xb + WIDE / 2),
                vias(cell, xb - WIDE / 2, via_bottom, xb + WIDE / 2, stub_top)]
    strap("BOT", "xc0.BOT", "BOT", segments, contacts)
    pin(cell, "BOT", MET1, xb - STUB / 2, edge_bottom, xb + STUB / 2, edge_bottom + 0.5)

    for item in straps:
        item["start"] = item["start"].replace(".T32", ".VREF").replace(".T0", ".BOT")
    return cell, straps, devices


# STRAP LIST

def strap_ohms(item):
    squares = strap_squares(item)
    return (sum(SHEET[layer] * value for layer, value in squares.items())
            + sum(CUT_OHMS[kind] / count for kind, count, _ in item["contacts"]))


def strap_squares(item):
    squares = {layer: 0.0 for layer in SHEET}
    for layer, x0, y0, x1, y1, width in item["segments"]:
        squares[layer] += (abs(x1 - x0) + abs(y1 - y0)) / width
    return squares


def network_taps(straps, corner="tt", lengths=None):
    """Tap voltages BOT, T1..T31 of the ladder with every strap in place, and each strap's current. The
    ladder's VREF point sits behind the top switch from the pin, which is the fixed point PIN."""
    lengths = netlist_lengths() if lengths is None else lengths
    setting = ladder_solve.CORNERS[corner]
    branches = []
    for name, upper, lower in ladder_solve.segments():
        value = ladder_solve.resistance(lengths[name], process=setting["process"], res=setting["res"],
                                        temp=setting["temp"])
        branches.append((f"{name}.{ladder_solve.node_name(upper)}", f"{name}.{ladder_solve.node_name(lower)}",
                         value))
    ends = {point for item in straps for point in (item["start"], item["end"])}
    missing = sorted({point for a, b, _ in branches for point in (a, b)} - ends)
    missing += [net for net in ["BOT", "VREF"] + [f"T{k}" for k in range(1, 32)] if net not in ends]
    if missing:
        raise ValueError(f"no strap reaches {', '.join(missing)}")
    for item in straps:
        branches.append((item["start"], item["end"], item["ohms"]))
    branches.append(("PIN", "VREF", setting["top"]))
    points = sorted({point for a, b, _ in branches for point in (a, b)} - {"PIN"})
    index = {point: i for i, point in enumerate(points)}
    conductance = np.zeros((len(points), len(points)))
    drive = np.zeros(len(points))
    conductance[index["BOT"], index["BOT"]] += 1 / setting["footer"]
    for a, b, value in branches:
        g = 1 / value
        for p, q in ((a, b), (b, a)):
            if p == "PIN":
                continue
            conductance[index[p], index[p]] += g
            if q == "PIN":
                drive[index[p]] += g * setting["vref"]
            else:
                conductance[index[p], index[q]] -= g
    solution = np.linalg.solve(conductance, drive)

    def voltage(point):
        return setting["vref"] if point == "PIN" else solution[index[point]]

    currents = [(voltage(item["start"]) - voltage(item["end"])) / item["ohms"] for item in straps]
    return np.array([voltage("BOT")] + [voltage(f"T{k}") for k in range(1, 32)]), currents


def strap_errors(straps, corner="tt"):
    """Tap error against the law without and with the straps, codes 1..31, in mV."""
    vref = ladder_solve.CORNERS[corner]["vref"]
    lengths = netlist_lengths()
    bare = ladder_solve.tap_voltages(lengths, corner)
    strapped, _ = network_taps(straps, corner, lengths)
    law = np.array([ladder_solve.law(k, vref) for k in range(1, 32)])
    return (bare[1:32] - law) * 1e3, (strapped[1:] - law) * 1e3


def worst(values):
    values = list(values)
    return values[max(range(len(values)), key=lambda i: abs(values[i]))]


def format_segments(item):
    return "; ".join(f"{layer} {x0:g} {y0:g} {x1:g} {y1:g} {width:g}"
                     for layer, x0, y0, x1, y1, width in item["segments"])


def format_contacts(item):
    return "; ".join(f"{kind} {count} {' '.join(f'{v:g}' for v in box)}" for kind, count, box in item["contacts"])


def write_straps(folder, straps):
    for item in straps:
        item["ohms"] = strap_ohms(item)
    _, currents = network_taps(straps)
    path = os.path.join(folder, "denlog_ladder.straps.csv")
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(STRAP_FIELDS)
        for item, current in zip(straps, currents):
            squares = strap_squares(item)
            writer.writerow([item["net"], item["start"], item["end"], f"{item['ohms']:.4f}", f"{current * 1e6:.4f}",
                             f"{squares['met1']:.4f}", f"{squares['met2']:.4f}",
                             sum(c[1] for c in item["contacts"] if c[0] == "mcon"),
                             sum(c[1] for c in item["contacts"] if c[0] == "via"),
                             format_segments(item), format_contacts(item)])

    bare, strapped = strap_errors(straps)
    with open(os.path.join(folder, "denlog_ladder.taps.csv"), "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["tap", "error_mv", "strapped_error_mv", "strap_error_mv"])
        for k in range(1, 32):
            writer.writerow([f"T{k}", f"{bare[k - 1]:.5f}", f"{strapped[k - 1]:.5f}",
                             f"{strapped[k - 1] - bare[k - 1]:.5f}"])
    return straps, strapped - bare


def read_straps(path):
    """Strap list written by write_straps, strictly parsed."""
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or rows[0] != STRAP_FIELDS:
        raise ValueError(f"{path}: header is not {','.join(STRAP_FIELDS)}")
    straps = []
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(STRAP_FIELDS):
            raise ValueError(f"{path}:{number}: {len(row)} fields")
        item = dict(zip(STRAP_FIELDS, row))
        try:
            for key in ("ohms", "current_ua", "met1_squares", "met2_squares"):
                item[key] = float(item[key])
            item["mcon"], item["via"] = int(item["mcon"]), int(item["via"])
            item["segments"] = [(fields[0], *map(float, fields[1:]))
                                for fields in (part.split() for part in item["segments"].split(";") if part.strip())]
            item["contacts"] = [(fields[0], int(fields[1]), tuple(map(float, fields[2:])))
                                for fields in (part.split() for part in item["contacts"].split(";") if part.strip())]
        except (ValueError, IndexError) as error:
            raise ValueError(f"{path}:{number}: {error}") from None
        if any(s[0] not in SHEET or len(s) != 6 for s in item["segments"]) or \
                any(c[0] not in CUT_OHMS or len(c[2]) != 4 for c in item["contacts"]):
            raise ValueError(f"{path}:{number}: unknown layer or short field")
        if not item["ohms"] > 0:
            raise ValueError(f"{path}:{number}: resistance {item['ohms']}")
        straps.append(item)
    if not straps:
        raise ValueError(f"{path}: no straps")
    return straps


# FOOTER AND TREE PIECES

def centred_square(cell, layer, x, y, half):
    x, y = snap(x), snap(y)
    rect(cell, layer, x - half, y - half, x + half, y + half)


def gate_contact(cell, x, y, via=False):
    centred_square(cell, POLY, x, y, 0.165)
    centred_square(cell, LICON, x, y, 0.085)
    centred_square(cell, LI1, x, y, 0.165)
    centred_square(cell, MCON, x, y, 0.085)
    centred_square(cell, MET1, x, y, 0.16)
    if via:
        centred_square(cell, VIA, x, y, 0.075)


def ptap_ring(cell, x0, y0, x1, y1, width=0.41):
    sides = ((x0, y0, x1, y0 + width), (x0, y1 - width, x1, y1),
             (x0, y0, x0 + width, y1), (x1 - width, y0, x1, y1))
    for left, bottom, right, top in sides:
        rect(cell, TAP, left, bottom, right, top)
        rect(cell, LI1, left, bottom, right, top)
        rect(cell, PSDM, left - 0.125, bottom - 0.125, right + 0.125, top + 0.125)

    # licons every 0.6 um
    middle = width / 2
    for start, stop, fixed, horizontal in ((x0, x1, y0, True), (x0, x1, y1 - width, True),
                                           (y0, y1, x0, False), (y0, y1, x1 - width, False)):
        count = int((stop - start - 2 * width) / 0.6) + 1
        offset = (stop - start - (count - 1) * 0.6) / 2
        for index in range(count):
            along = start + offset + index * 0.6
            x, y = (along, fixed + middle) if horizontal else (fixed + middle, along)
            centred_square(cell, LICON, x, y, 0.085)


FINGERS = 8
FINGER_WIDTH = 5.0
GATE = 0.15
REGION = 0.5  # source or drain between two gates


def footer():
    cell = gdstk.Cell("denlog_footer")
    diff_left, diff_bottom = 2.2, 1.6
    diff_right = diff_left + (FINGERS + 1) * REGION + FINGERS * GATE
    diff_top = diff_bottom + FINGER_WIDTH
    ring_right, ring_top = diff_right + 1.11, diff_top + 1.71
    edge = ring_top + 0.125 + MARGIN + 0.015

    # FINGERS
    rect(cell, DIFF, diff_left, diff_bottom, diff_right, diff_top)
    rect(cell, NSDM, diff_left - 0.125, diff_bottom - 0.125, diff_right + 0.125, diff_top + 0.125)
    regions = [diff_left + REGION / 2 + index * (REGION + GATE) for index in range(FINGERS + 1)]
    bar_bottom, bar_top = diff_bottom - 0.6, diff_bottom - 0.27
    for x in regions[:-1]:
        rect(cell, POLY, x + REGION / 2, bar_bottom, x + REGION / 2 + GATE, diff_top + 0.15)

    # GATE BAR, CONTACTED LEFT OF THE DEVICE
    foot_x, foot_y = 1.3, (bar_bottom + bar_top) / 2
    rect(cell, POLY, foot_x, bar_bottom, regions[-1] - REGION / 2, bar_top)
    gate_contact(cell, foot_x, foot_y)
    centred_square(cell, NPC, foot_x, foot_y, 0.185)
    rect(cell, MET1, foot_x - 0.16, foot_y, foot_x + 0.16, 4.0)
    pin(cell, "FOOT", MET1, foot_x - 0.16, 3.0, foot_x + 0.16, 4.0)

    # STRAPS, DRAINS UP AND SOURCES DOWN
    licons = int((FINGER_WIDTH - 0.37) / 0.34) + 1
    first = diff_bottom + (FINGER_WIDTH - (licons - 1) * 0.34) / 2
    strap_bottom, strap_top = first - 0.165, first + (licons - 1) * 0.34 + 0.165
    mcons = int((strap_top - strap_bottom - 0.17) / 0.36) + 1
    first_mcon = (strap_bottom + strap_top) / 2 - (mcons - 1) * 0.18
    bus_bottom, bus_top = diff_top + 0.4, diff_top + 0.9
    for index, x in enumerate(regions):
        rect(cell, LI1, x - 0.085, strap_bottom, x + 0.085, strap_top)
        for row in range(licons):
            centred_square(cell, LICON, x, first + row * 0.34, 0.085)
        for row in range(mcons):
            centred_square(cell, MCON, x, first_mcon + row * 0.36, 0.085)
        if index % 2:
            rect(cell, MET1, x - 0.145, strap_bottom, x + 0.145, bus_top)
        else:
            rect(cell, MET1, x - 0.145, 0.125, x + 0.145, strap_top)

    # BOT STUB ON THE TOP EDGE
    rect(cell, MET1, regions[1] - 0.145, bus_bottom, regions[-2] + 0.145, bus_top)
    middle = (diff_left + diff_right) / 2
    rect(cell, MET1, middle - 1.2, bus_bottom, middle + 1.2, edge)
    pin(cell, "BOT", MET1, middle - 1.2, edge - 0.5, middle + 1.2, edge)

    # GUARD RING AND VSS
    ptap_ring(cell, 0.125, 0.125, ring_right, ring_top)
    rect(cell, MET1, 0.125, 0.125, ring_right, 0.535)
    for index in range(int((ring_right - 0.4) / 0.5) + 1):
        centred_square(cell, MCON, 0.33 + index * 0.5, 0.33, 0.085)
    pin(cell, "VSS", MET1, ring_right - 1.0, 0.125, ring_right - 0.2, 0.535)
    return cell


SWITCH_WIDTH = 0.84
SPAN = 0.6  # drain to shared source
LEVEL_STEP = 3.0
SELECT_WIDTH = 0.32


def switch_contact(cell, x, y):
    middle = x + SWITCH_WIDTH / 2
    rect(cell, LI1, middle - 0.345, y - 0.085, middle + 0.345, y + 0.085)
    for offset in (-0.18, 0.18):
        centred_square(cell, LICON, middle + offset, y, 0.085)
        centred_square(cell, MCON, middle + offset, y, 0.085)
    rect(cell, MET1, middle - 0.325, y - 0.15, middle + 0.325, y + 0.15)


def switch_pair(cell, x, centre, lower_select, upper_select):
    rect(cell, DIFF, x, centre - SPAN - 0.145, x + SWITCH_WIDTH, centre + SPAN + 0.145)
    for y in (centre - SPAN, centre, centre + SPAN):
        switch_contact(cell, x, y)

    # Each gate bends away from the source and is contacted two spans out, in the gap between
    # pairs, so that the source can leave on met1 between the two gates.
    for sign, column in ((-1, lower_select), (1, upper_select)):
        gate = centre + sign * SPAN / 2
        contact = centre + sign * 2 * SPAN
        rect(cell, POLY, x - 0.13, gate - 0.075, column + 0.075, gate + 0.075)
        rect(cell, POLY, column - 0.075, min(gate, contact), column + 0.075, max(gate, contact))
        gate_contact(cell, column, contact, via=True)
        rect(cell, NPC, lower_select - 0.185, contact - 0.185, upper_select + 0.185, contact + 0.185)


def tree():
    cell = gdstk.Cell("denlog_tree")
    levels = 5
    first_strip = 2.0
    inputs = [FIRST + k * PITCH for k in range(TAPS + 1)]
    ring_left, ring_bottom = 0.8, 0.45
    ring_right = first_strip + (levels - 1) * LEVEL_STEP + 2.81
    ring_top = inputs[-1] + 1.95
    selects = []

    # INPUTS FROM THE LADDER
    rect(cell, LI1, ring_left + 0.2, FIRST - 0.085, first_strip + 0.1, FIRST + 0.085)  # input 0 on the ring
    for k, y in enumerate(inputs[1:], 1):
        rect(cell, MET1, 0, y - 0.15, first_strip + 0.1, y + 0.15)
        pin(cell, f"T{k}", MET1, 0, y - 0.15, 0.4, y + 0.15)

    # LEVELS C0 TO C4
    for level in range(levels):
        x = first_strip + level * LEVEL_STEP
        lower_select, upper_select = x + 1.1, x + 1.7
        jog = x - 0.6
        exit_right = jog + LEVEL_STEP + 0.15 if level < levels - 1 else ring_right + 0.6
        outputs = []
        for low, high in zip(inputs[::2], inputs[1::2]):
            centre = (low + high) / 2
            for start, drain in ((low, centre - SPAN), (high, centre + SPAN)):
                if abs(start - drain) > 0.001:
                    rect(cell, MET1, jog - 0.15, min(start, drain) - 0.15, jog + 0.15, max(start, drain) + 0.15)
                    rect(cell, MET1, jog - 0.15, drain - 0.15, x + 0.1, drain + 0.15)
            switch_pair(cell, x, centre, lower_select, upper_select)
            rect(cell, MET1, x + 0.1, centre - 0.15, exit_right, centre + 0.15)
            outputs.append(centre)
        selects.append((f"SB{level}", lower_select, outputs[-1] - 2 * SPAN))
        selects.append((f"S{level}", upper_select, outputs[-1] + 2 * SPAN))
        inputs = outputs
    rect(cell, NSDM, first_strip - 0.3, FIRST - 0.27, x + 1.0, ring_top - 0.9)

    # SELECT LINES FROM THE BOTTOM EDGE
    half = SELECT_WIDTH / 2
    for name, column, top in selects:
        rect(cell, MET2, column - half, 0, column + half, top + half)
        pin(cell, name, MET2, column - half, 0, column + half, 0.4)

    pin(cell, "WL", MET1, ring_right + 0.2, inputs[0] - 0.15, ring_right + 0.6, inputs[0] + 0.15)

    # GUARD RING AND VSS
    ptap_ring(cell, ring_left, ring_bottom, ring_right, ring_top)
    pad = ring_right - 0.205
    rect(cell, MET1, pad - 0.16, 1.0, pad + 0.16, 3.0)
    for row in range(5):
        centred_square(cell, MCON, pad, 1.2 + row * 0.36, 0.085)
    pin(cell, "VSS", MET1, pad - 0.16, 1.5, pad + 0.16, 2.5)
    return cell


# CORE

def pin_box(cell, net):
    return pin_shape(cell, net).bounding_box()


def pin_shape(cell, net):
    for label in cell.labels:
        if label.text != net:
            continue
        for polygon in cell.polygons:
            if (polygon.layer, polygon.datatype) in PIN.values() and polygon.contain(label.origin):
                return polygon
    raise ValueError(f"{cell.name} has no pin {net}")


CORE_PORTS = {"denlog_ladder": ["VREF", "T1", "VSS"], "denlog_footer": ["FOOT", "VSS"],
              "denlog_tree": ["WL", "S0", "SB0", "S1", "SB1", "S2", "SB2", "S3", "SB3", "S4", "SB4", "VSS"]}


def core(ladder_cell, footer_cell, tree_cell):
    """Ladder at the origin, the tree against its taps and the footer under its BOT pin."""
    cell = gdstk.Cell("denlog_core")
    (_, _), (tap_right, tap_top) = pin_box(ladder_cell, "T1")
    (drain_left, _), (_, drain_top) = pin_box(tree_cell, "T1")
    (bottom_left, bottom_low), (bottom_right, _) = pin_box(ladder_cell, "BOT")
    (foot_left, _), (foot_right, foot_high) = pin_box(footer_cell, "BOT")
    places = {ladder_cell: (0, 0),
              tree_cell: (snap(tap_right - drain_left), snap(tap_top - drain_top)),
              footer_cell: (snap((bottom_left + bottom_right - foot_left - foot_right) / 2),
                            snap(bottom_low - foot_high))}

    # PLACEMENT AND PORTS
    for leaf, (dx, dy) in places.items():
        cell.add(gdstk.Reference(leaf, (dx, dy)))
        for net in CORE_PORTS[leaf.name]:
            shape = pin_shape(leaf, net)
            layer = next(metal for metal, marker in PIN.items()
                         if marker == (shape.layer, shape.datatype))
            (x0, y0), (x1, y1) = shape.bounding_box()
            pin(cell, net, layer, x0 + dx, y0 + dy, x1 + dx, y1 + dy)
    return cell


def main(folder):
    os.makedirs(folder, exist_ok=True)
    ladder_cell, straps, _ = ladder_layout()
    leaves = [ladder_cell, footer(), tree()]
    for leaf in leaves:
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(leaf)
        library.write_gds(os.path.join(folder, f"{leaf.name}.gds"))
    write_straps(folder, straps)

    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(core(*leaves), *leaves)
    library.write_gds(os.path.join(folder, "denlog_core.gds"))


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds")
