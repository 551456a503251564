import math
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from devices import (Canvas, TRACK, guard_ring, mos_row, row_height, snap, tap_strip,  # noqa: E402
                     via, wire)

NFET = "sky130_fd_pr__nfet_01v8"
NFET_LVT = "sky130_fd_pr__nfet_01v8_lvt"
PFET = "sky130_fd_pr__pfet_01v8"
PFET_LVT = "sky130_fd_pr__pfet_01v8_lvt"

# wide switches are folded into fingers of at most this width; netgen merges them back
FINGER_MAX = 4.0
# two gates of different nets side by side need room for their poly bars
SD_SPLIT = {NFET: 0.45, NFET_LVT: 0.45, PFET: 0.45, PFET_LVT: 0.29}

ROW_GAP = 0.6
STRIP_GAP = 1.61
TAP_REACH = 12.0
RING_GAP = 0.7
ISLAND_GAP = 3.0
SPINE_PITCH = 1.0
CHANNEL_MARGIN = 0.8
PIN_PITCH = 1.0


def device(model, w, l, source, gate, drain):
    """one transistor on its own diffusion, folded into equal fingers"""
    fingers = max(1, math.ceil(w / FINGER_MAX - 1e-9))
    columns = [source if k % 2 == 0 else drain for k in range(fingers + 1)]
    return (model, w / fingers, l, [gate] * fingers, columns, {})


def chain(model, w, l, columns, gates):
    """transistors in series or sharing nodes on one diffusion, one finger each"""
    options = {}
    if len(set(gates)) > 1:
        options["sd"] = SD_SPLIT[model]
    return (model, w, l, list(gates), list(columns), options)


def recipe_width(recipe):
    model, wf, l, gates, columns, options = recipe
    return len(columns) * options.get("sd", 0.29) + len(gates) * l


def recipe_nets(recipe):
    model, wf, l, gates, columns, options = recipe
    return set(gates) | set(columns)


class RowCell:
    """islands in stacks, each stack with a spine channel either side, pins on met4 at the edges
    or on met3 under the first stack"""

    def __init__(self, layout, name, stacks, pins, slots=None, sides=None, order=None, bottom=None,
                 channel_order=None):
        self.layout = layout
        self.name = name
        self.stacks = stacks
        self.pins = pins
        # line order from the bottom, and the edge that each pin leaves from ("left", "right" or "both")
        self.slots = slots or {}
        self.sides = sides or {}
        # spines nearest their stack first; the rest follow by name
        self.order = order or []
        # the same for one channel, keyed by (stack, side)
        self.channel_order = channel_order or {}
        # pins whose spine in the first stack leaves through the bottom of the cell
        self.bottom = bottom or set()

    def build(self):
        # a first pass on a scratch layout finds the nets of each channel
        scratch = db.Layout()
        scratch.dbu = 0.001
        channels = self.draw(scratch, None)
        cell = self.draw(self.layout, channels)
        return cell

    def spines(self, channels, index, side):
        if channels is None:
            return []
        nets = channels.get((index, side), [])
        rank = {net: k for k, net in enumerate(self.channel_order.get((index, side), self.order))}
        return sorted(nets, key=lambda net: (rank.get(net, len(rank)), net))

    def draw(self, layout, channels):
        cell = layout.create_cell(self.name)
        canvas = Canvas(layout, cell)
        terminals = {}     # (net, stack, side): list of (y, x end)
        widths = []
        for stack in self.stacks:
            width = 0
            for region in ("n", "p"):
                for line in stack[region]:
                    left, right = line
                    w = (recipe_width(left) if left else 0) + (recipe_width(right) if right else 0)
                    width = max(width, w + (ISLAND_GAP if left and right else 0))
            widths.append(width + 0.4)

        def channel_width(index, side):
            if channels is None:
                return 2.0
            count = len(channels.get((index, side), []))
            return CHANNEL_MARGIN * 2 + max(count - 1, 0) * SPINE_PITCH

        # stack and channel positions
        x = 0.0
        stack_x = []
        spine_x = {}
        for index, width in enumerate(widths):
            left_channel = channel_width(index, "left")
            for k, net in enumerate(self.spines(channels, index, "left")[::-1]):
                spine_x[(net, index, "left")] = snap(x + CHANNEL_MARGIN + k * SPINE_PITCH) / 1000
            x += left_channel
            stack_x.append(x)
            x += width
            for k, net in enumerate(self.spines(channels, index, "right")):
                spine_x[(net, index, "right")] = snap(x + CHANNEL_MARGIN + k * SPINE_PITCH) / 1000
            x += channel_width(index, "right")
        total_width = x

        # lines, shared by every stack so that tap strips cross the whole cell
        cursor = 0.0
        strips = {"n": [], "p": []}
        region_span = {}
        for region in ("n", "p"):
            if region == "p":
                cursor += RING_GAP + 0.41 + 2.0 + 0.41 + RING_GAP
            start = cursor
            last_tap = cursor
            count = max(len(stack[region]) for stack in self.stacks)
            for index in range(count):
                below = above = 0.0
                for stack in self.stacks:
                    if index < len(stack[region]):
                        for recipe in stack[region][index]:
                            if recipe:
                                b, a = row_height(recipe[1], recipe[4], recipe[3])
                                below, above = max(below, b), max(above, a)
                if index and cursor + below + above - last_tap > TAP_REACH:
                    strips[region].append(snap(cursor) / 1000)
                    cursor += STRIP_GAP - ROW_GAP
                    last_tap = cursor
                y0 = snap(cursor + below) / 1000
                for number, stack in enumerate(self.stacks):
                    if index >= len(stack[region]):
                        continue
                    left, right = stack[region][index]
                    x1, x2 = stack_x[number] + 0.2, stack_x[number] + widths[number] - 0.2
                    rows = {}
                    if left:
                        rows["left"] = mos_row(canvas, left[0], snap(x1) / 1000, y0, left[1], left[2],
                                               left[3], left[4], **left[5])
                    if right:
                        x0 = snap(x2 - recipe_width(right)) / 1000
                        rows["right"] = mos_row(canvas, right[0], x0, y0, right[1], right[2],
                                                right[3], right[4], **right[5])
                    self.collect(canvas, rows, number, terminals)
                cursor = y0 + above + ROW_GAP
            region_span[region] = (start, cursor - ROW_GAP)

        # rings and tap strips
        ring_n = guard_ring(canvas, "p", 0.0, region_span["n"][0] - RING_GAP, total_width,
                            snap(region_span["n"][1] + RING_GAP) / 1000)
        ring_p = guard_ring(canvas, "n", 0.0, snap(region_span["p"][0] - RING_GAP) / 1000, total_width,
                            snap(region_span["p"][1] + RING_GAP) / 1000)
        for y in strips["n"]:
            tap_strip(canvas, "p", 0.0, total_width, y)
        for y in strips["p"]:
            tap_strip(canvas, "n", 0.0, total_width, y)

        if channels is None:
            found = {}
            for net, index, side in terminals:
                found.setdefault((index, side), set()).add(net)
            return found

        # tracks to spines
        spans = {}
        for (net, index, side), ends in terminals.items():
            sx = spine_x[(net, index, side)]
            for y, x_end in ends:
                canvas.rect("met2", min(x_end, sx), y - TRACK / 2, max(x_end, sx), y + TRACK / 2)
                via(canvas, sx, y, "met2", "met3")
                spans.setdefault((net, index, side), []).append(y)

        # supplies drop onto their rings
        for (net, index, side), ys in spans.items():
            if net == "vss":
                ys.append(ring_n[1] + 0.205)
                via(canvas, spine_x[(net, index, side)], ring_n[1] + 0.205, "met1", "met3")
            elif net == "vdd":
                ys.append(ring_p[3] - 0.205)
                via(canvas, spine_x[(net, index, side)], ring_p[3] - 0.205, "met1", "met3")

        # met4 lines join the spines of a net and bring pins to the edges
        spine_nets = sorted({net for net, _, _ in spans if net not in ("vss", "vdd")})
        # bottom pins: the first stack's spine runs out under the ring
        self.bottom_x = {}
        reach = ring_n[1] - 0.6
        for net in self.bottom:
            side = "left" if (net, 0, "left") in spans else "right"
            spans[(net, 0, side)].append(reach)
            self.bottom_x[net] = spine_x[(net, 0, side)]
        self.bottom_y = reach
        edge_pins = [net for net in self.pins if net not in self.bottom]
        lines = [net for net in spine_nets
                 if net in edge_pins or sum(1 for key in spans if key[0] == net) > 1]
        placed = [net for net in lines if net in self.slots]
        free = iter(k for k in range(len(lines) + len(self.slots) + 1) if k not in self.slots.values()
                    and k >= (max(self.slots.values()) + 1 if self.slots else 0))
        slot = {net: self.slots[net] for net in placed}
        for net in lines:
            if net not in slot:
                slot[net] = next(free)
        low = ring_n[1] + 1.0
        edge = ring_n[0] - 0.5
        right_edge = ring_n[2] + 0.5
        pin_boxes = {}
        for net in lines:
            y = snap(low + slot[net] * PIN_PITCH) / 1000
            keys = [key for key in spans if key[0] == net]
            xs = [spine_x[key] for key in keys]
            side = self.sides.get(net, "left") if net in edge_pins else None
            start = edge if side in ("left", "both") else min(xs)
            end = right_edge if side in ("right", "both") else max(xs)
            wire(canvas, "met4", [(start, y), (end, y)], width=0.4)
            for key in keys:
                via(canvas, spine_x[key], y, "met3", "met4")
                spans[key].append(y)
            if side == "right":
                pin_boxes[net] = (right_edge - 0.6, y - 0.2, right_edge + 0.2, y + 0.2)
            elif side:
                pin_boxes[net] = (edge - 0.2, y - 0.2, edge + 0.6, y + 0.2)
        for key, ys in spans.items():
            sx = spine_x[key]
            low_y, high_y = min(ys), max(ys)
            if high_y - low_y < 0.6:
                low_y, high_y = low_y - 0.3, high_y + 0.3
            wire(canvas, "met3", [(sx, low_y), (sx, high_y)], width=0.38)

        for net, box in pin_boxes.items():
            canvas.pin("met4", net, *box)
        for net, x in self.bottom_x.items():
            canvas.pin("met3", net, x - 0.19, reach - 0.19, x + 0.19, reach + 0.6)
        canvas.pin("met1", "vss", ring_n[0] - 0.41, ring_n[1] + 0.41, ring_n[0], ring_n[1] + 1.41)
        canvas.pin("met1", "vdd", ring_p[0] - 0.41, ring_p[3] - 1.41, ring_p[0], ring_p[3] - 0.41)
        self.pin_y = {net: (box[1] + box[3]) / 2 for net, box in pin_boxes.items()}
        self.edges = (edge, right_edge)
        self.rings = (ring_n, ring_p)
        return cell

    def collect(self, canvas, rows, index, terminals):
        shared = set()
        if "left" in rows and "right" in rows:
            left, right = rows["left"], rows["right"]
            for net, tracks in left.tracks.items():
                for y, x1, x2 in tracks:
                    for ry, rx1, rx2 in right.tracks.get(net, []):
                        if abs(ry - y) < 1e-6:
                            canvas.rect("met2", x2 - 0.1, y - TRACK / 2, rx1 + 0.1, y + TRACK / 2)
                            shared.add((net, round(y, 4)))
        for side, row in rows.items():
            for net, tracks in row.tracks.items():
                for y, x1, x2 in tracks:
                    if side == "right" and (net, round(y, 4)) in shared:
                        continue
                    x_end = x1 if side == "left" else x2
                    terminals.setdefault((net, index, side), []).append((y, x_end))


def int1_stacks():
    n, p = NFET_LVT, PFET_LVT
    switches = {
        "n": [
            (device(n, 11.25, 0.15, "inp", "samp", "botp"), device(n, 11.25, 0.15, "inn", "samp", "botn")),
            (device(n, 11.25, 0.15, "vrefn", "dn", "botp"), device(n, 11.25, 0.15, "vrefn", "up", "botn")),
            (device(n, 11.25, 0.15, "vcmx", "p1", "topp"), device(n, 11.25, 0.15, "vcmx", "p1", "topn")),
            (device(n, 11.25, 0.15, "sumn", "p2", "topp"), device(n, 11.25, 0.15, "sump", "p2", "topn")),
        ],
        "p": [
            (device(p, 26.25, 0.35, "inp", "sampb", "botp"), device(p, 26.25, 0.35, "inn", "sampb", "botn")),
            (device(p, 26.25, 0.35, "vrefp", "upb", "botp"), device(p, 26.25, 0.35, "vrefp", "dnb", "botn")),
            (device(p, 26.25, 0.35, "vcmx", "p1b", "topp"), device(p, 26.25, 0.35, "vcmx", "p1b", "topn")),
            (device(p, 26.25, 0.35, "sumn", "p2b", "topp"), device(p, 26.25, 0.35, "sump", "p2b", "topn")),
        ],
    }
    reset = {
        "n": [
            (device(n, 4, 0.15, "outm", "rst", "outp"), device(n, 4, 0.15, "sumn", "rst", "sump")),
            (device(n, 4, 0.15, "vcmx", "rst", "sumn"), device(n, 4, 0.15, "vcmx", "rst", "sump")),
            (device(n, 2, 0.15, "vcmr", "cal", "botp"), device(n, 2, 0.15, "vcmr", "cal", "botn")),
            (device(n, 1, 0.15, "atestp_r", "cal", "outp"), device(n, 1, 0.15, "atestn_r", "cal", "outm")),
        ],
        "p": [
            (device(p, 8, 0.35, "outm", "rstb", "outp"), device(p, 8, 0.35, "sumn", "rstb", "sump")),
            (device(p, 8, 0.35, "vcmx", "rstb", "sumn"), device(p, 8, 0.35, "vcmx", "rstb", "sump")),
            (device(p, 4, 0.35, "vcmr", "calb", "botp"), device(p, 4, 0.35, "vcmr", "calb", "botn")),
            (device(p, 2, 0.35, "atestp_r", "calb", "outp"), device(p, 2, 0.35, "atestn_r", "calb", "outm")),
        ],
    }
    n, p = NFET, PFET
    decode = {
        "n": [
            (device(n, 0.42, 0.15, "vss", "cal", "calb"), device(n, 0.42, 0.15, "vss", "rst", "rstb")),
            (chain(n, 2, 0.15, ["sampb", "nand_samp_s0", "vss"], ["p1d", "calb"]),
             device(n, 1, 0.15, "vss", "sampb", "samp")),
            (chain(n, 3, 0.15, ["upb", "nand_up_s0", "nand_up_s1", "vss"], ["p2d", "dout", "calb"]),
             device(n, 1, 0.15, "vss", "upb", "up")),
            (chain(n, 3, 0.15, ["dnb", "nand_dn_s0", "nand_dn_s1", "vss"], ["p2d", "doutb", "calb"]),
             device(n, 1, 0.15, "vss", "dnb", "dn")),
        ],
        "p": [
            (device(p, 0.84, 0.15, "vdd", "cal", "calb"), device(p, 0.84, 0.15, "vdd", "rst", "rstb")),
            (chain(p, 2, 0.15, ["vdd", "sampb", "vdd"], ["p1d", "calb"]),
             device(p, 2, 0.15, "vdd", "sampb", "samp")),
            (chain(p, 2, 0.15, ["upb", "vdd", "upb", "vdd"], ["p2d", "dout", "calb"]),
             device(p, 2, 0.15, "vdd", "upb", "up")),
            (chain(p, 2, 0.15, ["dnb", "vdd", "dnb", "vdd"], ["p2d", "doutb", "calb"]),
             device(p, 2, 0.15, "vdd", "dnb", "dn")),
        ],
    }
    return [switches, reset, decode]


INT1_PINS = ["inp", "inn", "botp", "botn", "topp", "topn", "sump", "sumn", "outp", "outm",
             "vrefp", "vrefn", "vcmx", "vcmr", "p1", "p1b", "p2", "p2b", "p1d", "p2d",
             "dout", "doutb", "rst", "cal", "atestp_r", "atestn_r", "vdd", "vss"]


def trimdac_stacks():
    n, p = NFET_LVT, PFET_LVT
    magnitude = {"n": [], "p": []}
    for bit in range(5):
        on, off = "trim%d" % bit, "trim%db" % bit
        magnitude["n"].append((chain(n, 1, 0.15, ["setp", "bp%d" % bit, "vcmr"], [on, off]),
                               chain(n, 1, 0.15, ["setn", "bn%d" % bit, "vcmr"], [on, off])))
        magnitude["p"].append((chain(p, 1, 0.35, ["setp", "bp%d" % bit, "vcmr"], [off, on]),
                               chain(p, 1, 0.35, ["setn", "bn%d" % bit, "vcmr"], [off, on])))
    buses = {
        "n": [
            (chain(n, 1, 0.15, ["hi", "setp", "lo"], ["trim5b", "trim5"]),
             chain(n, 1, 0.15, ["hi", "setn", "lo"], ["trim5", "trim5b"])),
            (chain(n, 1, 0.15, ["vcmr", "hi", "vrefp"], ["p1", "p2"]),
             chain(n, 1, 0.15, ["vcmr", "lo", "vrefn"], ["p1", "p2"])),
            (chain(n, 1, 0.15, ["xp", "vcmr", "xn"], ["p1", "p1"]), None),
            (chain(NFET, 0.42, 0.15, ["trim0b", "vss", "trim1b"], ["trim0", "trim1"]),
             chain(NFET, 0.42, 0.15, ["trim2b", "vss", "trim3b"], ["trim2", "trim3"])),
            (chain(NFET, 0.42, 0.15, ["trim4b", "vss", "trim5b"], ["trim4", "trim5"]), None),
        ],
        "p": [
            (chain(p, 1, 0.35, ["hi", "setp", "lo"], ["trim5", "trim5b"]),
             chain(p, 1, 0.35, ["hi", "setn", "lo"], ["trim5b", "trim5"])),
            (chain(p, 1, 0.35, ["vcmr", "hi", "vrefp"], ["p1b", "p2b"]),
             chain(p, 1, 0.35, ["vcmr", "lo", "vrefn"], ["p1b", "p2b"])),
            (chain(p, 1, 0.35, ["xp", "vcmr", "xn"], ["p1b", "p1b"]), None),
            (chain(PFET, 0.84, 0.15, ["trim0b", "vdd", "trim1b"], ["trim0", "trim1"]),
             chain(PFET, 0.84, 0.15, ["trim2b", "vdd", "trim3b"], ["trim2", "trim3"])),
            (chain(PFET, 0.84, 0.15, ["trim4b", "vdd", "trim5b"], ["trim4", "trim5"]), None),
        ],
    }
    return [magnitude, buses]


TRIMDAC_PINS = (["trim%d" % bit for bit in range(6)] + ["bp%d" % bit for bit in range(5)] +
                ["bn%d" % bit for bit in range(5)] +
                ["xp", "xn", "p1", "p1b", "p2", "p2b", "vrefp", "vrefn", "vcmr", "vdd", "vss"])


# Pin lines share one grid in both cells, and a shared net has the same slot in each.
# The array nets come first and the clocks last, away from the summing nodes.
SHARED_SLOTS = {"vcmr": 10, "vrefn": 11, "vrefp": 12, "p1": 21, "p1b": 22, "p2": 23, "p2b": 24}
# The summing nodes' lines sit between quiet lines, away from the bottom plates and the outputs,
# and quiet lines lie next to the channel under the cell.
INT1_SLOTS = dict(SHARED_SLOTS, vcmx=0, botp=1, outp=2, outm=3, botn=4, inp=5, inn=6, sump=7, sumn=8,
                  atestp_r=13, atestn_r=14, cal=15, rst=16, dout=17, doutb=18, p1d=25, p2d=26)
INT1_SIDES = dict({net: "both" for net in SHARED_SLOTS}, outm="right", vcmx="both")
# the array nets leave the switch stack downwards, mirrored about its centre
INT1_BOTTOM = {"botp", "botn", "sump", "sumn", "topp", "topn"}
# Summing nodes and top plates sit nearest the devices and next to quiet nets; a bottom plate's
# spine lies beyond them, so that its channel wire below the cell crosses none of them.
INT1_ORDER = ["sump", "sumn", "topp", "topn", "inp", "inn", "vcmx", "vrefp", "vrefn", "botp", "botn",
              "vcmr", "p2", "p2b", "p1", "p1b", "outp", "outm", "atestp_r", "atestn_r"]
# The right channels have few quiet nets, since the shared tracks leave on the left: botn keeps
# beyond its own gates there.
INT1_CHANNEL_ORDER = {(0, "right"): ["sump", "topn", "inn", "dnb", "up", "botn"],
                      (1, "left"): ["sumn", "vcmx", "vcmr", "atestp_r", "botp", "outp", "outm"],
                      (1, "right"): ["sumn", "sump", "atestn_r", "outm", "botn"]}
# xp and xn keep 4 um apart for their via4 pads at the right edge
TRIMDAC_SLOTS = dict(SHARED_SLOTS, **{"bn%d" % bit: bit for bit in range(5)},
                     **{"bp%d" % bit: 5 + bit for bit in range(5)},
                     **{"trim%d" % bit: 13 + bit for bit in range(6)}, xn=27, xp=31)
TRIMDAC_SIDES = dict({"trim%d" % bit: "right" for bit in range(6)}, xp="right", xn="right",
                     **{net: "right" for net in SHARED_SLOTS})


def int1_rows(layout, name="legrim_int1_switches"):
    rows = RowCell(layout, name, int1_stacks(), INT1_PINS, INT1_SLOTS, INT1_SIDES, INT1_ORDER, INT1_BOTTOM,
                   INT1_CHANNEL_ORDER)
    rows.cell = rows.build()
    return rows


def trimdac_rows(layout, name="legrim_trimdac_switches"):
    rows = RowCell(layout, name, trimdac_stacks(), TRIMDAC_PINS, TRIMDAC_SLOTS, TRIMDAC_SIDES)
    rows.cell = rows.build()
    return rows


def draw_int1_rows(layout, name="legrim_int1_switches"):
    return int1_rows(layout, name).cell


def draw_trimdac_rows(layout, name="legrim_trimdac_switches"):
    return trimdac_rows(layout, name).cell


def main():
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    os.makedirs(os.path.join(root, "build", "gds"), exist_ok=True)
    for name, draw in (("legrim_int1_switches", draw_int1_rows),
                       ("legrim_trimdac_switches", draw_trimdac_rows)):
        layout = db.Layout()
        layout.dbu = 0.001
        draw(layout, name)
        layout.write(os.path.join(root, "build", "gds", name + ".gds"))


if __name__ == "__main__":
    main()
