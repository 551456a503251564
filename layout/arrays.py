import os
import sys

import klayout.db as db

LAYERS = {
    "tap": (65, 44), "psdm": (94, 20), "poly": (66, 20), "licon": (66, 44), "npc": (95, 20),
    "rpm": (86, 20), "polyres": (66, 13), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44),
    "capm": (89, 44), "met4": (71, 20), "via4": (71, 44), "met5": (72, 20),
}
LABEL = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5), "met5": (72, 5)}
PIN = {"met1": (68, 16), "met2": (69, 16), "met3": (70, 16), "met4": (71, 16), "met5": (72, 16)}

# kit rules used below, in um
CAPM_M3 = 0.14          # capm.3
PLATE_SPACE = 1.2       # capm.2b, between bottom plates of different nets
RING_GAP = 2.0          # dummy capm to the vss ring, over 1.34 (capm.11 in Magic)
BUS_INSET = 0.3         # top bus to the plate edge, 0.44 to the met4 plate (met4.5b)


def nm(value):
    return int(round(value * 1000))


def box(cell, layer, x0, y0, x1, y1):
    index = cell.layout().layer(*LAYERS[layer])
    cell.shapes(index).insert(db.Box(nm(min(x0, x1)), nm(min(y0, y1)), nm(max(x0, x1)), nm(max(y0, y1))))


def label(cell, layer, text, x, y, pin_box=None):
    layout = cell.layout()
    cell.shapes(layout.layer(*LABEL[layer])).insert(db.Text(text, db.Trans(nm(x), nm(y))))
    if pin_box:
        cell.shapes(layout.layer(*PIN[layer])).insert(
            db.Box(*[nm(v) for v in pin_box]))


def via_array(cell, layer, x0, y0, x1, y1, size, space, margin):
    """Fill a rectangle with square cuts, centred, keeping margin to its edges."""
    pitch = size + space
    nx = max(1, int((x1 - x0 - 2 * margin + space) / pitch + 1e-6))
    ny = max(1, int((y1 - y0 - 2 * margin + space) / pitch + 1e-6))
    span_x = nx * pitch - space
    span_y = ny * pitch - space
    # keep every cut on the 5 nm grid
    start_x = round(((x0 + x1) / 2 - span_x / 2) / 0.005) * 0.005
    start_y = round(((y0 + y1) / 2 - span_y / 2) / 0.005) * 0.005
    for i in range(nx):
        for j in range(ny):
            x = start_x + i * pitch
            y = start_y + j * pitch
            box(cell, layer, x, y, x + size, y + size)


class Style:
    """Geometry of one array: unit, tabs, buses and trunks."""

    def __init__(self, unit, tab, top_bus, bottom_bus, bottom_pitch, column_gap, via3_pitch, trunk_gap=0.6,
                 pad=None, bus_gap=0.5, full_top_buses=False, far_nets=(), far_gap=0.0, bus_inset=BUS_INSET,
                 corner_unit=None):
        self.unit = unit
        # units in the ring's corners, which may differ from the array's unit
        self.corner_unit = corner_unit or unit
        self.tab = tab
        self.top_bus = top_bus
        self.bottom_bus = bottom_bus
        self.bottom_pitch = bottom_pitch
        self.column_gap = column_gap
        self.via3_pitch = via3_pitch
        self.trunk_gap = trunk_gap
        # met4 on an active unit's top plate: a pad this long at the tab, or the whole edge
        self.pad = pad
        # top bus to the plate edge, and to the nearest bottom bus in a channel
        self.bus_inset = bus_inset
        self.bus_gap = bus_gap
        # top buses span the whole row, so that each faces every unit's bottom plate alike
        self.full_top_buses = full_top_buses
        # bottom buses that keep further from a top bus
        self.far_nets = set(far_nets)
        self.far_gap = far_gap


def draw_array(layout, name, style, grid, corners=None, left=None, exits=()):
    """Draw a MIM array with a shorted dummy ring and trunks to pins.

    grid holds the active rows from top to bottom. Each entry is
    (top net, bottom net, top tab direction, bottom tab direction), the
    directions being "up" or "down". A row may send one top net up and one
    down, because top-plate tabs and buses share met4 and must not cross.
    An entry with both nets vss is a dummy inside the array. corners puts
    single units in the "top_right" and "bottom_right" places of the dummy
    ring, as (top net, bottom net); their bottom plates leave on met2 and
    meet no other net's wiring. Trunks of the nets in left (by default the
    bottom nets) leave on the left of the ring, all others on the right.
    A top net in exits also runs its lowest bus out through the right side of
    the ring, below the right trunks, to a met4 pin keyed (net, "exit").
    """
    corners = corners or {}
    cell = layout.create_cell(name)
    s = style.unit
    plate = s + 2 * CAPM_M3
    rows = len(grid)
    columns = len(grid[0])

    # channel contents: channel k lies under physical row k (physical row 0 is the dummy row on top)
    channels = [{"upper_top": None, "lower_top": None, "bottom": []} for _ in range(rows + 1)]
    for r, row in enumerate(grid):
        for top, bottom, top_dir, bottom_dir in row:
            if top != "vss":
                k = r if top_dir == "up" else r + 1
                slot = "lower_top" if top_dir == "up" else "upper_top"
                if channels[k][slot] not in (None, top):
                    raise ValueError(f"row {r} sends two top nets {top_dir}")
                channels[k][slot] = top
            k = r if bottom_dir == "up" else r + 1
            if bottom not in channels[k]["bottom"]:
                channels[k]["bottom"].append(bottom)

    # channel heights: met4 bus, gap, met2 buses, gap, met4 bus
    edge = style.bus_inset + style.top_bus + style.bus_gap

    def gaps(channel):
        bottoms = channel["bottom"]
        upper = style.far_gap if bottoms and channel["upper_top"] and bottoms[0] in style.far_nets else 0.0
        lower = style.far_gap if bottoms and channel["lower_top"] and bottoms[-1] in style.far_nets else 0.0
        return upper, lower

    heights = []
    for channel in channels:
        count = len(channel["bottom"])
        if count:
            heights.append(2 * edge + sum(gaps(channel)) + count * style.bottom_pitch
                           - (style.bottom_pitch - style.bottom_bus))
        elif channel["upper_top"] == channel["lower_top"]:
            heights.append(max(PLATE_SPACE, 2 * style.bus_inset + style.top_bus))
        else:
            heights.append(2 * edge)
    # keep the rows symmetric about the centre, so each group's centroid is the array's
    for k in range(len(heights)):
        heights[k] = heights[-1 - k] = max(heights[k], heights[-1 - k])

    # plate positions; y grows upwards, physical row 0 on top
    pitch_x = plate + style.column_gap
    row_y = [0.0]
    for k in range(rows + 1):
        row_y.append(row_y[-1] - plate - heights[k])
    # row_y[p] is the top of physical row p's bottom plate

    def capm_origin(p, c):
        return c * pitch_x + CAPM_M3, row_y[p] - plate + CAPM_M3

    # Met4 covers only a strip of the top plate along the edge that its tab
    # leaves from, or a pad at the tab. Magic counts met4 over capm as
    # met4-to-met3 overlap, about 4% of the unit for a strip, although capm
    # shields it in silicon.
    strip = style.tab

    def draw_unit(p, c, side, tab_x=None):
        x, y = capm_origin(p, c)
        box(cell, "capm", x, y, x + s, y + s)
        box(cell, "met3", x - CAPM_M3, y - CAPM_M3, x + s + CAPM_M3, y + s + CAPM_M3)
        x0, y0, x1, y1 = {
            "top": (x, y + s - strip, x + s, y + s),
            "bottom": (x, y, x + s, y + strip),
            "left": (x, y, x + strip, y + s),
            "right": (x + s - strip, y, x + s, y + s),
        }[side]
        if style.pad and tab_x is not None:
            x0 = round((x + tab_x + style.tab / 2 - style.pad / 2) / 0.005) * 0.005
            x1 = x0 + style.pad
        box(cell, "met4", x0, y0, x1, y1)
        via_array(cell, "via3", x0, y0, x1, y1, 0.2, style.via3_pitch - 0.2, 0.2)
        return x, y

    def short_plates(x0, y0, x1, y1, vertical, capm_edge, sign):
        """Tie a unit's top plate to its bottom plate beside the capm."""
        box(cell, "met3", x0, y0, x1, y1)
        if vertical:
            vy0, vy1 = sorted((capm_edge + sign * 0.45, capm_edge + sign * 1.05))
            box(cell, "met4", x0, min(capm_edge, vy0 - 0.15), x1, max(capm_edge, vy1 + 0.15))
            via_array(cell, "via3", x0, vy0, x1, vy1, 0.2, 0.2, 0.1)
        else:
            vx0, vx1 = sorted((capm_edge + sign * 0.45, capm_edge + sign * 1.05))
            box(cell, "met4", min(capm_edge, vx0 - 0.15), y0, max(capm_edge, vx1 + 0.15), y1)
            via_array(cell, "via3", vx0, y0, vx1, y1, 0.2, 0.2, 0.1)

    # channel geometry, in absolute y
    def channel_span(k):
        top = row_y[k] - plate
        return top, top - heights[k]

    bus_y = {}
    for k, channel in enumerate(channels):
        top, bottom = channel_span(k)
        if channel["upper_top"] and channel["upper_top"] == channel["lower_top"] and not channel["bottom"]:
            centre = round((top + bottom) / 2 / 0.005) * 0.005
            shared = (centre - style.top_bus / 2, centre + style.top_bus / 2)
            bus_y[(k, "upper_top")] = bus_y[(k, "lower_top")] = shared
            continue
        if channel["upper_top"]:
            bus_y[(k, "upper_top")] = (top - style.bus_inset - style.top_bus, top - style.bus_inset)
        if channel["lower_top"]:
            bus_y[(k, "lower_top")] = (bottom + style.bus_inset, bottom + style.bus_inset + style.top_bus)
        y = top - edge - gaps(channel)[0]
        for net in channel["bottom"]:
            bus_y[(k, net)] = (y - style.bottom_bus, y)
            y -= style.bottom_pitch

    # tab slots across a unit: met4 up, met3, met4 down
    tab = style.tab
    slots = {"top_up": 0.12 * s, "bottom": 0.5 * s - tab / 2, "top_down": 0.88 * s - tab}
    slots = {key: round(value / 0.005) * 0.005 for key, value in slots.items()}

    # active units and their tabs
    bus_extent = {}
    for r, row in enumerate(grid):
        p = r + 1
        for c, (top, bottom, top_dir, bottom_dir) in enumerate(row):
            if top == "vss":
                # dummy inside the array: plates shorted on a strip of met3 in the channel
                x, y = draw_unit(p, c + 1, "top" if bottom_dir == "up" else "bottom")
                if bottom_dir == "up":
                    short_plates(x - CAPM_M3, y + s, x + s + CAPM_M3, y + s + CAPM_M3 + 0.8, True, y + s, +1)
                else:
                    short_plates(x - CAPM_M3, y - CAPM_M3 - 0.8, x + s + CAPM_M3, y, True, y, -1)
            else:
                side = "top" if top_dir == "up" else "bottom"
                x, y = draw_unit(p, c + 1, side, slots["top_up" if top_dir == "up" else "top_down"])
                if top_dir == "up":
                    k, slot = r, "lower_top"
                    y0, y1 = bus_y[(k, slot)]
                    tx = x + slots["top_up"]
                    box(cell, "met4", tx, y + s, tx + tab, y1)
                else:
                    k, slot = r + 1, "upper_top"
                    y0, y1 = bus_y[(k, slot)]
                    tx = x + slots["top_down"]
                    box(cell, "met4", tx, y, tx + tab, y0)
                extent = bus_extent.setdefault((k, slot), [tx, tx + tab, top, "met4"])
                extent[0] = min(extent[0], tx)
                extent[1] = max(extent[1], tx + tab)

            k = r if bottom_dir == "up" else r + 1
            y0, y1 = bus_y[(k, bottom)]
            bx = x + slots["bottom"]
            if bottom_dir == "up":
                box(cell, "met3", bx, y + s + CAPM_M3, bx + tab, y1)
            else:
                box(cell, "met3", bx, y - CAPM_M3, bx + tab, y0)
            via_array(cell, "via2", bx, y0, bx + tab, y1, 0.2, 0.2, 0.1)
            extent = bus_extent.setdefault((k, bottom), [bx, bx + tab, bottom, "met2"])
            extent[0] = min(extent[0], bx)
            extent[1] = max(extent[1], bx + tab)

    # dummy ring, each unit shorted to itself and tied to the vss ring
    x_first, _ = capm_origin(0, 0)
    x_last, _ = capm_origin(0, columns + 1)
    _, y_top = capm_origin(0, 0)
    _, y_bottom = capm_origin(rows + 1, 0)
    ring_inner = (x_first - RING_GAP, y_bottom - RING_GAP, x_last + s + RING_GAP, y_top + s + RING_GAP)
    ring_width = 1.5
    ring_outer = (ring_inner[0] - ring_width, ring_inner[1] - ring_width,
                  ring_inner[2] + ring_width, ring_inner[3] + ring_width)
    box(cell, "met3", ring_outer[0], ring_inner[3], ring_outer[2], ring_outer[3])
    box(cell, "met3", ring_outer[0], ring_outer[1], ring_outer[2], ring_inner[1])
    box(cell, "met3", ring_outer[0], ring_outer[1], ring_inner[0], ring_outer[3])
    box(cell, "met3", ring_inner[2], ring_outer[1], ring_outer[2], ring_outer[3])
    corner_place = {"top_right": (0, columns + 1), "bottom_right": (rows + 1, columns + 1)}
    taken = {corner_place[key] for key in corners}
    for p in range(rows + 2):
        for c in range(columns + 2):
            if 0 < p < rows + 1 and 0 < c < columns + 1 or (p, c) in taken:
                continue
            if p == 0:
                side = "top"
            elif p == rows + 1:
                side = "bottom"
            else:
                side = "left" if c == 0 else "right"
            x, y = draw_unit(p, c, side)
            if p == 0 and (0, c + 1) not in taken:
                short_plates(x, y + s, x + s, ring_inner[3], True, y + s, +1)
            if p == rows + 1 and (p, c + 1) not in taken:
                short_plates(x, ring_inner[1], x + s, y, True, y, -1)
            if c == 0:
                short_plates(ring_inner[0], y, x, y + s, False, x, -1)
            if c == columns + 1:
                short_plates(x + s, y, ring_inner[2], y + s, False, x + s, +1)
    # the dummy beside a corner unit reaches the ring on its other side
    for key in corners:
        p, c = corner_place[key]
        x, y = capm_origin(p, c - 1)
        if p == 0:
            short_plates(x, y + s, x + s, ring_inner[3], True, y + s, +1)
        else:
            short_plates(x, ring_inner[1], x + s, y, True, y, -1)

    # trunks beside the ring: bottom nets on met3 next to it, top nets on met5 beyond
    bottom_nets = sorted({e[2] for e in bus_extent.values() if e[3] == "met2" and e[2] != "vss"})
    top_nets = sorted({e[2] for e in bus_extent.values() if e[3] == "met4"} | {top for top, _ in corners.values()})
    trunk_top = ring_outer[3] + 2.0
    trunk_bottom = ring_outer[1] - 2.0
    pins = {}

    if left is None:
        left = set(bottom_nets)
    trunk_x = {}
    for side, sign, ring_edge in (("left", -1, ring_outer[0]), ("right", 1, ring_outer[2])):
        here = [net for net in bottom_nets if (net in left) == (side == "left")]
        x = ring_edge + sign * 0.6
        centre = ring_edge + sign * 2.4
        for net in here:
            trunk_x[net] = tuple(sorted((x, x + sign * 1.0)))
            # a via stack up to met5 on the last met3 trunk must clear the first met5 trunk
            centre = x + sign * (0.5 + 3.2)
            x += sign * (1.0 + style.trunk_gap)
        for net in [net for net in top_nets if (net in left) == (side == "left")]:
            trunk_x[net] = (centre - 0.8, centre + 0.8)
            centre += sign * 3.2
    trunk_x["vss"] = (ring_outer[0], ring_inner[0])

    lowest = {}

    # met4 widens under via4 (0.19 enclosure)
    def via4_pad(net, centre):
        tx0, tx1 = trunk_x[net]
        box(cell, "met4", tx0, centre - 0.7, tx1, centre + 0.7)
        box(cell, "via4", (tx0 + tx1) / 2 - 0.4, centre - 0.4, (tx0 + tx1) / 2 + 0.4, centre + 0.4)
        lowest[net] = min(lowest.get(net, centre - 0.8), centre - 0.8)

    row_left, _ = capm_origin(1, 1)
    row_right = capm_origin(1, columns)[0] + s
    for (k, key), (x0, x1, net, layer) in bus_extent.items():
        y0, y1 = bus_y[(k, key)]
        if layer == "met4" and style.full_top_buses:
            x0, x1 = min(x0, row_left), max(x1, row_right)
        tx0, tx1 = trunk_x[net]
        if layer == "met2":
            box(cell, "met2", min(tx0, x0), y0, max(tx1, x1), y1)
            box(cell, "met3", tx0, y0, tx1, y1)
            via_array(cell, "via2", tx0, y0, tx1, y1, 0.2, 0.2, 0.1)
            lowest[net] = min(lowest.get(net, y0), y0)
        else:
            box(cell, "met4", min(tx0, x0), y0, max(tx1, x1), y1)
            via4_pad(net, (y0 + y1) / 2)

    # single units in the ring's corners, grown away from the array
    sc = style.corner_unit
    for key, (top, bottom) in corners.items():
        p, c = corner_place[key]
        x, y = capm_origin(p, c)
        if p != 0:
            y -= sc - s
        box(cell, "capm", x, y, x + sc, y + sc)
        box(cell, "met3", x - CAPM_M3, y - CAPM_M3, x + sc + CAPM_M3, y + sc + CAPM_M3)
        box(cell, "met4", x + sc - strip, y, x + sc, y + sc)
        via_array(cell, "via3", x + sc - strip, y, x + sc, y + sc, 0.2, style.via3_pitch - 0.2, 0.2)
        centre = round((y + sc / 2) / 0.005) * 0.005
        box(cell, "met4", x + sc - strip, centre - 0.7, trunk_x[top][1], centre + 0.7)
        via4_pad(top, centre)
        bx = x + slots["bottom"]
        if p == 0:
            box(cell, "met3", x - CAPM_M3, y + sc, x + sc + CAPM_M3, y + sc + CAPM_M3 + 0.7)
            via_array(cell, "via2", bx, y + sc + CAPM_M3 + 0.05, bx + tab, y + sc + CAPM_M3 + 0.65, 0.2, 0.2, 0.1)
            pin = (bx, trunk_top - 1.6, bx + tab, trunk_top)
            box(cell, "met2", bx, y + sc + CAPM_M3, bx + tab, trunk_top)
        else:
            box(cell, "met3", x - CAPM_M3, y - CAPM_M3 - 0.7, x + sc + CAPM_M3, y)
            via_array(cell, "via2", bx, y - CAPM_M3 - 0.65, bx + tab, y - CAPM_M3 - 0.05, 0.2, 0.2, 0.1)
            pin = (bx, trunk_bottom, bx + tab, trunk_bottom + 1.6)
            box(cell, "met2", bx, trunk_bottom, bx + tab, y - CAPM_M3)
        label(cell, "met2", bottom, bx + tab / 2, (pin[1] + pin[3]) / 2, pin)
        pins[bottom] = ("met2", pin)

    for net, (tx0, tx1) in trunk_x.items():
        if net == "vss":
            continue
        layer = "met3" if net in bottom_nets else "met5"
        box(cell, layer, tx0, lowest[net], tx1, trunk_top)
        pin = (tx0, trunk_top - 1.6, tx1, trunk_top)
        label(cell, layer, net, (tx0 + tx1) / 2, trunk_top - 0.8, pin)
        pins[net] = (layer, pin)

    for net in exits:
        k, key = max(key for key, extent in bus_extent.items() if extent[2] == net)
        y0, y1 = bus_y[(k, key)]
        right = ring_outer[2] + 1.0
        box(cell, "met4", row_right, y0, right, y1)
        pins[(net, "exit")] = ("met4", (right - 1.0, y0, right, y1))

    pin = (ring_outer[0], ring_inner[3], ring_outer[0] + ring_width, ring_outer[3])
    label(cell, "met3", "vss", ring_outer[0] + ring_width / 2, ring_outer[3] - ring_width / 2, pin)
    pins["vss"] = ("met3", pin)
    return cell, pins


# Cs1 and Ci1 of both sides share one array. Each row holds the Cs1 and Ci1
# of one side only (the outer rows side p, the inner rows side n), so a tab
# crosses only its own side's buses; both groups are point symmetric about the
# centre. Side p is botp, topp, sumn and outp: topp joins sumn in phase 2.
INT1_MAP = [
    "IAIIAII",
    "JJBJJBJ",
    "JBJJBJJ",
    "IIAIIAI",
]
INT1_UNITS = {
    "A": ("topp", "botp"),
    "B": ("topn", "botn"),
    "I": ("sumn", "outp"),
    "J": ("sump", "outm"),
}

# Trim DAC: each row holds one side, so each channel carries the top bus of
# one side only, and the rows of both sides are point symmetric. The bridge
# units sit in the ring's corners: their bottom plates are Cs1's top plates,
# where any coupling from a bit node would add to that bit directly.
TRIM_MAP = [
    "p 4 3 4 1 2 4 3 4",
    "n 4 3 4 1 2 4 3 4",
    "n 4 3 4 0 2 4 3 4",
    "p 4 3 4 0 2 4 3 4",
    "p 4 3 4 2 d 4 3 4",
    "n 4 3 4 2 d 4 3 4",
    "n 4 3 4 2 1 4 3 4",
    "p 4 3 4 2 1 4 3 4",
]
TRIM_CORNERS = {"top_right": ("xp", "topp"), "bottom_right": ("xn", "topn")}


def int1_grid():
    grid = []
    for r, text in enumerate(INT1_MAP):
        lower_half = r >= len(INT1_MAP) // 2
        row = []
        for letter in text:
            top, bottom = INT1_UNITS[letter]
            cs = letter in "AB"
            up = cs != lower_half
            row.append((top, bottom, "up" if up else "down", "down" if up else "up"))
        grid.append(row)
    return grid


def trim_grid():
    # tops leave towards the neighbouring row of the same side, bottoms the other way
    grid = []
    for r, text in enumerate(TRIM_MAP):
        side, *codes = text.split()
        same_above = r > 0 and TRIM_MAP[r - 1][0] == side
        top_dir = "up" if r == 0 or same_above else "down"
        bottom_dir = "down" if top_dir == "up" else "up"
        row = []
        for code in codes:
            if code == "d":
                row.append(("vss", "vss", top_dir, bottom_dir))
            else:
                row.append(("x" + side, "b" + side + code, top_dir, bottom_dir))
        grid.append(row)
    return grid


# Bottom buses keep 2 um apart, and 2 um off a top bus. A Cs1 bottom bus keeps 4 um off the top
# bus beside it, because that coupling adds to Cs1 alone, while a top bus faces the plates of
# both groups alike. An active unit's top plate takes its vias in a short pad at the tab, since
# Magic counts met4 over capm as met4 to met3 coupling.
INT1_STYLE = Style(unit=15.65, tab=1.0, top_bus=1.0, bottom_bus=0.6, bottom_pitch=2.0,
                   column_gap=1.5, via3_pitch=1.0, trunk_gap=2.0, pad=2.0, bus_gap=2.0,
                   full_top_buses=True, far_nets=("botp", "botn"), far_gap=2.0, bus_inset=1.3)
TRIM_STYLE = Style(unit=4.33, tab=0.6, top_bus=0.6, bottom_bus=0.4, bottom_pitch=0.7,
                   column_gap=1.5, via3_pitch=0.8, corner_unit=4.44)


# the amplifier's outp faces the left, so side p leaves there
INT1_LEFT = {"botp", "outp", "sumn", "topp"}


# topp's lowest bus also leaves on the right, where the trim bridge meets it
INT1_EXITS = ("topp",)


def int1_caps(layout):
    return draw_array(layout, "legrim_int1_caps", INT1_STYLE, int1_grid(), left=INT1_LEFT, exits=INT1_EXITS)[0]


def trim_caps(layout):
    return draw_array(layout, "legrim_trim_caps", TRIM_STYLE, trim_grid(), TRIM_CORNERS)[0]


def poly_resistor(cell, x, y, length, ends):
    """sky130_fd_pr__res_high_po_0p69 along y from (x, y), its body length between the heads."""
    half = 0.345
    head = 2.08
    top = y + length + 2 * head
    box(cell, "poly", x - half, y, x + half, top)
    box(cell, "polyres", x - half, y + head, x + half, y + head + length)
    box(cell, "rpm", x - 0.635, y - 0.2, x + 0.635, top + 0.2)
    box(cell, "psdm", x - 0.455, y - 0.11, x + 0.455, top + 0.11)
    box(cell, "npc", x - 0.44, y - 0.095, x + 0.44, top + 0.095)
    for net, end, inward in zip(ends, (y, top), (1, -1)):
        y0, y1 = sorted((end, end + inward * head))
        box(cell, "li", x - half, y0, x + half, y1)
        slot = sorted((end + inward * 0.08, end + inward * 2.08))
        box(cell, "licon", x - 0.095, slot[0], x + 0.095, slot[1])
        for i in range(6):
            cy = end + inward * (0.18 + i * 0.36)
            for dx in (-0.18, 0.18):
                box(cell, "mcon", x + dx - 0.085, cy - 0.085, x + dx + 0.085, cy + 0.085)
        pad = sorted((end + inward * 0.03, end + inward * 2.135))
        pad = (x - 0.295, pad[0], x + 0.295, pad[1])
        box(cell, "met1", *pad)
        label(cell, "met1", net, x, (pad[1] + pad[3]) / 2, pad)


def tap_ring(cell, x0, y0, x1, y1, width=0.41):
    """p tap ring whose inner edge is the given box, on met1."""
    sides = [(x0 - width, y0 - width, x1 + width, y0), (x0 - width, y1, x1 + width, y1 + width),
             (x0 - width, y0, x0, y1), (x1, y0, x1 + width, y1)]
    for side in sides:
        box(cell, "tap", *side)
        box(cell, "li", *side)
        box(cell, "met1", *side)
        sx0, sy0, sx1, sy1 = side
        horizontal = sx1 - sx0 > sy1 - sy0
        count = int(((sx1 - sx0) if horizontal else (sy1 - sy0)) / 0.5) - 1
        for i in range(count):
            cx = sx0 + 0.5 + i * 0.5 if horizontal else (sx0 + sx1) / 2
            cy = (sy0 + sy1) / 2 if horizontal else sy0 + 0.5 + i * 0.5
            cx, cy = round(cx / 0.005) * 0.005, round(cy / 0.005) * 0.005
            box(cell, "licon", cx - 0.085, cy - 0.085, cx + 0.085, cy + 0.085)
            box(cell, "mcon", cx - 0.085, cy - 0.085, cx + 0.085, cy + 0.085)
    box(cell, "psdm", x0 - width - 0.125, y0 - width - 0.125, x1 + width + 0.125, y1 + width + 0.125)


def atest_resistors(layout):
    """The two 20 kOhm atest resistors (l = 42) in a substrate tie ring."""
    cell = layout.create_cell("legrim_atest_res")
    pitch = 4.0
    poly_resistor(cell, 0.0, 0.0, 42.0, ("atestp_r", "atestp"))
    poly_resistor(cell, pitch, 0.0, 42.0, ("atestn_r", "atestn"))
    # keep the tap 0.48 um off the heads and clear of the rpm
    tap_ring(cell, -2.0, -1.5, pitch + 2.0, 42.0 + 2 * 2.08 + 1.5)
    label(cell, "met1", "vss", -2.2, 20.0)
    return cell


def write(cell, folder):
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, cell.name + ".gds")
    cell.layout().write(path)
    box = cell.dbbox()
    print(f"{path}: {box.width():.2f} x {box.height():.2f} um")


if __name__ == "__main__":
    folder = sys.argv[1] if len(sys.argv) > 1 else os.path.join(
        os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "build", "gds")
    for build in (int1_caps, trim_caps, atest_resistors):
        layout = db.Layout()
        layout.dbu = 0.001
        write(build(layout), folder)
