import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import arrays  # noqa: E402
import ota1  # noqa: E402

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
ARRAY_GAP = 12.0        # between the capacitor arrays and the resistors
OTA_GAP = 30.0          # under the amplifier, for the routes that leave the arrays upwards
BELOW = 4.0             # route under both arrays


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


def strip_labels(layout, cell):
    """Drop the texts and pin shapes of a child cell, so that only the top cell names nets."""
    purposes = set(arrays.LABEL.values()) | set(arrays.PIN.values()) | {(67, 5), (67, 16)}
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
    step = 250
    candidates = []
    # each straight piece of the net: its centre line if it is thin, else a grid
    for polygon in own.each():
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


def build(layout):
    top = layout.create_cell(NAME)

    # children
    caps_cell, caps_pins = arrays.draw_array(layout, "legrim_int1_caps", arrays.INT1_STYLE, arrays.int1_grid(),
                                             left=arrays.INT1_LEFT)
    trim_cell, trim_pins = arrays.draw_array(layout, "legrim_trim_caps", arrays.TRIM_STYLE, arrays.trim_grid(),
                                             arrays.TRIM_CORNERS)
    res_cell = arrays.atest_resistors(layout)
    ota_cell = ota1.draw_ota(layout)

    # floorplan: capacitor arrays in a row, the amplifier centred above the main array
    x, y = origin_for(caps_cell, 0.0, 0.0)
    caps = Placed(top, caps_cell, x, y, caps_pins)
    caps_box = caps_cell.dbbox().moved(x, y)
    x, y = origin_for(trim_cell, caps_box.right + ARRAY_GAP, 0.0)
    trim = Placed(top, trim_cell, x, y, trim_pins)
    trim_box = trim_cell.dbbox().moved(x, y)
    x, y = origin_for(res_cell, trim_box.right + ARRAY_GAP, 0.0)
    res = Placed(top, res_cell, x, y)
    ota_box = ota_cell.dbbox()
    x = round((caps_box.center().x - ota_box.center().x) / 0.005) * 0.005
    y = round((caps_box.top + OTA_GAP - ota_box.bottom) / 0.005) * 0.005
    ota = Placed(top, ota_cell, x, y)
    ota_box = ota_box.moved(x, y)

    def pin_point(placed, net, where="top"):
        metal, (x0, y0, x1, y1) = placed.pins[net]
        return metal, (x0 + x1) / 2, (y1 - 0.8 if where == "top" else y0 + 0.8)

    # amplifier outputs to the Ci1 bottom plates, each on its own side
    route_y = caps_box.top + OTA_GAP / 2
    for net in ("outp", "outm"):
        metal, px, py = pin_point(caps, net)
        stack(top, px, py, metal, "met5")
        _, ax, ay = ota.access(net, (px, ota_box.bottom))
        stack(top, ax, ay, ota.labels[net][0], "met5")
        path(top, "met5", [(px, py), (px, route_y), (ax, route_y), (ax, ay)])

    # the bridge units' bottom plates are Cs1's top plates
    metal, px, py = pin_point(trim, "topp")
    stack(top, px, py, metal, "met5")
    _, (tx0, ty0, tx1, ty1) = caps.pins["topp"]
    path(top, "met5", [(px, py), (px, ty1 - 0.8), ((tx0 + tx1) / 2, ty1 - 0.8)])
    metal, px, py = pin_point(trim, "topn", "bottom")
    stack(top, px, py, metal, "met5")
    _, (tx0, ty0, tx1, ty1) = caps.pins["topn"]
    under = min(caps_box.bottom, trim_box.bottom) - BELOW
    trunk_x = (tx0 + tx1) / 2
    path(top, "met5", [(px, py), (px, under), (trunk_x, under), (trunk_x, shape_under_pin(caps, "topn").bottom)])

    # vss: the array rings and the resistors' tap ring on met4 along the bottom, the amplifier's
    # ring down to the main array's ring on met5
    _, (vx0, vy0, vx1, vy1) = caps.pins["vss"]
    band = vx1 - vx0
    caps_ring = shape_under_pin(caps, "vss")
    trim_ring = shape_under_pin(trim, "vss")
    y_strap = caps_ring.bottom + band / 2
    trim_y = trim_ring.bottom + band / 2
    stack(top, caps_ring.right - band / 2, y_strap, "met3", "met4")
    stack(top, trim_ring.left + band / 2, trim_y, "met3", "met4")
    path(top, "met4", [(caps_ring.right - band / 2, y_strap), (trim_ring.left + band / 2, y_strap),
                       (trim_ring.left + band / 2, trim_y)])
    _, rx, ry = res.labels["vss"]
    stack(top, trim_ring.right - band / 2, trim_y, "met3", "met4")
    stack(top, rx, ry, "met1", "met4")
    path(top, "met4", [(trim_ring.right - band / 2, trim_y), (rx, trim_y), (rx, ry)])
    _, ax, ay = ota.access("vss", (caps_box.center().x, ota_box.bottom))
    stack(top, ax, ay, ota.labels["vss"][0], "met5")
    stack(top, ax, caps_ring.top - band / 2, "met3", "met5")
    path(top, "met5", [(ax, ay), (ax, caps_ring.top - band / 2)])

    # port labels in the top cell, on the children's metal
    placed_ports = {}
    for net in ("sump", "sumn", "outp", "outm"):
        metal, (x0, y0, x1, y1) = caps.pins[net]
        placed_ports[net] = (metal, (x0 + x1) / 2, (y0 + y1) / 2)
    metal, (x0, y0, x1, y1) = caps.pins["vss"]
    placed_ports["vss"] = (metal, (x0 + x1) / 2, (y0 + y1) / 2)
    for net in ("atestp", "atestn"):
        placed_ports[net] = res.labels[net]
    for name, net in OTA_PORTS.items():
        placed_ports[net] = ota.labels[name]
    for net in OTA_BIASES + ["vdd"]:
        placed_ports[net] = ota.labels[net]
    for net, (metal, x, y) in placed_ports.items():
        arrays.label(top, metal, net, x, y)
    missing = [net for net in PORTS if net not in placed_ports]
    return top, missing


def shape_under_pin(placed, net):
    """Box of the whole shape that a child's pin lies on (a trunk, a ring), in top coordinates."""
    metal, (x0, y0, x1, y1) = placed.pins[net]
    probe = db.Region(db.Box(nm(x0 - placed.x) + 1, nm(y0 - placed.y) + 1,
                             nm(x1 - placed.x) - 1, nm(y1 - placed.y) - 1))
    box = region(placed.cell.layout(), placed.cell, metal).interacting(probe).bbox()
    return db.DBox(box.left / 1000 + placed.x, box.bottom / 1000 + placed.y,
                   box.right / 1000 + placed.x, box.top / 1000 + placed.y)


def main():
    layout = db.Layout()
    layout.dbu = 0.001
    top, missing = build(layout)
    folder = sys.argv[1] if len(sys.argv) > 1 else os.path.join(
        os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "build", "gds")
    os.makedirs(folder, exist_ok=True)
    path_out = os.path.join(folder, NAME + ".gds")
    layout.write(path_out)
    box = top.dbbox()
    print(f"{path_out}: {box.width():.1f} x {box.height():.1f} um")
    if missing:
        print("ports without geometry yet: " + " ".join(missing))


if __name__ == "__main__":
    main()
