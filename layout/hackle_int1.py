#!/usr/bin/env python3
"""hackle_int1 layout: writes build/gds/hackle_int1.gds with klayout.db."""

import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "gds" / "hackle_int1.gds"

LAYERS = {"nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
          "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20), "li": (67, 20), "mcon": (67, 44),
          "m1": (68, 20), "via": (68, 44), "m2": (69, 20), "via2": (69, 44), "m3": (70, 20),
          "via3": (70, 44), "m4": (71, 20), "capm": (89, 44), "m4_label": (71, 5)}

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("hackle_int1")


def nm(value):
    return int(round(value * 200)) * 5


def rect(layer, x1, y1, x2, y2):
    top.shapes(layout.layer(*LAYERS[layer])).insert(db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2))))


def cuts(length, size, pitch, margin):
    """Offsets of a row of cuts, centred in length."""
    count = max(1, int((length - 2 * margin - size) / pitch) + 1)
    first = (length - size - (count - 1) * pitch) / 2
    return [first + i * pitch for i in range(count)]


# schematic ports, sizes and nets
devices = {}
for line in (ROOT / "ip" / "hackle_int1.spice").read_text().splitlines():
    words = line.split("$")[0].split()
    if words[:1] == [".subckt"]:
        PORTS = words[2:]
    if words and words[0].startswith("x"):
        params = dict(word.split("=") for word in words if "=" in word)
        nets = [word for word in words[1:] if "=" not in word]
        devices[words[0]] = (nets[:-1], nets[-1], {key: float(value) for key, value in params.items()})

# contact stripe, gate bar and cut sizes (um)
STRIPE = 0.36
BAR_GAP = 0.4
BAR = 0.35
PAD = 0.25
RAIL = 1.7
TRACK = 0.6
SPINE = 0.8


def stripe(x, y, height, net, reach):
    """Diffusion contacts up to met1, which rises to the net's track."""
    offsets = cuts(height, 0.17, 0.36, 0.06)
    for offset in offsets:
        rect("licon", x + 0.095, y + offset, x + 0.265, y + offset + 0.17)
        rect("mcon", x + 0.095, y + offset, x + 0.265, y + offset + 0.17)
    rect("li", x + 0.095, y + offsets[0] - 0.08, x + 0.265, y + offsets[-1] + 0.25)
    rect("m1", x + 0.05, y + offsets[0] - 0.06, x + 0.31, reach[net])
    return (net, x + 0.18, "m1")


def gate_pad(x, y, net, reach):
    rect("poly", x - 0.05, y - 0.09, x + 0.22, y + 0.26)
    rect("licon", x, y, x + 0.17, y + 0.17)
    rect("npc", x - 0.1, y - 0.1, x + 0.27, y + 0.27)
    rect("li", x - 0.08, y - 0.08, x + 0.25, y + 0.25)
    rect("mcon", x, y, x + 0.17, y + 0.17)
    rect("m1", x - 0.045, y - 0.06, x + 0.215, reach[net])
    return (net, x + 0.085, "m1")


def mos(x, y, kind, length, width, segments, reach, dummies=False):
    """Fingers over one or more diffusions; a second gate net gets a bar below."""
    drops, fingers, cursor = [], {}, x
    for segment in segments:
        start = cursor
        for index, net in enumerate(segment):
            if index % 2 == 0:
                drops.append(stripe(cursor, y, width, net, reach))
                cursor += STRIPE
            else:
                fingers.setdefault(net, []).append(cursor)
                cursor += length
        rect("diff", start, y, cursor, y + width)
        cursor += 0.5
    end = cursor - 0.5
    rect("nsdm" if kind == "n" else "psdm", x - 0.125, y - 0.125, end + 0.125, y + width + 0.125)
    left, right = x - PAD - 0.17, end + PAD
    if dummies:
        rect("poly", x - 0.3 - length, y - 0.13, x - 0.3, y + width + 0.13)
        rect("poly", end + 0.3, y - 0.13, end + 0.3 + length, y + width + 0.13)
        left, right = left - 0.3 - length - 0.1, right + 0.3 + length + 0.1
    for side, (net, xs) in enumerate(fingers.items()):
        if side == 0:
            y1, pad = y + width + BAR_GAP, right
        else:
            y1, pad = y - BAR_GAP - BAR, left
        for xf in xs:
            rect("poly", xf, min(y - 0.13, y1), xf + length, max(y + width + 0.13, y1 + BAR) if side == 0 else y + width + 0.13)
        rect("poly", min(xs[0], pad), y1, max(xs[-1] + length, pad + 0.17), y1 + BAR)
        drops.append(gate_pad(pad, y1 + (BAR - 0.17) / 2, net, reach))
    return drops, min(x, left - 0.1), max(end, right + 0.27)


def tap(x, y, kind, net, reach):
    """Body contact joined to the tap rail below the row."""
    height = 1.5
    drop = stripe(x, y, height, net, reach)
    rect("tap", x, y - RAIL, x + STRIPE, y + height)
    rect("li", x + 0.095, y - RAIL + 0.3, x + 0.265, y + 0.5)
    rect("psdm" if kind == "n" else "nsdm", x - 0.125, y - RAIL - 0.125, x + STRIPE + 0.125, y + height + 0.125)
    return [drop], x, x + STRIPE


def rail(x1, x2, y, kind):
    """A tap strip under a row, so that every diffusion lies within latch-up distance of a tap."""
    rect("tap", x1, y, x2, y + 0.5)
    for offset in cuts(x2 - x1, 0.17, 0.36, 0.06):
        rect("licon", x1 + offset, y + 0.165, x1 + offset + 0.17, y + 0.335)
    rect("li", x1 + 0.06, y + 0.085, x2 - 0.06, y + 0.415)
    rect("psdm" if kind == "n" else "nsdm", x1 - 0.125, y - 0.125, x2 + 0.125, y + 0.625)


def mim(x, y, size):
    """A cap_mim_m3_1 with its plate corner at (x, y); the top plate is reached on met4 along its upper edge."""
    rect("m3", x, y, x + size + 0.28, y + size + 0.28)
    rect("capm", x + 0.14, y + 0.14, x + size + 0.14, y + size + 0.14)
    rows = cuts(size, 0.2, 0.4, 0.14)[-2:]
    for ox in cuts(size, 0.2, 0.4, 0.14):
        for oy in rows:
            rect("via3", x + 0.14 + ox, y + 0.14 + oy, x + 0.34 + ox, y + 0.34 + oy)
    rect("m4", x + 0.14, y + 0.14 + rows[0] - 0.065, x + size + 0.14, y + 0.34 + rows[-1] + 0.065)
    return y + 0.14 + rows[0]


def capacitor(x, y, name, reach):
    """A MIM of the schematic with its plates brought up to the channel: bottom on met3, top on met4."""
    (top_net, bottom_net), _, params = devices[name]
    size = params["w"]
    via_y = mim(x, y, size)
    right = x + size + 0.28
    rect("m3", x + 0.3, y + size, x + 0.8, reach[bottom_net] + 0.1)
    rect("m4", right - 1.05, via_y, right - 0.55, reach[top_net] + 0.1)
    return [(bottom_net, x + 0.55, "m3"), (top_net, right - 0.8, "m4")], x, right


def via_stack(x, y, low, high):
    """Cuts from met(low) up to met(high) at (x, y), with a met3 landing between."""
    for level in range(low, high):
        cut, size = (("via", 0.15), ("via2", 0.2), ("via3", 0.2))[level - 1]
        rect(cut, x - size / 2, y - size / 2, x + size / 2, y + size / 2)
    if low < 3 < high:
        rect("m3", x - 0.25, y - 0.25, x + 0.25, y + 0.25)


def single(name):
    """Element of a plain device: stripes alternate source and drain."""
    (drain, gate, source, body), model, params = devices[name]
    count = int(params.get("nf", 1))
    nets = [source if i % 2 == 0 else drain for i in range(count + 1)]
    segment = [item for pair in zip(nets, [gate] * count + [None]) for item in pair][:-1]
    return ("mos", params["l"], params["w"] / count, [segment], name)


def interleave(source, units, order):
    """One diffusion of two-finger units sharing a source, in the given order."""
    segment = [source]
    for letter in order:
        gate, drain = units[letter]
        segment += [gate, drain, gate, source]
    return segment


# OTA matched groups, sized from the schematic
def finger(name):
    """Length and finger width of a device of the schematic."""
    params = devices[name][2]
    return params["l"], params["w"] / params["nf"]


def twins(name_a, name_b):
    """Length, finger width and two-finger units of a matched pair of devices."""
    if finger(name_a) != finger(name_b) or devices[name_a][2]["nf"] != devices[name_b][2]["nf"]:
        sys.exit(f"layout: {name_a} and {name_b} are not drawn alike")
    length, width = finger(name_a)
    return length, width, int(devices[name_a][2]["nf"]) // 2


def centroid(units):
    """ABBA order of two devices with the given units each; an odd count ends AB."""
    return "abba" * (units // 2) + "ab" * (units % 2)


def cascodes(name, bias, drains, sources):
    """Cascode pair in mirrored diffusions, each device a two-finger unit per diffusion."""
    length, width, units = twins(name + "_p", name + "_n")
    (drain_p, drain_n), (source_p, source_n) = drains, sources
    unit_p, unit_n = [source_p, bias, drain_p, bias, source_p], [source_n, bias, drain_n, bias, source_n]
    if units == 1:
        segments = [[drain_p, bias, source_p], [source_n, bias, drain_n, bias, source_n], [source_p, bias, drain_p]]
    else:
        segments = [unit_p if letter == "a" else unit_n for letter in centroid(units)]
    return ("mos", length, width, segments, name)


length, width, units = twins("xmin_p", "xmin_n")
pair_in = ("mos", length, width, [interleave("tail", {"a": ("vx_p", "fold_p"), "b": ("vx_n", "fold_n")}, centroid(units))], "pair", True)
length, width, units = twins("xmtail", "xmtcm")
tails = ("mos", length, width, [interleave("vssa", {"a": ("ibias", "tail"), "b": ("cmc", "tail")}, centroid(units))], "tails", True)
length, width, units = twins("xmtop_p", "xmtop_n")
pair_top = ("mos", length, width, [interleave("vdda", {"a": ("vbp", "fold_p"), "b": ("vbp", "fold_n")}, centroid(units))], "tops")
length, width, units = twins("xmsink_p", "xmsink_n")
pair_sink = ("mos", length, width, [interleave("vssa", {"a": ("vbn", "sink_p"), "b": ("vbn", "sink_n")}, centroid(units))], "sinks")
pair_nc = cascodes("xmnc", "vbnc", ("oa_p", "oa_n"), ("sink_p", "sink_n"))
pair_pc = cascodes("xmpc", "vbpc", ("oa_p", "oa_n"), ("fold_p", "fold_n"))

CMFB = ["xsrpo", "xsrpc", "xsspo", "xsspc", "xsrno", "xsrnc", "xssno", "xssnc"]
CMFB_GATES = ["xsrpo", "xsspo", "xsrno", "xssno"]
TAP_N, TAP_P = ("tap", "vssa"), ("tap", "vdda")
GATING_N = ["xgdn_a", "xgdn_b", "xgdn_c", "xgbn_a", "xgbn_b", "xgbn_c", "xgin_d", "xgin_b", "xgrn"]
GATING_P = ["xgdp_a", "xgdp_b", "xgdp_c", "xgbp_a", "xgbp_b", "xgbp_c", "xgip_d", "xgip_b", "xgrp"]


def devices_of(names):
    return [single(name) for name in names]


def bootstrap(side):
    """The bootstrapped input switch of one side with its capacitor, so that its boosted nodes stay short."""
    names = ["xsw", "xbbot", "xboff", "xbcas", "xbin", "xbqg", "xbqs"]
    return [("n", None, [TAP_N] + devices_of([f"{name}_{side}" for name in names]) + [TAP_N]),
            ("p", f"by_{side}", [("tap", f"by_{side}"), single(f"xbchg_{side}"), single(f"xbtop_{side}")]),
            ("p", "vdda", [TAP_P, single(f"xbqup_{side}")]),
            ("c", None, [("cap", f"xbcap_{side}")])]


# rows, bottom to top, each a list of groups: n (substrate), p (n-well of a net) or c (MIM)
ROWS = [
    [("n", None, [TAP_N, single("xmb_in"), tails, pair_in, TAP_N])],
    [("p", "vdda", [TAP_P, single("xmbp_p"), single("xmbn_p"), single("xmbnc_p"), single("xmbpc_p"), pair_top, pair_pc, TAP_P])],
    [("n", None, [TAP_N, single("xmbp_n"), single("xmbpc_n"), single("xmbnc_n"), single("xmbn_n"), single("xmbnx"), pair_sink, pair_nc, TAP_N])],
    [("n", None, [TAP_N] + devices_of(name + "_n" for name in CMFB) + [TAP_N]),
     ("p", "vdda", [TAP_P] + devices_of(name + "_p" for name in CMFB_GATES) + [TAP_P]),
     ("c", None, [("cap", name) for name in ("xccp", "xccn", "xcrp", "xcrn")])],
    [("n", None, [TAP_N] + devices_of(GATING_N) + devices_of(["xsrefn_p", "xsrefn_n"]) + [TAP_N]),
     ("p", "vdda", [TAP_P] + devices_of(GATING_P + ["xsrefp_p", "xsrefp_n"]) + [TAP_P])],
    [("n", None, [TAP_N] + devices_of(["xrst_pn", "xrst_nn"]) + [TAP_N]),
     ("p", "vdda", [TAP_P] + devices_of(["xstop1_p", "xstop2_p", "xrst_pp", "xrst_np", "xstop2_n", "xstop1_n"]) + [TAP_P])],
    bootstrap("p"),
    bootstrap("n"),
]
ARRAY_NETS = {"sp": ("tp_p", "bp_p"), "sn": ("tp_n", "bp_n"), "ip": ("vx_p", "outp"), "in": ("vx_n", "outn")}
# Capacitor spines, array lines and columns run in mirrored p/n order, so that
# each side couples to its own nets and the two sides see the same wiring.
CAP_SPINES = ["vssa", "bp_p", "outp", "tp_p", "vx_p", "vx_n", "tp_n", "outn", "bp_n"]


def element_nets(element):
    if element[0] == "mos":
        return [net for segment in element[3] for net in segment[0::2]] + [net for segment in element[3] for net in segment[1::2]]
    if element[0] == "tap":
        return [element[1]]
    (top_net, bottom_net), _, _ = devices[element[1]]
    return [bottom_net, top_net]


def flat(row):
    return [(kind, well, element) for kind, well, elements in row for element in elements]


# tracks: one per net of each row, in order of first use
SENSITIVE = ["cmc", "crp_c", "crn_c"]
QUIET = ["vssa", "ibias", "vcm", "vdda"]
channels = []
for row in ROWS:
    nets = []
    for _, _, element in flat(row):
        for net in element_nets(element):
            if net not in nets:
                nets.append(net)
    # The CMFB's own nodes set the output common mode through every fF they couple
    # to clocks or outputs, so their tracks come first, each between two quiet nets.
    sensitive = [net for net in SENSITIVE if net in nets]
    quiet = [net for net in QUIET if net in nets]
    head = [net for pair in zip(quiet, sensitive) for net in pair] + quiet[len(sensitive):len(sensitive) + 1]
    channels.append(head + [net for net in nets if net not in head])
use = {}
for index, nets in enumerate(channels):
    for net in nets:
        use.setdefault(net, set()).add(index)
for net in [net for pair in ARRAY_NETS.values() for net in pair] + ["vssa"]:
    use.setdefault(net, set()).add("array")
spined = [net for net in use if net not in CAP_SPINES and (net in PORTS or len(use[net]) > 1)]
spined += [net for net in PORTS if net not in use and net not in spined]
spined += CAP_SPINES
spined.remove("cmc")
spined.insert(0, "cmc")



def left_margin(element):
    if element[0] != "mos":
        return 0.0
    gates = {net for segment in element[3] for net in segment[1::2]}
    margin = PAD + 0.32 if len(gates) > 1 else 0.0
    return margin + (0.4 + element[1] if len(element) > 5 and element[5] else 0.0)


def draw(element, x, y, kind, reach):
    if element[0] == "mos":
        return mos(x, y, kind, element[1], element[2], element[3], reach, len(element) > 5 and element[5])
    if element[0] == "tap":
        return tap(x, y, kind, element[1], reach)
    return capacitor(x, y, element[1], reach)


def clearance(element):
    """Height from the row's diffusion edge to its first track."""
    if element[0] == "cap":
        return devices[element[1]][2]["w"] + 0.28 + 1.45
    return (1.5 if element[0] == "tap" else element[2]) + BAR_GAP + BAR + 0.8


# device rows, each with a channel of met2 tracks above it
row_y, tracks, pads, row_right = 0.0, [], [], 0.0
for row, nets in zip(ROWS, channels):
    base = row_y + 2.0
    first_track = base + max(clearance(element) for _, _, element in flat(row))
    track_y = {net: first_track + index * TRACK for index, net in enumerate(nets)}
    reach = {net: y + 0.16 for net, y in track_y.items()}
    drops, cursor = [], 0.5
    for kind, well, elements in row:
        start = cursor
        for element in elements:
            found, low, high = draw(element, cursor + left_margin(element), base, kind, reach)
            drops += found
            cursor = high + (2.0 if kind == "c" else 1.0)
        if kind != "c":
            rail(start, cursor - 1.0, base - RAIL, kind)
        if kind == "p":
            top_edge = max(clearance(element) for element in elements) - 0.6
            rect("nwell", start - 0.6, base - RAIL - 0.6, cursor - 0.4, base + top_edge)
        cursor += 2.0
    row_right = max(row_right, cursor)
    for net, x, layer in drops:
        via_stack(x, track_y[net], {"m1": 1, "m3": 2, "m4": 2}[layer], {"m1": 2, "m3": 3, "m4": 4}[layer])
        if layer == "m4":
            pads.append((x, track_y[net]))
    for net in nets:
        xs = [x for name, x, _ in drops if name == net]
        tracks.append((net, min(xs), max(xs), track_y[net]))
    row_y = first_track + len(nets) * TRACK + 0.6

# spines: one met4 line a net, right of the rows
spine_x0 = row_right + 1.5
spine_x = {net: spine_x0 + index * SPINE for index, net in enumerate(spined)}
spine_span = {}
for net, x1, x2, y in tracks:
    if net in spine_x:
        x2 = spine_x[net]
        via_stack(x2, y, 2, 4)
        pads.append((x2, y))
        spine_span.setdefault(net, []).append(y)
    rect("m2", x1 - 0.3, y - 0.15, x2 + 0.3, y + 0.15)

# MIM array: Cs1 and Ci1 of both sides in 2 x 2 common-centroid quads, in a ring of dummies
UNIT, COLUMNS, ROWS_A = 11.0, 10, 8
PLATE = UNIT + 0.28
COLUMN_GAP, ROW_GAP = 3.6, 5.2
TOP_SLOTS = ["tp_p", "vx_p", "vx_n", "tp_n"]
BOTTOM_SLOTS = ["bp_p", "outp", "outn", "bp_n"]


def kind_at(row, column):
    """Array letter of an active unit: quads [p n; n p], Cs1 in the two centre quads."""
    quad_row, quad_column = (row - 1) // 2, (column - 1) // 2
    side = "p" if (row - 1) % 2 == (column - 1) % 2 else "n"
    return ("s" if quad_row == 1 and quad_column in (1, 2) else "i") + side


units = {}
for row in range(ROWS_A):
    for column in range(COLUMNS):
        dummy = row in (0, ROWS_A - 1) or column in (0, COLUMNS - 1)
        units[row, column] = None if dummy else kind_at(row, column)

# The array is raised until none of its met3 lines into the spines passes a landing pad there.
array_x = spine_x0 + len(spined) * SPINE + 2.0
leaving = [(net, 4.2 + row * (PLATE + ROW_GAP) + PLATE + 1.4 + TOP_SLOTS.index(net) * 0.8, 0.2)
           for (row, column), letter in units.items() if letter for net in [ARRAY_NETS[letter][0]]]
leaving += [(net, 0.4 + index * 0.8, 0.2) for index, net in enumerate(BOTTOM_SLOTS)] + [("vssa", 9.8, 0.3)]
array_y = 0.0
while any(x > spine_x[net] - 1.0 and abs(y - array_y - line) < half + 0.6 for net, line, half in leaving for x, y in pads):
    array_y += 0.05
row_lines, column_lines = {}, {}
for (row, column), letter in units.items():
    x = array_x + column * (PLATE + COLUMN_GAP)
    y = array_y + 4.2 + row * (PLATE + ROW_GAP)
    if letter is None:
        # dummy: plates tied together on a tab, and to the next dummies on met4
        via_y = mim(x, y, UNIT)
        rect("m3", x + PLATE - 0.1, y + 10.14, x + PLATE + 0.9, y + 11.14)
        via_stack(x + PLATE + 0.45, y + 10.64, 3, 4)
        rect("m4", x + PLATE - 0.2, y + 10.3, x + PLATE + 0.7, y + 10.98)
        if units.get((row, column + 1), 0) is None:
            rect("m4", x + PLATE - 0.2, via_y - 0.065, x + PLATE + COLUMN_GAP + 0.2, via_y + 0.465)
        if units.get((row + 1, column), 0) is None:
            rect("m4", x + PLATE / 2 - 0.5, via_y, x + PLATE / 2 + 0.5, via_y + PLATE + ROW_GAP + 0.4)
        continue
    # active unit: top plate up to its row line, bottom plate left to its column line
    top_net, bottom_net = ARRAY_NETS[letter]
    via_y = mim(x, y, UNIT)
    line_y = y + PLATE + 1.4 + TOP_SLOTS.index(top_net) * 0.8
    rect("m4", x + PLATE / 2 - 0.3, via_y, x + PLATE / 2 + 0.3, line_y + 0.165)
    via_stack(x + PLATE / 2, line_y, 3, 4)
    row_lines.setdefault((top_net, line_y), []).append(x + PLATE / 2)
    line_x = x - COLUMN_GAP + 1.45 + BOTTOM_SLOTS.index(bottom_net) * 0.6
    rect("m3", line_x - 0.25, y + 2.0, x + 0.1, y + 2.6)
    via_stack(line_x, y + 2.3, 2, 3)
    column_lines.setdefault((bottom_net, line_x), []).append(y + 2.3)

# array lines into the spines, and the dummy ring to vssa
for (net, y), xs in row_lines.items():
    rect("m3", spine_x[net] - 0.25, y - 0.2, max(xs) + 0.3, y + 0.2)
    via_stack(spine_x[net], y, 3, 4)
    spine_span.setdefault(net, []).append(y)
collector_y = {net: array_y + 0.4 + index * 0.8 for index, net in enumerate(BOTTOM_SLOTS)}
for (net, x), ys in column_lines.items():
    rect("m2", x - 0.15, collector_y[net] - 0.2, x + 0.15, max(ys) + 0.25)
    via_stack(x, collector_y[net], 2, 3)
for net, y in collector_y.items():
    right = max(x for (name, x) in column_lines if name == net)
    rect("m3", spine_x[net] - 0.25, y - 0.2, right + 0.25, y + 0.2)
    via_stack(spine_x[net], y, 3, 4)
    spine_span.setdefault(net, []).append(y)
tie_y = array_y + 4.2 + 5.6
rect("m3", spine_x["vssa"] - 0.25, tie_y - 0.3, array_x + 0.1, tie_y + 0.3)
via_stack(spine_x["vssa"], tie_y, 3, 4)
spine_span["vssa"].append(tie_y)

# spines and port labels
label_y = max(max(ys) for ys in spine_span.values()) + 1.0
for net, x in spine_x.items():
    ys = spine_span.get(net, [label_y - 2.0])
    upper = label_y if net in PORTS else max(ys) + 0.4
    rect("m4", x - 0.2, min(ys) - 0.4, x + 0.2, upper)
    if net in PORTS:
        top.shapes(layout.layer(*LAYERS["m4_label"])).insert(db.Text(net, db.Trans(nm(x), nm(label_y - 0.3))))

OUT.parent.mkdir(parents=True, exist_ok=True)
layout.write(str(OUT))
box = top.dbbox()
print(f"hackle_int1: {box.width():.1f} x {box.height():.1f} um, {box.width() * box.height():.0f} um2")
