import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import arrays  # noqa: E402
import ota1  # noqa: E402
import switches  # noqa: E402
from devices import TRACK_NAME  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

NAME = "legrim_int1"
PORTS = ["inp", "inn", "outp", "outm", "sump", "sumn", "ota_inp", "ota_inm", "vrefp", "vrefn",
         "vcmx", "vcmr", "vbn", "vcn", "vcp", "vbp", "vbl", "vrep", "p1", "p1b", "p1d", "p1db",
         "p2", "p2b", "p2d", "p2db", "dout", "doutb", "rst", "cal", "trim0", "trim1", "trim2",
         "trim3", "trim4", "trim5", "atestp", "atestn", "vdd", "vss"]

# the amplifier's own port names where they differ from the integrator's
OTA_PORTS = {"inp": "ota_inp", "inm": "ota_inm"}
OTA_BIASES = ["vbn", "vcn", "vcp", "vbp", "vbl", "vrep", "vcmr", "p1", "p1b", "p2", "p2b"]

METALS = ["met1", "met2", "met3", "met4", "met5"]
CUT_ABOVE = {"met1": "via", "met2": "via2", "met3": "via3", "met4": "via4"}
# cut size, pad of the metal below and above each cut
CUT = {"via": (0.15, 0.32, 0.32), "via2": (0.2, 0.37, 0.5), "via3": (0.2, 0.5, 1.2), "via4": (0.8, 1.2, 1.6)}
SPACE = {"met1": 0.14, "met2": 0.14, "met3": 0.3, "met4": 0.4, "met5": 1.6}
WIDTH = {"met3": 1.0, "met4": 1.0, "met5": 1.6}

# floorplan gaps
OTA_SHIFT = 30.0        # amplifier left of the array's axis, to widen the corner right of it
TRIM_GAP = 3.0          # amplifier to the trim array
TRIM_ABOVE = 6.0        # trim rows to the trim array above them
ROWS_ABOVE = 1.8        # top channel level to the switch rows
CHANNEL_PITCH = 2.0     # via4 pads of the met5 trunks need the room
SHIELD_GAP = 1.5        # bottom plate level to the vss shield, and the shield to the summing level
CHANNEL_WIDTH = 0.6
RES_LEFT = 22.0         # array's left edge to the atest resistors
TRIM_ROWS_GAP = 1.5     # innermost trim trunk to the trim rows' ring
OTA_GAP = 4.0           # switch rows to the amplifier, where the outputs turn in

# amplifier spines tapped on met5, at these heights in the amplifier, 3.2 um apart or more
OTA_TAPS = {"vcn": 55.9, "p2": 60.5, "p1": 64.5, "vrep": 68.0, "vbp": 71.5, "vcmr": 75.0,
            "vbl": 78.5, "p2b": 82.0, "p1b": 85.5, "vcp": 95.2}
# nets that climb from the switch rows' pin lines to the amplifier, outside the main array;
# vcmr climbs between p1 and p1b, so their edges cancel on it
CLIMBERS = ["p1", "vcmr", "p1b", "p2", "p2b"]
CLIMB_PITCH = 1.0


def nm(value):
    return int(round(value * 1000))


def rect(cell, layer, x0, y0, x1, y1):
    arrays.box(cell, layer, round(x0 / 0.005) * 0.005, round(y0 / 0.005) * 0.005,
               round(x1 / 0.005) * 0.005, round(y1 / 0.005) * 0.005)


def path(cell, layer, points, width=None):
    """Manhattan wire through points, square ends."""
    half = (width or WIDTH[layer]) / 2
    for (xa, ya), (xb, yb) in zip(points, points[1:]):
        rect(cell, layer, min(xa, xb) - half, min(ya, yb) - half, max(xa, xb) + half, max(ya, yb) + half)


def stack(cell, x, y, lower, upper):
    """Via stack centred on x, y from one metal up to another."""
    for level in range(METALS.index(lower), METALS.index(upper)):
        cut = CUT_ABOVE[METALS[level]]
        size, below, above = CUT[cut]
        # a via3 with no via4 above it keeps to the width of a pin line
        if cut == "via3" and upper == "met4":
            above = 0.38
        rect(cell, METALS[level], x - below / 2, y - below / 2, x + below / 2, y + below / 2)
        rect(cell, METALS[level + 1], x - above / 2, y - above / 2, x + above / 2, y + above / 2)
        rect(cell, cut, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def region(layout, cell, layer):
    index = layout.find_layer(*arrays.LAYERS[layer])
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def labels_of(layout, cell):
    """Text labels of a cell and its children: name -> (metal, point in um)."""
    found = {}
    for metal, (number, datatype) in arrays.LABEL.items():
        index = layout.find_layer(number, datatype)
        if index is None:
            continue
        shapes = cell.begin_shapes_rec(index)
        while not shapes.at_end():
            shape = shapes.shape()
            if shape.is_text():
                point = (shapes.trans() * shape.text).position()
                found[shape.text_string] = (metal, point.x * layout.dbu, point.y * layout.dbu)
            shapes.next()
    return found


def track_names(layout, cell):
    """Net and point in um of every named met2 track of a cell and its children."""
    found = []
    index = layout.find_layer(*TRACK_NAME)
    if index is None:
        return found
    shapes = cell.begin_shapes_rec(index)
    while not shapes.at_end():
        shape = shapes.shape()
        if shape.is_text():
            point = (shapes.trans() * shape.text).position()
            found.append((shape.text_string, point.x * layout.dbu, point.y * layout.dbu))
        shapes.next()
    return found


def strip_labels(layout, cell):
    """Drop the texts and pin shapes of a child cell, so that only the top cell names nets."""
    purposes = set(arrays.LABEL.values()) | set(arrays.PIN.values()) | {(67, 5), (67, 16), TRACK_NAME}
    for child in [cell.cell_index()] + list(cell.called_cells()):
        target = layout.cell(child)
        for number, datatype in purposes:
            index = layout.find_layer(number, datatype)
            if index is not None:
                target.shapes(index).clear()


def access(layout, cell, metal, x, y, prefer):
    """Find a place on the net under (x, y) in cell where a via stack up to met5 clears the cell's
    other shapes. Returns the place in the cell's coordinates, the nearest to prefer."""
    own = region(layout, cell, metal).interacting(db.Region(db.Box(nm(x) - 1, nm(y) - 1, nm(x) + 1, nm(y) + 1)))
    if own.is_empty():
        raise ValueError(f"nothing on {metal} at {x}, {y}")
    others = {name: region(layout, cell, name) for name in METALS[METALS.index(metal):] + ["capm"]}
    others[metal] = others[metal] - own
    # a stack through met3 keeps clear of every capm, so no place on or beside a plate is tried
    reachable = own
    if METALS.index(metal) <= METALS.index("met3"):
        reachable = own - others["capm"].sized(nm(CUT["via3"][1] / 2 + 1.4))
    step = 250
    candidates = []
    # each straight piece of the net: its centre line if it is thin, else a grid
    for polygon in reachable.each():
        for piece in polygon.decompose_trapezoids():
            box = piece.bbox()
            xs = range(box.left - box.left % step, box.right + 1, step)
            ys = range(box.bottom - box.bottom % step, box.top + 1, step)
            if box.width() < 1000:
                xs = [box.center().x]
            if box.height() < 1000:
                ys = [box.center().y]
            for cx in xs:
                for cy in ys:
                    candidates.append((abs(cx - nm(prefer[0])) + abs(cy - nm(prefer[1])), cx, cy))
    candidates.sort()

    def square(cx, cy, half):
        return db.Region(db.Box(cx - half, cy - half, cx + half, cy + half))

    for _, cx, cy in candidates[:20000]:
        cut = CUT[CUT_ABOVE[metal]][0]
        if not (square(cx, cy, nm(cut / 2)) - own).is_empty():
            continue
        clear = True
        for level in range(METALS.index(metal), len(METALS) - 1):
            for layer, pad in ((METALS[level], CUT[CUT_ABOVE[METALS[level]]][1]),
                               (METALS[level + 1], CUT[CUT_ABOVE[METALS[level]]][2])):
                if not (square(cx, cy, nm(pad / 2 + SPACE[layer])) & others[layer]).is_empty():
                    clear = False
                # met3 keeps 1.34 um from any capm (capm.11)
                if layer == "met3" and not (square(cx, cy, nm(pad / 2 + 1.4)) & others["capm"]).is_empty():
                    clear = False
            if not clear:
                break
        if clear:
            return cx / 1000, cy / 1000
    raise ValueError(f"no room for a via stack on {metal} at {x}, {y}")


class Placed:
    """A child cell placed in the top cell, with its labels and pins in top coordinates."""

    def __init__(self, top, cell, x, y, pins=None):
        self.cell = cell
        self.x = x
        self.y = y
        layout = top.layout()
        self.labels = {name: (metal, px + x, py + y) for name, (metal, px, py) in labels_of(layout, cell).items()}
        self.tracks = [(net, px + x, py + y) for net, px, py in track_names(layout, cell)]
        self.pins = {name: (metal, (b[0] + x, b[1] + y, b[2] + x, b[3] + y))
                     for name, (metal, b) in (pins or {}).items()}
        strip_labels(layout, cell)
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(db.Vector(nm(x), nm(y)))))

    def access(self, net, prefer):
        metal, x, y = self.labels[net]
        px, py = access(self.cell.layout(), self.cell, metal, x - self.x, y - self.y,
                        (prefer[0] - self.x, prefer[1] - self.y))
        return metal, px + self.x, py + self.y


def origin_for(cell, left, bottom):
    box = cell.dbbox()
    return round((left - box.left) / 0.005) * 0.005, round((bottom - box.bottom) / 0.005) * 0.005


def snap5(value):
    return round(value / 0.005) * 0.005


def build(layout):
    top = layout.create_cell(NAME)

    # children
    caps_cell, caps_pins = arrays.draw_array(layout, "legrim_int1_caps", arrays.INT1_STYLE, arrays.int1_grid(),
                                             left=arrays.INT1_LEFT, exits=arrays.INT1_EXITS)
    trim_cell, trim_pins = arrays.draw_array(layout, "legrim_trim_caps", arrays.TRIM_STYLE, arrays.trim_grid(),
                                             arrays.TRIM_CORNERS)
    res_cell = arrays.atest_resistors(layout)
    ota_cell = ota1.draw_ota(layout)
    rows = switches.int1_rows(layout)
    trim_rows = switches.trimdac_rows(layout)

    # floorplan: the main array with its switch rows above it and the amplifier above them;
    # the trim rows, and the trim array above them, fill the corner right of the amplifier
    caps = Placed(top, caps_cell, 0.0, 0.0, caps_pins)
    caps_box = caps_cell.dbbox()
    caps_ring = shape_under_pin(caps, "vss")
    axis = snap5((caps_ring.left + caps_ring.right) / 2)

    # the array nets cross under the switch rows in a channel of three levels, with a vss
    # shield between the bottom plates and the summing nodes
    bottom_level = snap5(caps_box.top + 0.85)
    shield_y = bottom_level + SHIELD_GAP
    channel = [bottom_level, shield_y + SHIELD_GAP, shield_y + SHIELD_GAP + CHANNEL_PITCH]
    level = {"botp": 0, "botn": 0, "sump": 1, "sumn": 1, "topn": 2, "topp": 2}
    rows_y = snap5(channel[-1] + ROWS_ABOVE)
    ring_n, ring_p = rows.rings
    # the switch stack's centre, where its mirrored spines leave, sits on the array's axis
    rows_x = snap5(axis - (rows.bottom_x["botp"] + rows.bottom_x["botn"]) / 2)
    sw = Placed(top, rows.cell, rows_x, rows_y)
    sw_box = rows.cell.dbbox().moved(rows_x, rows_y)

    ota_box = ota_cell.dbbox()
    ota_x = snap5(axis - OTA_SHIFT)
    ota_y = snap5(sw_box.top + OTA_GAP - ota_box.bottom)
    ota = Placed(top, ota_cell, ota_x, ota_y)
    ota_box = ota_box.moved(ota_x, ota_y)

    # the trim array is flipped, so that its trunks end at its foot, next to the trim rows
    trim_cell.transform(db.Trans(db.Trans.M0))
    trim_pins = {net: (metal, (x0, -y1, x1, -y0)) for net, (metal, (x0, y0, x1, y1)) in trim_pins.items()}
    trim_box = trim_cell.dbbox()
    rows_box = trim_rows.cell.dbbox()
    trim_rows_y = snap5(sw_box.top + OTA_GAP - rows_box.bottom)
    tx = snap5(ota_box.right + TRIM_GAP - trim_box.left)
    ty = snap5(trim_rows_y + rows_box.top + TRIM_ABOVE - trim_box.bottom)
    trim = Placed(top, trim_cell, tx, ty, trim_pins)
    trim_box = trim_box.moved(tx, ty)
    trim_ring = shape_under_pin(trim, "vss")
    # the trim rows start right of the innermost trim trunk
    bn0 = trim.pins["bn0"][1]
    trim_rows_x = snap5(bn0[2] + TRIM_ROWS_GAP - trim_rows.rings[0][0])
    tsw = Placed(top, trim_rows.cell, trim_rows_x, trim_rows_y)
    tsw_box = rows_box.moved(trim_rows_x, trim_rows_y)

    def line_y(net):
        return rows_y + rows.pin_y[net]

    def trim_line_y(net):
        return trim_rows_y + trim_rows.pin_y[net]

    sw_left, sw_right = rows_x + rows.edges[0], rows_x + rows.edges[1]
    tsw_left, tsw_right = trim_rows_x + trim_rows.edges[0], trim_rows_x + trim_rows.edges[1]

    def trunk(placed, net):
        metal, (x0, y0, x1, y1) = placed.pins[net]
        return metal, (x0 + x1) / 2, x1 - x0, y1

    def line(x0, x1, y):
        path(top, "met4", [(x0, y), (x1, y)], width=0.4)

    # array trunks rise to the channel and meet the spines of the switch stack
    for net, k in level.items():
        metal, x, width, y_top = trunk(caps, net)
        y = channel[k]
        rect(top, metal, x - width / 2, y_top - 0.8, x + width / 2, y)
        stack(top, x, y, "met4", "met5") if metal == "met5" else stack(top, x, y, "met3", "met4")
        spine = rows_x + rows.bottom_x[net]
        path(top, "met4", [(x, y), (spine, y)], width=CHANNEL_WIDTH)
        rect(top, "met3", spine - 0.19, y, spine + 0.19, rows_y + rows.bottom_y)
        stack(top, spine, y, "met3", "met4")
    # the outputs reach the reset and atest switches on pin lines
    for net in ("outp", "outm"):
        metal, x, width, y_top = trunk(caps, net)
        y = line_y(net)
        rect(top, metal, x - width / 2, y_top - 0.8, x + width / 2, y)
        stack(top, x, y, "met3", "met4")
        line(x, sw_left if net in arrays.INT1_LEFT else sw_right, y)
    for bit in range(5):
        for net in ("bp%d" % bit, "bn%d" % bit):
            metal, x, width, y_top = trunk(trim, net)
            y = trim_line_y(net)
            rect(top, metal, x - width / 2, y_top - 0.8, x + width / 2, y)
            stack(top, x, y, "met3", "met4")
            line(x, tsw_left, y)

    # nets the two switch cells share climb on met3 right of the trim rows
    column_x = snap5(max(tsw_right, trim_box.right) + 1.5)
    shared = sorted(switches.SHARED_SLOTS, key=switches.SHARED_SLOTS.get)
    for k, net in enumerate(shared):
        x = column_x + CLIMB_PITCH * k
        low, high = line_y(net), trim_line_y(net)
        line(sw_right, x, low)
        line(tsw_right, x, high)
        path(top, "met3", [(x, low), (x, high)], width=0.4)
        stack(top, x, low, "met3", "met4")
        stack(top, x, high, "met3", "met4")

    # bridge nodes: met5 over the trim rows up to the trunks, xp above xn so they do not cross
    right_edge = snap5(column_x + CLIMB_PITCH * len(shared) + 2.5)
    for net in ("xp", "xn"):
        metal, x, width, y_top = trunk(trim, net)
        y = trim_line_y(net)
        pad = right_edge - 0.8
        line(tsw_right, pad, y)
        stack(top, pad, y, "met4", "met5")
        path(top, "met5", [(pad, y), (x, y), (x, y_top - 0.8)])

    # left edge: ports and the nets that climb to the amplifier
    placed_ports = {}
    left_edge = snap5(caps_box.left - 2.0 - CLIMB_PITCH * len(CLIMBERS))
    left_ports = ["inp", "inn", "vcmx", "vcmr", "vrefn", "vrefp", "cal", "rst", "dout", "doutb",
                  "p1", "p1b", "p2", "p2b", "p1d", "p2d"]
    for net in left_ports:
        line(left_edge, sw_left, line_y(net))
    for net in ("trim%d" % bit for bit in range(6)):
        line(tsw_right, right_edge, trim_line_y(net))
    # vcmx runs on over topn's channel wire, as its port line runs over topp's
    line(sw_right, trunk(caps, "topn")[1], line_y("vcmx"))

    # amplifier outputs: from the trunk's pin line on met5 to the amplifier's bottom plate
    turn_y = snap5(sw_box.top + OTA_GAP / 2)
    for net in ("outp", "outm"):
        metal, x, width, y_top = trunk(caps, net)
        y = line_y(net)
        stack(top, x, y, "met4", "met5")
        _, ax, ay = ota.access(net, (x, ota_box.bottom))
        stack(top, ax, ay, ota.labels[net][0], "met5")
        path(top, "met5", [(x, y), (x, turn_y), (ax, turn_y), (ax, ay)])

    # amplifier biases and clocks: met5 from the spines to the left edge; the clocks and vcmr
    # climb there on met3 from their pin lines, 1.34 um or more from the Ahuja plate (capm.11)
    climb_x = min(caps_box.left - 1.5, ota_box.left - 1.4)
    for net, local_y in sorted(OTA_TAPS.items(), key=lambda item: item[1]):
        _, sx, sy = ota.labels[net]
        _, ax, ay = ota.access(net, (sx, ota_y + local_y))
        stack(top, ax, ay, ota.labels[net][0], "met5")
        if net in CLIMBERS:
            cx = snap5(climb_x - CLIMB_PITCH * CLIMBERS.index(net))
            y = line_y(net)
            stack(top, cx, y, "met3", "met4")
            path(top, "met3", [(cx, y), (cx, ay)], width=0.4)
            stack(top, cx, ay, "met3", "met5")
            path(top, "met5", [(cx, ay), (ax, ay)])
        else:
            path(top, "met5", [(left_edge + 0.8, ay), (ax, ay)])
            placed_ports[net] = ("met5", left_edge + 0.8, ay)

    # atest resistors under the pin lines left of the switch rows: each head is met by its
    # line, and the far heads leave on met4 to the left edge
    res_box = res_cell.dbbox()
    head = res_cell_label_y(layout, res_cell, "atestp_r")
    rx = snap5(caps_box.left + RES_LEFT - res_box.left)
    ry = snap5(line_y("atestp_r") + 0.5 - head)
    res = Placed(top, res_cell, rx, ry)
    for net in ("atestp_r", "atestn_r"):
        _, hx, hy = res.labels[net]
        y = line_y(net)
        line(sw_left, hx, y)
        stack(top, hx, y, "met1", "met4")
    for k, net in enumerate(("atestp", "atestn")):
        _, hx, hy = res.labels[net]
        y = snap5(hy - 0.5 + k)
        stack(top, hx, y, "met1", "met4")
        line(left_edge, hx, y)
        placed_ports[net] = ("met4", left_edge + 0.2, y)
    ring_right = rx + res_box.right - 0.3
    tie_y = snap5(line_y("atestn_r") + 4.0)
    rect(top, "met1", ring_right - 0.3, tie_y - 0.3, sw_left + 0.7, tie_y + 0.3)

    # vss: the main switch ring onto the main array's ring, the array's ring to the left edge,
    # the amplifier down to it; the trim rows' ring up to the trim array's, and that one across
    # to the amplifier
    outer = rows.rings[0]
    for fraction in (0.2, 0.5, 0.8):
        x = snap5(sw.x + outer[0] + fraction * (outer[2] - outer[0]))
        y_ring = caps_ring.top - 0.75
        rect(top, "met1", x - 0.2, y_ring, x + 0.2, sw.y + outer[1] + 0.2)
        stack(top, x, y_ring, "met1", "met3")
    y_strap = caps_ring.bottom + 0.75
    for x in (caps_ring.left + 0.75, caps_ring.right - 0.75):
        stack(top, x, y_strap, "met3", "met4")
    path(top, "met4", [(left_edge, y_strap), (caps_ring.right - 0.75, y_strap)])
    placed_ports["vss"] = ("met4", left_edge + 0.2, y_strap)
    # the drop runs down the switch stack's centre, clear of either side's spines
    _, ax, ay = ota.access("vss", (axis, ota_box.bottom))
    stack(top, ax, ay, ota.labels["vss"][0], "met5")
    stack(top, ax, caps_ring.top - 0.75, "met3", "met5")
    path(top, "met5", [(ax, ay), (ax, caps_ring.top - 0.75)])
    shield_ends = [trunk(caps, net)[1] for net in level]
    path(top, "met4", [(min(shield_ends), shield_y), (max(shield_ends), shield_y)], width=CHANNEL_WIDTH)
    path(top, "met4", [(ax, shield_y), (ax, caps_ring.top - 0.75)], width=CHANNEL_WIDTH)
    _, vx, vy = tsw.access("vss", (tsw_left + 6.0, tsw_box.bottom))
    stack(top, vx, vy, tsw.labels["vss"][0], "met5")
    stack(top, vx, trim_ring.bottom + 0.75, "met3", "met5")
    path(top, "met5", [(vx, vy), (vx, trim_ring.bottom + 0.75)])
    _, ax, ay = ota.access("vss", (ota_box.right, trim_box.bottom + 35.0))
    stack(top, ax, ay, ota.labels["vss"][0], "met5")
    stack(top, trim_ring.left + 0.75, ay, "met3", "met5")
    path(top, "met5", [(ax, ay), (trim_ring.left + 0.75, ay)])

    # vdd: from the amplifier down over the trim array and the trim rows, picking up the trim
    # rows' ring, to a met1 strap onto the main switch ring
    strap_y = snap5(rows_y + ring_p[3] - 18.0)
    _, sx, _, _ = trunk(caps, "sump")
    rect(top, "met1", sw_right - 1.0, strap_y - 0.5, sx + 1.0, strap_y + 0.5)
    stack(top, sx, strap_y, "met1", "met5")
    _, ax, ay = ota.access("vdd", (ota_box.right, trim_box.top - 8.0))
    stack(top, ax, ay, ota.labels["vdd"][0], "met5")
    path(top, "met5", [(ax, ay), (sx, ay), (sx, strap_y)])
    _, vx, vy = tsw.access("vdd", (sx, tsw_box.top))
    stack(top, vx, vy, tsw.labels["vdd"][0], "met5")
    path(top, "met5", [(vx, vy), (sx, vy)])
    placed_ports["vdd"] = ("met5", sx, strap_y + 2.0)

    # the amplifier's gates on met5 pads above their spines, for the level above
    for name, net in OTA_PORTS.items():
        _, sx, sy = ota.labels[name]
        _, ax, ay = ota.access(name, (sx, sy))
        stack(top, ax, ay, ota.labels[name][0], "met5")
        rect(top, "met5", ax - 1.05, ay - 1.05, ax + 1.05, ay + 1.05)
        placed_ports[net] = ("met5", ax, ay)

    # The trim bridge units' bottom plates are Cs1's top plates, and both run down the right
    # edge: topn to its trunk's foot, topp to the exit of its lowest bus. A top plate swings from
    # vcmx to the summing node's common mode, so its wiring to quiet nets must match the other
    # side's, and the two routes are kept about as long. topp passes under the bridge nodes on met4.
    outside = snap5(right_edge + 2.5)
    metal, px, py = pin_point(trim, "topn")
    stack(top, px, py, metal, "met5")
    trunk_x = trunk(caps, "topn")[1]
    end = shape_under_pin(caps, "topn").bottom + 0.8
    path(top, "met5", [(px, py), (outside, py), (outside, end), (trunk_x, end)])
    outside += 3.2
    metal, px, py = pin_point(trim, "topp")
    stack(top, px, py, metal, "met4")
    path(top, "met4", [(px, py), (outside, py)], width=CHANNEL_WIDTH)
    stack(top, outside, py, "met4", "met5")
    _, (x0, y0, x1, y1) = caps.pins[("topp", "exit")]
    exit_y = (y0 + y1) / 2
    stack(top, outside, exit_y, "met4", "met5")
    path(top, "met5", [(outside, py), (outside, exit_y)])
    path(top, "met4", [(x0, exit_y), (outside, exit_y)], width=y1 - y0)

    # ports with no device get a stub at the left edge
    for k, net in enumerate(("p1db", "p2db")):
        y = line_y("p2d") + 2.0 * (k + 1)
        line(left_edge, left_edge + 2.0, y)
        placed_ports[net] = ("met4", left_edge + 0.2, y)

    # port labels in the top cell
    for net in left_ports:
        placed_ports[net] = ("met4", left_edge + 0.2, line_y(net))
    for net in ("trim%d" % bit for bit in range(6)):
        placed_ports[net] = ("met4", right_edge - 0.2, trim_line_y(net))
    for net in ("sump", "sumn", "outp", "outm"):
        metal, (x0, y0, x1, y1) = caps.pins[net]
        placed_ports[net] = (metal, (x0 + x1) / 2, (y0 + y1) / 2)
    for net in OTA_BIASES:
        placed_ports.setdefault(net, ota.labels[net])
    for net, (metal, x, y) in placed_ports.items():
        arrays.label(top, metal, net, x, y)
    missing = [net for net in PORTS if net not in placed_ports]
    labels = inner_labels([(sw, None), (ota, "xota"), (tsw, "xtrimdac")])
    return top, missing, labels


def subckt_ports(path, name):
    """Port list of a subcircuit in a SPICE file."""
    text = open(path).read().replace("\n+", " ")
    for line in text.splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == name:
            return words[2:]
    raise ValueError(f"no subcircuit {name} in {path}")


def instance_nets(path, parent, instance):
    """Child port -> parent net for one instance line of the parent subcircuit, and the child's name."""
    text = open(path).read().replace("\n+", " ")
    inside = False
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = words[1] == parent
        elif inside and words[0] == instance:
            child = words[-1]
            ports = subckt_ports(os.path.join(ROOT, "circuits", child + ".spice"), child)
            if len(ports) != len(words) - 2:
                raise ValueError(f"{instance} has {len(words) - 2} nets for {len(ports)} ports of {child}")
            return dict(zip(ports, words[1:-1])), child
    raise ValueError(f"no instance {instance} in {parent}")


def inner_labels(placed_cells):
    """One point on each inner net of the integrator, named as the schematic's flattened net
    (xota_tail for the amplifier's tail), from the named tracks of the placed children.
    placed_cells pairs each child with its schematic instance, or None for the integrator's own."""
    schematic = os.path.join(ROOT, "circuits", NAME + ".spice")
    ports = set(subckt_ports(schematic, NAME))
    labels = {}
    for placed, instance in placed_cells:
        mapping = instance_nets(schematic, NAME, instance)[0] if instance else {}
        for net, x, y in placed.tracks:
            if net in mapping:
                name = mapping[net]
            elif instance:
                name = f"{instance}_{net}"
            else:
                name = net
            if name not in ports:
                labels.setdefault(name, (x, y))
    return labels


def res_cell_label_y(layout, cell, net):
    return labels_of(layout, cell)[net][2]


def pin_point(placed, net):
    metal, (x0, y0, x1, y1) = placed.pins[net]
    return metal, (x0 + x1) / 2, (y0 + y1) / 2


def shape_under_pin(placed, net):
    """Box of the whole shape that a child's pin lies on (a trunk, a ring), in top coordinates."""
    metal, (x0, y0, x1, y1) = placed.pins[net]
    probe = db.Region(db.Box(nm(x0 - placed.x) + 1, nm(y0 - placed.y) + 1,
                             nm(x1 - placed.x) - 1, nm(y1 - placed.y) - 1))
    box = region(placed.cell.layout(), placed.cell, metal).interacting(probe).bbox()
    return db.DBox(box.left / 1000 + placed.x, box.bottom / 1000 + placed.y,
                   box.right / 1000 + placed.x, box.top / 1000 + placed.y)


def main():
    for problem in ota1.size_mismatches(os.path.join(ROOT, "circuits", "legrim_ota1.spice")):
        print("size table differs from the schematic: " + problem, file=sys.stderr)
    layout = db.Layout()
    layout.dbu = 0.001
    top, missing, labels = build(layout)
    folder = sys.argv[1] if len(sys.argv) > 1 else os.path.join(
        os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "build", "gds")
    os.makedirs(folder, exist_ok=True)
    path_out = os.path.join(folder, NAME + ".gds")
    layout.write(path_out)
    box = top.dbbox()
    print(f"{path_out}: {box.width():.1f} x {box.height():.1f} um")
    # met2 points of the inner nets, which layout/pex.tcl labels before it extracts
    with open(os.path.join(folder, NAME + ".nets"), "w") as handle:
        for net, (x, y) in sorted(labels.items()):
            handle.write(f"{net} {x:.3f} {y:.3f}\n")
    if missing:
        print("ports without geometry yet: " + " ".join(missing))


if __name__ == "__main__":
    main()
