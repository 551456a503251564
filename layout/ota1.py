import itertools
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from arrays import poly_resistor  # noqa: E402
from devices import (Canvas, TRACK, guard_ring, mim, mos_row, row_height, snap, tap_strip,  # noqa: E402
                     via, wire)

NFET = "sky130_fd_pr__nfet_01v8"
NFET_LVT = "sky130_fd_pr__nfet_01v8_lvt"
PFET_LVT = "sky130_fd_pr__pfet_01v8_lvt"

MIM = "sky130_fd_pr__cap_mim_m3_1"
RES = "sky130_fd_pr__res_high_po_0p69"

# the schematic gives no w for a kit resistor, whose model fixes it
RESISTOR_WIDTH = {RES: 0.69}

# name, model, w (total over the fingers), l, nf, as in circuits/legrim_ota1.spice;
# cmfb_n and cmfb_p stand for every switch of the cmfb transmission gates
SIZES = [
    ("xtail", NFET, 80, 2, 20),
    ("xinp", NFET, 100, 3, 10),
    ("xinm", NFET, 100, 3, 10),
    ("xncascp", NFET_LVT, 20, 0.5, 10),
    ("xncascm", NFET_LVT, 20, 0.5, 10),
    ("xpcascp", PFET_LVT, 120, 0.75, 10),
    ("xpcascm", PFET_LVT, 120, 0.75, 10),
    ("xloadp", PFET_LVT, 40, 0.5, 10),
    ("xloadm", PFET_LVT, 40, 0.5, 10),
    ("xdrivep", PFET_LVT, 24, 0.5, 24),
    ("xdrivem", PFET_LVT, 24, 0.5, 24),
    ("xsinkp", NFET, 48, 1, 24),
    ("xsinkm", NFET, 48, 1, 24),
    ("cmfb_n", NFET_LVT, 0.42, 0.15, 1),
    ("cmfb_p", PFET_LVT, 0.42, 0.35, 1),
    ("xccp", MIM, 47.28, 47.28, 1),
    ("xccm", MIM, 47.28, 47.28, 1),
    ("xsnubrp", RES, 0.69, 11.7, 1),
    ("xsnubrm", RES, 0.69, 11.7, 1),
    ("xsnubcp", MIM, 11.03, 11.03, 1),
    ("xsnubcm", MIM, 11.03, 11.03, 1),
    ("xsense1p", MIM, 4.85, 4.85, 1),
    ("xsense1m", MIM, 4.85, 4.85, 1),
    ("xrefresh1p", MIM, 4.85, 4.85, 1),
    ("xrefresh1m", MIM, 4.85, 4.85, 1),
    ("xsense2p", MIM, 10.46, 10.46, 1),
    ("xsense2m", MIM, 10.46, 10.46, 1),
    ("xrefresh2p", MIM, 10.46, 10.46, 1),
    ("xrefresh2m", MIM, 10.46, 10.46, 1),
]

# top plate (met4) first
CAPACITOR_NETS = {
    "xccp": ("cascp", "outp"), "xccm": ("cascm", "outm"),
    "xsense1p": ("s1p", "cmfb1"), "xsense1m": ("s1m", "cmfb1"),
    "xrefresh1p": ("top1p", "bottom1p"), "xrefresh1m": ("top1m", "bottom1m"),
    "xsense2p": ("outp", "cmfb2"), "xsense2m": ("outm", "cmfb2"),
    "xrefresh2p": ("top2p", "bottom2p"), "xrefresh2m": ("top2m", "bottom2m"),
    "xsnubcp": ("snubp", "snubm"), "xsnubcm": ("snubm", "snubp"),
}

# stage 1 end first
RESISTOR_NETS = {"xsnubrp": ("s1p", "snubp"), "xsnubrm": ("s1m", "snubm")}

# the Ahuja capacitors sit under the rings and the spine channels, the snubber above the p ring,
# the others in a column outside the channels
UNDER = {"xccp", "xccm"}
SNUBBER = {"xsnubcp", "xsnubcm"}

PORTS = ["inp", "inm", "outp", "outm", "cmfb1", "cmfb2", "p1", "p1b", "p2", "p2b",
         "vbn", "vcn", "vcp", "vbp", "vbl", "vrep", "vcmr", "vdd", "vss"]

# cmfb switch pairs: one diffusion each, a switch on each side of the shared node
SWITCH_LINES = [
    (["s1p", "top1p", "vrep"], ["s1m", "top1m", "vrep"]),
    (["cmfb1", "bottom1p", "vbp"], ["cmfb1", "bottom1m", "vbp"]),
    (["outp", "top2p", "vcmr"], ["outm", "top2m", "vcmr"]),
    (["cmfb2", "bottom2p", "vbl"], ["cmfb2", "bottom2m", "vbl"]),
]
RIGHT_NETS = {"inm", "cascm", "s1m", "loadm", "outm", "top1m", "bottom1m", "top2m", "bottom2m"}

# rows that each matched group is folded into
FOLDS = {"sink": 2, "tail": 2, "pair": 2, "load": 2, "drive": 1}

ROW_GAP = 0.6
STRIP_GAP = 1.61
TAP_REACH = 12.0
RING_GAP = 0.7
SPINE_PITCH = 1.0
# the cmfb nodes cross the block side by side, so they are kept apart
BRIDGE_PITCH = 5.0
# between the Ahuja plates, over 1.2 um of bottom plate spacing and 1.34 um of capm to other met3
UNDER_GAP = 1.55
# between the snubber plates, where the cross-coupling wires change level
SNUBBER_GAP = 3.0
# a bridge's centre to the edge of a capacitor plate, for met4 spacing
PLATE_CLEAR = 0.65
# poly_resistor's head, whose contacts centre 1.08 um in from the end
RESISTOR_HEAD = 2.08
HEAD_CONTACT = 1.08


def spine_rank(net):
    """the two cmfb nodes take the far ends of a channel, away from each other"""
    return ({"cmfb1": 0, "cmfb2": 2}.get(net, 1), net)


def size(name):
    for entry in SIZES:
        if entry[0] == name:
            return entry[1:]
    raise KeyError(name)


def matched(name):
    """the size of a p/m pair, which is drawn as one group"""
    if name.endswith("p") and name[:-1] + "m" in [entry[0] for entry in SIZES]:
        assert size(name) == size(name[:-1] + "m"), "%s and its twin differ" % name
    return size(name)


def centroid_rows(units, rows):
    """unit order (a or b) of two devices over rows, the closest centroids found"""
    per_row = 2 * units // rows
    assert per_row * rows == 2 * units, "units must fold evenly"
    cells = [(r, c) for r in range(rows) for c in range(per_row)]
    checker = [["a" if (r + c) % 2 == 0 else "b" for c in range(per_row)] for r in range(rows)]
    if len(cells) > 20:
        return checker
    best = None
    for chosen in itertools.combinations(range(len(cells)), units):
        inside = set(chosen)
        a = [cells[i] for i in chosen]
        b = [cells[i] for i in range(len(cells)) if i not in inside]
        spread = (abs(sum(c for _, c in a) - sum(c for _, c in b)) +
                  abs(sum(r for r, _ in a) - sum(r for r, _ in b))) / units
        repeats = sum(1 for r in range(rows) for c in range(per_row - 1)
                      if (cells.index((r, c)) in inside) == (cells.index((r, c + 1)) in inside))
        score = (round(spread, 6), repeats)
        if best is None or score < best[0]:
            best = (score, inside)
    return [["a" if cells.index((r, c)) in best[1] else "b" for c in range(per_row)]
            for r in range(rows)]


def interleave(shared, drain_a, drain_b, gate_a, gate_b, order, dummy_gate):
    """two devices of two-finger units on one diffusion in the given order, a dummy finger each end"""
    columns = [shared, shared]
    gates = [dummy_gate]
    for unit in order:
        drain, gate = (drain_a, gate_a) if unit == "a" else (drain_b, gate_b)
        columns += [drain, shared]
        gates += [gate, gate]
    columns.append(shared)
    gates.append(dummy_gate)
    return gates, columns


def single(source, drain, gate, fingers):
    columns = [source if k % 2 == 0 else drain for k in range(fingers + 1)]
    return [gate] * fingers, columns


class Builder:
    def __init__(self, canvas):
        self.canvas = canvas
        self.terminals = {}   # net: list of (side, y, x end)
        self.ring_taps = []   # (net, side, y, x end)

    def add_track(self, net, side, y, x_end):
        if net in ("vss", "vdd"):
            self.ring_taps.append((net, side, y, x_end))
        else:
            self.terminals.setdefault(net, []).append((side, y, x_end))

    def central(self, row):
        for net, tracks in row.tracks.items():
            for y, x1, x2 in tracks:
                side = "right" if net in RIGHT_NETS else "left"
                self.add_track(net, side, y, x1 if side == "left" else x2)

    def pair(self, left, right):
        shared = {}
        for net, tracks in left.tracks.items():
            for y, x1, x2 in tracks:
                match = [t for t in right.tracks.get(net, []) if abs(t[0] - y) < 1e-6]
                if match:
                    self.canvas.rect("met2", x2 - 0.1, y - TRACK / 2, match[0][1] + 0.1, y + TRACK / 2)
                    shared.setdefault(net, []).append(y)
                self.add_track(net, "left", y, x1)
        for net, tracks in right.tracks.items():
            for y, x1, x2 in tracks:
                if y in shared.get(net, []):
                    continue
                self.add_track(net, "right", y, x2)


def rows_of_ota():
    """row recipes from the size table: list of groups, each one central row or a left/right pair"""
    groups_n, groups_p = [], []

    def fingers(name):
        model, w, l, nf = matched(name)
        return model, w / nf, l, nf

    model, wf, l, nf = fingers("xsinkp")
    for order in centroid_rows(nf // 2, FOLDS["sink"]):
        gates, columns = interleave("vss", "outp", "outm", "cmfb2", "cmfb2", order, "vss")
        groups_n.append([(model, wf, l, gates, columns, {})])

    model, wf, l, nf = fingers("xtail")
    for part in range(FOLDS["tail"]):
        count = nf // FOLDS["tail"] + (1 if part < nf % FOLDS["tail"] else 0)
        gates, columns = single("vss", "tail", "vbn", count)
        gates = ["vss"] + gates + [columns[-1]]
        columns = ["vss"] + columns + [columns[-1]]
        groups_n.append([(model, wf, l, gates, columns, {"column_order": ["tail", "vss"]})])

    model, wf, l, nf = fingers("xinp")
    assert nf % 2 == 0, "the pair is drawn in two-finger units"
    for order in centroid_rows(nf // 2, FOLDS["pair"]):
        gates, columns = interleave("tail", "cascp", "cascm", "inp", "inm", order, "tail")
        groups_n.append([(model, wf, l, gates, columns, {"column_order": ["cascp", "cascm", "tail"]})])

    model, wf, l, nf = fingers("xncascp")
    left = single("cascp", "s1p", "vcn", nf)
    right = single("cascm", "s1m", "vcn", nf)
    groups_n.append([(model, wf, l, left[0], left[1], {"column_order": ["cascp", "s1p"]}),
                     (model, wf, l, right[0], right[1], {"column_order": ["cascm", "s1m"]})])

    # shared nets of a switch pair sit on the same track level so that one track serves both
    def levels(columns):
        if columns[0] in ("cmfb1", "cmfb2"):
            return [columns[1], columns[0], columns[2]]
        return list(columns)

    model, wf, l, nf = fingers("cmfb_n")
    for left, right in SWITCH_LINES:
        options = [{"sd": 0.45, "column_order": levels(side), "gate_order": ["p1", "p2"]}
                   for side in (left, right)]
        groups_n.append([(model, wf, l, ["p1", "p2"], left, options[0]),
                         (model, wf, l, ["p1", "p2"], right, options[1])])
    # one dummy gate takes back the charge that both cmfb1 switches release as phase 1 ends
    groups_n.append([(model, wf, l, ["p1b"], ["cmfb1", "cmfb1"], {})])

    model, wf, l, nf = fingers("cmfb_p")
    for left, right in SWITCH_LINES:
        options = [{"column_order": levels(side), "gate_order": ["p1b", "p2b"]} for side in (left, right)]
        groups_p.append([(model, wf, l, ["p1b", "p2b"], left, options[0]),
                         (model, wf, l, ["p1b", "p2b"], right, options[1])])
    groups_p.append([(model, wf, l, ["p1"], ["cmfb1", "cmfb1"], {})])

    model, wf, l, nf = fingers("xpcascp")
    left = single("loadp", "s1p", "vcp", nf)
    right = single("loadm", "s1m", "vcp", nf)
    groups_p.append([(model, wf, l, left[0], left[1], {"column_order": ["loadp", "s1p"]}),
                     (model, wf, l, right[0], right[1], {"column_order": ["loadm", "s1m"]})])

    model, wf, l, nf = fingers("xloadp")
    for order in centroid_rows(nf // 2, FOLDS["load"]):
        gates, columns = interleave("vdd", "loadp", "loadm", "cmfb1", "cmfb1", order, "vdd")
        groups_p.append([(model, wf, l, gates, columns, {})])

    model, wf, l, nf = fingers("xdrivep")
    for order in centroid_rows(nf // 2, FOLDS["drive"]):
        gates, columns = interleave("vdd", "outp", "outm", "s1p", "s1m", order, "vdd")
        groups_p.append([(model, wf, l, gates, columns, {})])
    return groups_n, groups_p


def row_width(recipe):
    model, wf, l, gates, columns, options = recipe
    sd = options.get("sd", 0.29)
    return len(columns) * sd + len(gates) * l


def place_groups(canvas, builder, groups, y_start, island_gap=3.0):
    """stack groups upwards from y_start with a tap strip between groups"""
    cursor = y_start
    extents = []
    strips = []
    last_tap = y_start
    for index, group in enumerate(groups):
        below = above = 0
        for model, wf, l, gates, columns, options in group:
            b, a = row_height(wf, columns, gates)
            below, above = max(below, b), max(above, a)
        if index and cursor + below + above - last_tap > TAP_REACH:
            strips.append(snap(cursor) / 1000)
            cursor += STRIP_GAP - ROW_GAP
            last_tap = cursor
        y0 = snap(cursor + below) / 1000
        if len(group) == 1:
            recipe = group[0]
            width = row_width(recipe)
            row = mos_row(canvas, recipe[0], snap(-width / 2) / 1000, y0, recipe[1], recipe[2],
                          recipe[3], recipe[4], **recipe[5])
            builder.central(row)
            extents.append(row.box)
        else:
            left_recipe, right_recipe = group
            width_left, width_right = row_width(left_recipe), row_width(right_recipe)
            left = mos_row(canvas, left_recipe[0], snap(-island_gap / 2 - width_left) / 1000, y0,
                           left_recipe[1], left_recipe[2], left_recipe[3], left_recipe[4], **left_recipe[5])
            right = mos_row(canvas, right_recipe[0], snap(island_gap / 2) / 1000, y0,
                            right_recipe[1], right_recipe[2], right_recipe[3], right_recipe[4],
                            **right_recipe[5])
            builder.pair(left, right)
            extents += [left.box, right.box]
        cursor = y0 + above + ROW_GAP
    return extents, cursor - ROW_GAP, strips


def draw_ota(layout, name="legrim_ota1"):
    cell = layout.create_cell(name)
    canvas = Canvas(layout, cell)
    builder = Builder(canvas)
    groups_n, groups_p = rows_of_ota()

    # transistors
    extents_n, top_n, strips_n = place_groups(canvas, builder, groups_n, 0.0)
    y_p = top_n + RING_GAP + 0.41 + 2.0 + 0.41 + RING_GAP + 0.2
    extents_p, top_p, strips_p = place_groups(canvas, builder, groups_p, y_p)
    half = max(max(abs(box[0]), abs(box[2])) for box in extents_n + extents_p) + RING_GAP
    half = snap(half) / 1000
    ring_n = guard_ring(canvas, "p", -half, -RING_GAP, half, snap(top_n + RING_GAP) / 1000)
    ring_p = guard_ring(canvas, "n", -half, snap(y_p - RING_GAP) / 1000, half, snap(top_p + RING_GAP) / 1000)
    for y in strips_n:
        tap_strip(canvas, "p", -half, half, y)
    for y in strips_p:
        tap_strip(canvas, "n", -half, half, y)

    # bulk and supply tracks end on the rings
    for net, side, y, x_end in builder.ring_taps:
        x_ring = -half - 0.205 if side == "left" else half + 0.205
        canvas.rect("met2", min(x_end, x_ring - 0.2), y - TRACK / 2, max(x_end, x_ring + 0.2), y + TRACK / 2)
        via(canvas, x_ring, y, "met1", "met2")

    # spine channels outside the rings, one spine for each net on each side
    nets = {"left": set(), "right": set()}
    for net, terminals in builder.terminals.items():
        for side, _, _ in terminals:
            nets[side].add(net)
    for name, model, width, length, _ in SIZES:
        if model == MIM and name not in SNUBBER:
            nets["left" if name.endswith("p") else "right"].update(CAPACITOR_NETS[name])
    spine_x = {}
    for k, net in enumerate(sorted(nets["left"], key=spine_rank)):
        spine_x[(net, "left")] = snap(-half - 1.41 - k * SPINE_PITCH) / 1000
    for k, net in enumerate(sorted(nets["right"], key=spine_rank)):
        spine_x[(net, "right")] = snap(half + 1.41 + k * SPINE_PITCH) / 1000
    outer = {"left": min(x for (_, side), x in spine_x.items() if side == "left"),
             "right": max(x for (_, side), x in spine_x.items() if side == "right")}

    # capacitors
    spans = {}
    tabs = []      # met4 tabs to a spine: net, side, y, x where the tab starts
    drops = []     # top plates under a channel: net, side, capacitor top
    for side, suffix in (("left", "p"), ("right", "m")):
        y = 0.0
        for cap, model, width, length, _ in SIZES:
            if model != MIM or not cap.endswith(suffix) or cap in SNUBBER:
                continue
            top_net, bottom_net = CAPACITOR_NETS[cap]
            if cap in UNDER:
                # The pair sits side by side with the right plate ending just past its channel, so
                # that it reaches no further over the integrator's switch rows below. The bottom
                # plate's spine runs down into the plate, the top plate rises on met4.
                x = outer["right"] + 0.6 - width
                if side == "left":
                    x -= UNDER_GAP + width
                x = snap(x) / 1000
                cap_top = -RING_GAP - 0.41 - 2.6
                mim(canvas, x, cap_top - length, width, length)
                drops.append((top_net, side, cap_top))
                spans.setdefault((bottom_net, side), []).append(cap_top - 0.3)
                continue
            if side == "left":
                x = snap(outer[side] - 2.5 - width) / 1000
            else:
                x = snap(outer[side] + 2.5) / 1000
            mim(canvas, x, y, width, length)
            edge = x + width if side == "left" else x
            inward = 1 if side == "left" else -1
            y_top = snap(y + length - 1.0) / 1000
            y_bottom = snap(y + 1.0) / 1000
            tabs.append((top_net, side, y_top, edge - inward * 0.5))
            stub = edge + inward * 1.0
            canvas.rect("met3", edge, y_bottom - 0.3, stub + inward * 0.3, y_bottom + 0.3)
            via(canvas, stub, y_bottom, "met3", "met4")
            tabs.append((bottom_net, side, y_bottom, stub))
            y = snap(y + length + 2.0) / 1000

    # tracks and tabs to the spines
    for net, terminals in builder.terminals.items():
        for side, y, x_end in terminals:
            x = spine_x[(net, side)]
            canvas.rect("met2", min(x_end, x), y - TRACK / 2, max(x_end, x), y + TRACK / 2)
            via(canvas, x, y, "met2", "met3")
            spans.setdefault((net, side), []).append(y)
    for net, side, y, x_end in tabs:
        x = spine_x[(net, side)]
        wire(canvas, "met4", [(x_end, y), (x, y)], width=0.5)
        via(canvas, x, y, "met3", "met4")
        spans.setdefault((net, side), []).append(y)
    for net, side, cap_top in drops:
        x = spine_x[(net, side)]
        y = snap(cap_top + 1.6) / 1000
        wire(canvas, "met4", [(x, cap_top - 0.5), (x, y)], width=0.5)
        via(canvas, x, y, "met3", "met4")
        spans.setdefault((net, side), []).append(y)

    # nets on both sides cross over the top on met4, the first below the snubber, the rest above it
    top = max(max(ys) for ys in spans.values()) + 2.0
    bridges = sorted({net for net, side in spans if (net, "left") in spans and (net, "right") in spans})
    levels = [top, draw_snubber(canvas, spine_x, spans, top + PLATE_CLEAR) + PLATE_CLEAR]
    levels += [levels[-1] + k * BRIDGE_PITCH for k in range(1, len(bridges) - 1)]
    for net, y in zip(bridges, levels):
        y = snap(y) / 1000
        for side in ("left", "right"):
            via(canvas, spine_x[(net, side)], y, "met3", "met4")
            spans[(net, side)].append(y)
        wire(canvas, "met4", [(spine_x[(net, "left")], y), (spine_x[(net, "right")], y)], width=0.5)

    for (net, side), ys in spans.items():
        x = spine_x[(net, side)]
        low, high = min(ys), max(ys)
        if high - low < 0.6:
            low, high = low - 0.3, high + 0.3
        wire(canvas, "met3", [(x, low), (x, high)], width=0.38)

    # port labels
    for net in PORTS:
        if net == "vss":
            canvas.label("met1", net, ring_n[0] + 0.205, (ring_n[1] + ring_n[3]) / 2)
        elif net == "vdd":
            canvas.label("met1", net, ring_p[0] + 0.205, (ring_p[1] + ring_p[3]) / 2)
        else:
            side = "left" if (net, "left") in spans else "right"
            ys = spans[(net, side)]
            canvas.label("met3", net, spine_x[(net, side)], (min(ys) + max(ys)) / 2)
    return cell


def draw_snubber(canvas, spine_x, spans, floor):
    """the stage 1 damping network above the p ring, its plates from floor up; returns their top"""
    _, _, length, _ = matched("xsnubrp")
    _, width, _, _ = matched("xsnubcp")
    halves = [("xsnubrp", "xsnubcp", "left", -1), ("xsnubrm", "xsnubcm", "right", 1)]
    s1_top = max(max(spans[(RESISTOR_NETS[resistor][0], side)]) for resistor, _, side, _ in halves)
    contact = snap(s1_top + 1.0) / 1000
    bottom = contact - HEAD_CONTACT
    head = bottom + length + 2 * RESISTOR_HEAD - HEAD_CONTACT
    # each resistor stands midway between the ends of the two s1 spines, so both sides jog alike
    reach = snap((spine_x[("s1m", "right")] - spine_x[("s1p", "left")]) / 2) / 1000
    y0 = snap(floor) / 1000
    middle = snap(y0 + width / 2) / 1000
    offset = snap(width / 4) / 1000
    assert y0 + 0.5 < head < y0 + width - 0.5, "the resistor's far head misses its plate"

    for resistor, cap, side, sign in halves:
        stage, node = RESISTOR_NETS[resistor]
        x = sign * reach
        poly_resistor(canvas.cell, x, bottom, length, (stage, node))

        # stage 1 end: a met2 jog onto the top of its spine
        spine = spine_x[(stage, side)]
        via(canvas, x, contact, "met1", "met2")
        wire(canvas, "met2", [(x, contact), (spine, contact)], width=TRACK)
        via(canvas, spine, contact, "met2", "met3")
        spans[(stage, side)].append(contact)

        # far end: a met2 step, named for the extraction, then met4 into this side's top plate
        inner = sign * SNUBBER_GAP / 2
        outer = inner + sign * width
        mim(canvas, min(inner, outer), y0, width, width)
        rise = x - sign * 1.0
        via(canvas, x, head, "met1", "met2")
        wire(canvas, "met2", [(x, head), (rise, head)], width=TRACK)
        canvas.name_track(node, (x + rise) / 2, head)
        via(canvas, rise, head, "met2", "met4")
        canvas.rect("met3", rise - 0.25, head - 0.3, rise + 0.25, head + 0.3)
        wire(canvas, "met4", [(rise, head), (outer - sign * 0.5, head)], width=0.5)

        # The bottom plate steps into the gap and meets the other plate's top there on met4.
        # The two crossings are point symmetric, side m's above the middle.
        assert CAPACITOR_NETS[cap][0] == node
        y = middle + sign * offset
        stub = inner - sign * 1.0
        canvas.rect("met3", inner, y - 0.3, stub - sign * 0.3, y + 0.3)
        via(canvas, stub, y, "met3", "met4")
        wire(canvas, "met4", [(stub, y), (-inner - sign * 0.5, y)], width=0.5)
    return y0 + width


def size_mismatches(schematic):
    """entries of the size table that differ from the schematic"""
    found = {}
    for line in open(schematic):
        words = line.split()
        if not words or not words[0].startswith("x"):
            continue
        model = next((word for word in words if word.startswith("sky130_fd_pr__")), None)
        values = dict(word.split("=", 1) for word in words if "=" in word)
        width = float(values["w"]) if "w" in values else RESISTOR_WIDTH.get(model)
        if model and width is not None:
            found[words[0]] = (model, width, float(values["l"]), int(values.get("nf", 1)))
    switches = {"cmfb_n": "xst1pn", "cmfb_p": "xst1pp"}
    problems = []
    for name, model, w, l, nf in SIZES:
        drawn = found.get(switches.get(name, name))
        if drawn != (model, w, l, nf):
            problems.append("%s: table %s, schematic %s" % (name, (model, w, l, nf), drawn))
    return problems


def main():
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    for problem in size_mismatches(os.path.join(root, "circuits", "legrim_ota1.spice")):
        print("size table differs from the schematic: " + problem, file=sys.stderr)
    layout = db.Layout()
    layout.dbu = 0.001
    draw_ota(layout)
    os.makedirs(os.path.join(root, "build", "gds"), exist_ok=True)
    layout.write(os.path.join(root, "build", "gds", "legrim_ota1.gds"))


if __name__ == "__main__":
    main()
