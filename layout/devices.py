import math

import klayout.db as db

# sky130A gds layers, as in the kit's klayout layer properties
LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "npc": (95, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "lvtn": (125, 44),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via1": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "capm": (89, 44),
}
TEXT = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}
PIN = {"li": (67, 16), "met1": (68, 16), "met2": (69, 16), "met3": (70, 16), "met4": (71, 16)}
# Net names of the met2 tracks, on a layer of no tool. The layout script takes them for the
# extraction's inner labels and strips them before it writes the GDS.
TRACK_NAME = (255, 0)

METALS = ["li", "met1", "met2", "met3", "met4"]

# cut size, cut spacing, lower and upper enclosure of each cut between metals
CUTS = {
    "mcon": (0.17, 0.19, 0.0, 0.06),
    "via1": (0.15, 0.17, 0.085, 0.085),
    "via2": (0.20, 0.20, 0.085, 0.065),
    "via3": (0.20, 0.20, 0.09, 0.065),
}
CUT_BETWEEN = {("li", "met1"): "mcon", ("met1", "met2"): "via1",
               ("met2", "met3"): "via2", ("met3", "met4"): "via3"}
MIN_WIDTH = {"li": 0.17, "met1": 0.14, "met2": 0.14, "met3": 0.3, "met4": 0.3}

# front-end rules used below (um)
SD = 0.29            # contacted source/drain between gates
ENDCAP = 0.13        # poly past diffusion
LICON = 0.17
LICON_PITCH = 0.34
MCON_PITCH = 0.36
IMPLANT = 0.125      # nsdm/psdm around diffusion
LVTN = 0.18          # lvtn around the gates
NWELL = 0.18         # nwell around p diffusion and n taps
TRACK = 0.3          # met2 track height
TRACK_PITCH = 0.5

DEVICES = {
    "sky130_fd_pr__nfet_01v8": ("n", False),
    "sky130_fd_pr__nfet_01v8_lvt": ("n", True),
    "sky130_fd_pr__pfet_01v8": ("p", False),
    "sky130_fd_pr__pfet_01v8_lvt": ("p", True),
}


def snap(value):
    return round(value * 200) * 5


class Canvas:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.index = {}

    def layer(self, key):
        if key not in self.index:
            number, datatype = key
            self.index[key] = self.layout.layer(number, datatype)
        return self.index[key]

    def rect(self, name, x1, y1, x2, y2):
        left, right = sorted((snap(x1), snap(x2)))
        bottom, top = sorted((snap(y1), snap(y2)))
        if left == right or bottom == top:
            return None
        box = db.Box(left, bottom, right, top)
        self.cell.shapes(self.layer(LAYERS[name])).insert(box)
        return (left / 1000, bottom / 1000, right / 1000, top / 1000)

    def label(self, metal, text, x, y):
        trans = db.Trans(db.Point(snap(x), snap(y)))
        self.cell.shapes(self.layer(TEXT[metal])).insert(db.Text(text, trans))

    def name_track(self, net, x, y):
        trans = db.Trans(db.Point(snap(x), snap(y)))
        self.cell.shapes(self.layer(TRACK_NAME)).insert(db.Text(net, trans))

    def pin(self, metal, text, x1, y1, x2, y2):
        self.rect(metal, x1, y1, x2, y2)
        left, right = sorted((snap(x1), snap(x2)))
        bottom, top = sorted((snap(y1), snap(y2)))
        self.cell.shapes(self.layer(PIN[metal])).insert(db.Box(left, bottom, right, top))
        self.label(metal, text, (x1 + x2) / 2, (y1 + y2) / 2)


def cut_positions(start, stop, size, pitch, margin=0.0):
    """centres of cuts of one size filling start..stop, centred"""
    span = stop - start - 2 * margin
    if span < size - 1e-9:
        return []
    count = int(math.floor((span - size) / pitch + 1e-9)) + 1
    used = size + (count - 1) * pitch
    first = snap(start + margin + (span - used) / 2 + size / 2) / 1000
    return [round(first + i * pitch, 3) for i in range(count)]


def cut_array(canvas, cut, x1, y1, x2, y2, margin=0.0, pitch=None):
    size, space, _, _ = CUTS[cut] if cut in CUTS else (LICON, LICON, 0, 0)
    pitch = pitch or size + space
    for x in cut_positions(x1, x2, size, pitch, margin):
        for y in cut_positions(y1, y2, size, pitch, margin):
            canvas.rect(cut, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def via(canvas, x, y, lower, upper, cuts=(1, 1)):
    """via stack centred on x, y from one metal up to another, with square pads"""
    bottom, top = METALS.index(lower), METALS.index(upper)
    for level in range(bottom, top):
        below, above = METALS[level], METALS[level + 1]
        cut = CUT_BETWEEN[(below, above)]
        size, space, low_enclosure, high_enclosure = CUTS[cut]
        pitch = size + space
        half_x = (size + (cuts[0] - 1) * pitch) / 2
        half_y = (size + (cuts[1] - 1) * pitch) / 2
        for i in range(cuts[0]):
            for j in range(cuts[1]):
                cx = x - half_x + size / 2 + i * pitch
                cy = y - half_y + size / 2 + j * pitch
                canvas.rect(cut, cx - size / 2, cy - size / 2, cx + size / 2, cy + size / 2)
        if below != "li":
            pad = max(low_enclosure, 0.085)
            canvas.rect(below, x - half_x - pad, y - half_y - pad, x + half_x + pad, y + half_y + pad)
        pad = max(high_enclosure, 0.09)
        canvas.rect(above, x - half_x - pad, y - half_y - pad, x + half_x + pad, y + half_y + pad)


def wire(canvas, metal, points, width=None):
    """manhattan wire through points, square ends"""
    width = width or max(MIN_WIDTH[metal], 0.3 if metal in ("met3", "met4") else 0.2)
    half = width / 2
    for (xa, ya), (xb, yb) in zip(points, points[1:]):
        canvas.rect(metal, min(xa, xb) - half, min(ya, yb) - half, max(xa, xb) + half, max(ya, yb) + half)


class Row:
    """one diffusion of fingers, with met2 tracks for its nets"""

    def __init__(self):
        self.tracks = {}     # net: list of (y centre, x1, x2) met2 tracks
        self.columns = []    # (x centre, net)
        self.gates = []      # (x1, x2, net)
        self.bars = []       # (x1, x2, net) met1 gate bars
        self.box = None      # extent of everything drawn
        self.diff = None


def mos_row(canvas, model, x0, y0, finger_width, length, gates, columns,
            sd=SD, column_order=None, gate_order=None, implant=True, lvt_layer=True,
            gate_tracks=True):
    """
    Fingers stand vertically with diffusion from y0 to y0 + finger_width. columns[i] is the net
    of the source/drain column left of finger i (len(gates) + 1 of them). Every column strap
    rises on met1 to a met2 track of its net above the diffusion; gates of one net that are
    neighbours share a poly bar below, which drops on met1 to a met2 track of its net.
    """
    polarity, lvt = DEVICES[model]
    fingers = len(gates)
    assert len(columns) == fingers + 1
    pitch = sd + length
    width = (fingers + 1) * sd + fingers * length
    x1, x2 = x0, x0 + width
    top = y0 + finger_width
    row = Row()
    row.diff = canvas.rect("diff", x1, y0, x2, top)

    if implant:
        canvas.rect("nsdm" if polarity == "n" else "psdm",
                    x1 - IMPLANT, y0 - IMPLANT, x2 + IMPLANT, top + IMPLANT)
    if lvt and lvt_layer:
        canvas.rect("lvtn", x1 - LVTN, y0 - LVTN, x2 + LVTN, top + LVTN)

    column_order = column_order or list(dict.fromkeys(columns))
    gate_order = gate_order or list(dict.fromkeys(gates))
    track_y = {net: top + 0.4 + k * TRACK_PITCH for k, net in enumerate(column_order)}
    gate_y = {net: y0 - 0.32 - k * TRACK_PITCH for k, net in enumerate(gate_order)}

    # source and drain columns
    contact_y = cut_positions(y0, top, LICON, LICON_PITCH, 0.06)
    li_bottom = min(y0, contact_y[0] - LICON / 2 - 0.08)
    li_top = max(top, contact_y[-1] + LICON / 2 + 0.08)
    mcon_y = cut_positions(max(li_bottom, y0 + 0.08), li_top, 0.17, MCON_PITCH)
    for i, net in enumerate(columns):
        cx = x1 + i * pitch + sd / 2
        row.columns.append((cx, net))
        for cy in contact_y:
            canvas.rect("licon", cx - 0.085, cy - 0.085, cx + 0.085, cy + 0.085)
        canvas.rect("li", cx - 0.085, li_bottom, cx + 0.085, li_top)
        for cy in mcon_y:
            canvas.rect("mcon", cx - 0.085, cy - 0.085, cx + 0.085, cy + 0.085)
        if net is None:
            continue
        yt = track_y[net]
        canvas.rect("met1", cx - 0.13, mcon_y[0] - 0.085 - 0.06, cx + 0.13, yt + 0.16)
        canvas.rect("via1", cx - 0.075, yt - 0.075, cx + 0.075, yt + 0.075)

    # gate fingers
    bar_bottom, bar_top = y0 - 0.455, y0 - 0.185
    for i, net in enumerate(gates):
        gx = x1 + sd + i * pitch
        canvas.rect("poly", gx, bar_top, gx + length, top + ENDCAP)
        row.gates.append((gx, gx + length, net))

    # gate bars, one for each run of neighbours on one net
    runs = []
    for i, net in enumerate(gates):
        if runs and runs[-1][2] == net and runs[-1][1] == i - 1:
            runs[-1][1] = i
        else:
            runs.append([i, i, net])
    canvas.rect("npc", x1 - 0.1, y0 - 0.505, x2 + 0.1, y0 - 0.135)
    left_extent, right_extent = x1 - 0.1, x2 + 0.1
    for first, last, net in runs:
        bx1 = x1 + sd + first * pitch
        bx2 = x1 + sd + last * pitch + length
        if bx2 - bx1 < 0.33:
            middle = (bx1 + bx2) / 2
            bx1, bx2 = middle - 0.165, middle + 0.165
        canvas.rect("poly", bx1, bar_bottom, bx2, bar_top)
        licon_x = cut_positions(bx1, bx2, LICON, LICON_PITCH, 0.08)
        for cx in licon_x:
            canvas.rect("licon", cx - 0.085, y0 - 0.405, cx + 0.085, y0 - 0.235)
        lx1, lx2 = licon_x[0] - 0.085 - 0.08, licon_x[-1] + 0.085 + 0.08
        canvas.rect("li", lx1, y0 - 0.405, lx2, y0 - 0.235)
        mcon_x = cut_positions(lx1, lx2, 0.17, MCON_PITCH)
        for cx in mcon_x:
            canvas.rect("mcon", cx - 0.085, y0 - 0.405, cx + 0.085, y0 - 0.235)
        mx1, mx2 = mcon_x[0] - 0.085 - 0.06, mcon_x[-1] + 0.085 + 0.06
        if mx2 - mx1 < 0.32:
            middle = (mx1 + mx2) / 2
            mx1, mx2 = middle - 0.16, middle + 0.16
        canvas.rect("met1", mx1, y0 - 0.48, mx2, y0 - 0.16)
        left_extent, right_extent = min(left_extent, mx1 - 0.1), max(right_extent, mx2 + 0.1)
        if net is None or not gate_tracks:
            continue
        yg = gate_y[net]
        fingers_x = mcon_x
        if yg < y0 - 0.4:
            fingers_x = [snap((mx1 + mx2) / 2) / 1000]
        for gx in fingers_x:
            if yg < y0 - 0.4:
                canvas.rect("met1", gx - 0.16, yg - 0.16, gx + 0.16, y0 - 0.16)
            canvas.rect("via1", gx - 0.075, yg - 0.075, gx + 0.075, yg + 0.075)
        row.bars.append((mx1, mx2, net))

    # met2 tracks
    for net, yt in track_y.items():
        if net is not None:
            canvas.rect("met2", left_extent, yt - TRACK / 2, right_extent, yt + TRACK / 2)
            canvas.name_track(net, (left_extent + right_extent) / 2, yt)
            row.tracks.setdefault(net, []).append((yt, left_extent, right_extent))
    if gate_tracks:
        for net, yg in gate_y.items():
            if net is not None:
                canvas.rect("met2", left_extent, yg - TRACK / 2, right_extent, yg + TRACK / 2)
                canvas.name_track(net, (left_extent + right_extent) / 2, yg)
                row.tracks.setdefault(net, []).append((yg, left_extent, right_extent))

    low = min(gate_y.values()) - TRACK / 2 if gate_tracks else y0 - 0.505
    high = max(track_y.values()) + TRACK / 2
    row.box = (left_extent, low, right_extent, high)
    row.width = right_extent - left_extent
    return row


def row_height(finger_width, columns, gates):
    """height of a mos_row from its lowest gate track to its highest column track"""
    column_nets = len({net for net in columns if net is not None})
    gate_nets = len({net for net in gates if net is not None})
    below = 0.32 + (gate_nets - 1) * TRACK_PITCH + TRACK / 2
    above = finger_width + 0.4 + (column_nets - 1) * TRACK_PITCH + TRACK / 2
    return below, above


def guard_ring(canvas, polarity, x1, y1, x2, y2, width=0.41, well=True):
    """tap ring whose inner edge is the box; p taps for nmos groups, n taps in nwell for pmos"""
    outer = (x1 - width, y1 - width, x2 + width, y2 + width)
    sides = [
        (outer[0], outer[1], outer[2], y1),
        (outer[0], y2, outer[2], outer[3]),
        (outer[0], y1, x1, y2),
        (x2, y1, outer[2], y2),
    ]
    for side in sides:
        canvas.rect("tap", *side)
        canvas.rect("li", *side)
        canvas.rect("met1", *side)
    implant = "psdm" if polarity == "p" else "nsdm"
    canvas.rect(implant, outer[0] - IMPLANT, outer[1] - IMPLANT, outer[2] + IMPLANT, y1 + IMPLANT)
    canvas.rect(implant, outer[0] - IMPLANT, y2 - IMPLANT, outer[2] + IMPLANT, outer[3] + IMPLANT)
    canvas.rect(implant, outer[0] - IMPLANT, y1, x1 + IMPLANT, y2)
    canvas.rect(implant, x2 - IMPLANT, y1, outer[2] + IMPLANT, y2)
    for bx1, by1, bx2, by2 in sides[:2]:
        cut_array(canvas, "licon", bx1 + 0.05, by1, bx2 - 0.05, by2, margin=0.12, pitch=LICON_PITCH)
        cut_array(canvas, "mcon", bx1 + 0.05, by1, bx2 - 0.05, by2, margin=0.06, pitch=MCON_PITCH)
    for bx1, by1, bx2, by2 in sides[2:]:
        cut_array(canvas, "licon", bx1, by1 + 0.1, bx2, by2 - 0.1, margin=0.12, pitch=LICON_PITCH)
        cut_array(canvas, "mcon", bx1, by1 + 0.1, bx2, by2 - 0.1, margin=0.06, pitch=MCON_PITCH)
    if polarity == "n" and well:
        canvas.rect("nwell", outer[0] - NWELL, outer[1] - NWELL, outer[2] + NWELL, outer[3] + NWELL)
    return outer


def mim(canvas, x, y, width, length, via_pitch=0.8):
    """sky130_fd_pr__cap_mim_m3_1 of capm width by length; met4 is the top plate, met3 the bottom"""
    canvas.rect("capm", x, y, x + width, y + length)
    bottom = canvas.rect("met3", x - 0.2, y - 0.2, x + width + 0.2, y + length + 0.2)
    top = canvas.rect("met4", x + 0.05, y + 0.05, x + width - 0.05, y + length - 0.05)
    cut_array(canvas, "via3", x, y, x + width, y + length, margin=0.2, pitch=via_pitch)
    return top, bottom


def tap_strip(canvas, polarity, x1, x2, y, height=0.41):
    """horizontal tap of the given polarity well tie from x1 to x2, bottom edge at y"""
    canvas.rect("tap", x1, y, x2, y + height)
    canvas.rect("li", x1, y, x2, y + height)
    canvas.rect("met1", x1, y, x2, y + height)
    canvas.rect("psdm" if polarity == "p" else "nsdm",
                x1 - IMPLANT, y - IMPLANT, x2 + IMPLANT, y + height + IMPLANT)
    cut_array(canvas, "licon", x1 + 0.05, y, x2 - 0.05, y + height, margin=0.12, pitch=LICON_PITCH)
    cut_array(canvas, "mcon", x1 + 0.05, y, x2 - 0.05, y + height, margin=0.06, pitch=MCON_PITCH)
