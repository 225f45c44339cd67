import os
import sys
from contextlib import contextmanager

import klayout.db as db

import kit_pcells  # noqa: F401  registers the kit's SG13_dev library
import schematic_sizes
from schematic_sizes import SchematicError

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "MIM": (36, 0),
}
PINS = {"Metal1": (8, 2), "Metal2": (10, 2), "Metal3": (30, 2), "Metal4": (50, 2), "Metal5": (67, 2)}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
CUTS = ["Via1", "Via2", "Via3", "Via4", "TopVia1"]

# cut size, space, space in arrays over 3 x 3, enclosure below, enclosure above (um)
CUT_RULES = {
    "Cont": (0.16, 0.18, 0.20, 0.07, 0.05),
    "Via1": (0.19, 0.22, 0.29, 0.05, 0.05),
    "Via2": (0.19, 0.22, 0.29, 0.05, 0.05),
    "Via3": (0.19, 0.22, 0.29, 0.05, 0.05),
    "Via4": (0.19, 0.22, 0.29, 0.05, 0.05),
    "TopVia1": (0.42, 0.42, 0.42, 0.10, 0.42),
}

# SPACINGS OF THE SIZE CHECKS (um)
# A device footprint holds Activ, gate bar and M1/M2 rails, so it keeps the largest of their spacings, Act.b and
# M2.b. The substrate ties' pSD reaches 0.03 um past their Activ, which adds to pSD.j.
DEVICE_SPACE = 0.21
NFET_GATE_TO_TIE = 0.33
NWELL_MARGIN = 0.31
PSD_SPACE = 0.31
METAL_SPACE = {"Metal3": 0.21, "Metal4": 0.21, "Metal5": 0.21, "TopMetal1": 1.64, "MIM": 0.6}
CUT_SPACE = 0.22
TOP_METAL_WIDTH = 1.64
LANDING = 0.145       # half a Via2 or Via3 and its end-cap enclosure
FRAME = (-52.0, 0.0, 52.0, 64.0)
EPS = 1e-6


def fail(message):
    raise SystemExit(f"layout/lpf_opamp.py: {message}")


def nm(value):
    """um to dbu on the kit's 5 nm grid."""
    return 5 * int(round(value * 200))


def gap(a, b):
    """Distance between two boxes (x1, y1, x2, y2) along the axis that parts them, negative where they overlap."""
    return max(b[0] - a[2], a[0] - b[2], b[1] - a[3], a[1] - b[3])


def aligned(a, b):
    """Whether two touching boxes make a clean joint, one spanning the other across x or across y."""
    def within(low, high, outer_low, outer_high):
        return outer_low <= low + EPS and high <= outer_high + EPS

    return gap(a, b) <= EPS and (within(a[0], a[2], b[0], b[2]) or within(b[0], b[2], a[0], a[2])
                                 or within(a[1], a[3], b[1], b[3]) or within(b[1], b[3], a[1], a[3]))


def covers(outer, inner):
    return (outer[0] <= inner[0] + EPS and outer[1] <= inner[1] + EPS
            and inner[2] <= outer[2] + EPS and inner[3] <= outer[3] + EPS)


def where(box):
    return f"x {box[0]:.2f} to {box[2]:.2f}, y {box[1]:.2f} to {box[3]:.2f} um"


class Canvas:
    """Shapes in um on one cell, with the record that the op-amp's size checks compare."""

    TRACKED = ("Metal3", "Metal4", "Metal5", "TopMetal1", "MIM")

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.metal = []      # layer, box, net (None for a net of its own), owner
        self.parts = []      # kind ("ptap", "ntap", "res" or "wire"), box, owner
        self.devices = []
        self.wells = []
        self.vias = []       # Via3s of columns
        self.cut_boxes = {"Via2": [], "Via3": []}
        self.tag = (None, None)

    def layer(self, name):
        return self.layout.layer(*LAYERS[name])

    @contextmanager
    def tagged(self, net, owner):
        saved = self.tag
        self.tag = (net, owner) if net is not None else saved
        try:
            yield
        finally:
            self.tag = saved

    def box(self, name, x1, y1, x2, y2, net=None, owner=None):
        shape = db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2)))
        self.cell.shapes(self.layer(name)).insert(shape)
        extent = (min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        if name in self.TRACKED:
            tag = (net, owner) if net is not None else self.tag
            self.metal.append((name, extent, *tag))
        elif name == "NWell":
            self.wells.append(extent)
        return shape

    def hwire(self, name, x1, x2, y, width):
        return self.box(name, x1, y - width / 2, x2, y + width / 2)

    def vwire(self, name, x, y1, y2, width):
        return self.box(name, x - width / 2, y1, x + width / 2, y2)

    def cuts(self, cut, x1, y1, x2, y2):
        """Fill a box with cuts, centred, the box already inset by the enclosure."""
        size, space, array_space, _, _ = CUT_RULES[cut]
        x1, x2, y1, y2 = min(x1, x2), max(x1, x2), min(y1, y2), max(y1, y2)

        def count(length, gap):
            return max(1, int((length - size) / (size + gap) + 1e-6) + 1)

        nx, ny = count(x2 - x1, space), count(y2 - y1, space)
        if nx > 3 and ny > 3:
            space = array_space
            nx, ny = count(x2 - x1, space), count(y2 - y1, space)
        pitch = size + space
        x0 = (x1 + x2) / 2 - ((nx - 1) * pitch + size) / 2
        y0 = (y1 + y2) / 2 - ((ny - 1) * pitch + size) / 2
        for i in range(nx):
            for j in range(ny):
                x, y = x0 + i * pitch, y0 + j * pitch
                self.box(cut, x, y, x + size, y + size)
                if cut in self.cut_boxes:
                    self.cut_boxes[cut].append((tuple(nm(v) / 1000 for v in (x, y, x + size, y + size)), self.tag[1]))

    def stack(self, bottom, top, x1, y1, x2, y2, net=None):
        """Metal boxes from bottom to top over one box, with the cuts between."""
        low, high = METALS.index(bottom), METALS.index(top)
        x1, x2, y1, y2 = min(x1, x2), max(x1, x2), min(y1, y2), max(y1, y2)
        with self.tagged(net, f"{net} contact stack"):
            for level in range(low, high + 1):
                self.box(METALS[level], x1, y1, x2, y2)
        for level in range(low, high):
            cut = CUTS[level]
            inset = max(CUT_RULES[cut][3:])
            self.cuts(cut, x1 + inset, y1 + inset, x2 - inset, y2 - inset)

    def pcell(self, name, params, x, y, rotation=0):
        child = self.layout.create_cell(name, "SG13_dev", params)
        self.cell.insert(db.CellInstArray(child.cell_index(), db.Trans(rotation, False, nm(x), nm(y))))
        return child

    def extent(self, child, x, y, rotation=0, layer=None):
        """A placed PCell's box in um, on one layer or on all of them."""
        box = child.bbox() if layer is None else child.bbox(self.layer(layer))
        box = box.transformed(db.Trans(rotation, False, nm(x), nm(y)))
        return (box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000)

    # TAPS
    def ptap(self, x1, y1, x2, y2):
        x1, x2 = min(x1, x2), max(x1, x2)
        self.box("Activ", x1, y1, x2, y2)
        self.box("pSD", x1 - 0.03, y1 - 0.03, x2 + 0.03, y2 + 0.03)
        self.box("Metal1", x1, y1, x2, y2)
        self.cuts("Cont", x1 + 0.07, y1 + 0.07, x2 - 0.07, y2 - 0.07)
        self.parts.append(("ptap", (x1, y1, x2, y2), f"the substrate tie at {where((x1, y1, x2, y2))}"))

    def ntap(self, x1, y1, x2, y2):
        x1, x2 = min(x1, x2), max(x1, x2)
        self.box("Activ", x1, y1, x2, y2)
        self.box("Metal1", x1, y1, x2, y2)
        self.cuts("Cont", x1 + 0.07, y1 + 0.07, x2 - 0.07, y2 - 0.07)
        self.parts.append(("ntap", (x1, y1, x2, y2), f"the well tie at {where((x1, y1, x2, y2))}"))

    # TRANSISTORS
    def mos(self, kind, finger, length, fingers, x, y, gate="top", gate_rail=True, name=None):
        """One PCell, its gates joined by a contacted poly bar on one side and an M1/M2 gate rail."""
        total = round(finger * fingers, 4)
        self.pcell(kind, {"w": f"{total:g}u", "l": f"{length:g}u", "ng": str(fingers)}, x, y)
        device = Device(self, kind, finger, length, fingers, x, y, gate, gate_rail, name or kind)
        self.devices.append(device)
        return device


class Device:
    def __init__(self, canvas, kind, finger, length, fingers, x, y, gate, gate_rail, name):
        self.canvas = canvas
        self.kind, self.name, self.length, self.fingers = kind, name, length, fingers
        self.finger, self.x, self.y = finger, x, y
        self.top = y + finger
        pitch = length + 0.38
        self.width = fingers * pitch + 0.3
        self.stripes = [x + 0.15 + i * pitch for i in range(fingers + 1)]
        starts = [x + 0.34 + i * pitch for i in range(fingers)]
        bar_x1, bar_x2 = gate_bar(x, length, fingers)
        if gate == "top":
            edge = y + finger
            poly = (edge + 0.18, edge + 0.62)
            rail = (edge + 0.34, edge + 0.60)
        else:
            poly = (y - 0.62, y - 0.18)
            rail = (y - 0.60, y - 0.34)
        canvas.box("GatPoly", bar_x1, poly[0], bar_x2, poly[1])
        canvas.cuts("Cont", bar_x1 + 0.07, rail[0] + 0.05, bar_x2 - 0.07, rail[1] - 0.05)
        canvas.box("Metal1", bar_x1, rail[0], bar_x2, rail[1])
        gate_end = bar_x2
        if gate_rail:
            gate_end = max(bar_x2, bar_x1 + 0.6)
            canvas.box("Metal2", bar_x1, rail[0], gate_end, rail[1])
            canvas.cuts("Via1", bar_x1 + 0.05, rail[0], bar_x2 - 0.05, rail[1])
        self.gate = (bar_x1, rail[0], bar_x2, rail[1])
        self.gate_y = (rail[0] + rail[1]) / 2
        self.gate_span = (bar_x1, gate_end) if gate_rail else None
        self.rails = {}
        # The reach adds the M1 stripes carried out to a tap to the footprint.
        low, high = (y - 0.18, self.top + 0.62) if gate == "top" else (y - 0.62, self.top + 0.18)
        self.body = (x, low, max(self.right, gate_end), high)
        self.reach = self.body
        self.channel = (starts[0], y, starts[-1] + length, self.top)
        self.psd = (x - 0.18, y - 0.3, self.right + 0.18, self.top + 0.3)

    @property
    def right(self):
        return self.x + self.width

    def terminal(self, which):
        return [s for i, s in enumerate(self.stripes) if (i % 2 == 0) == (which == "S")]

    def rail(self, which, y1, y2):
        """An M2 rail across the device, with Via1 on every stripe of one terminal."""
        if y1 < self.y - EPS or y2 > self.top + EPS:
            fail(f"{self.name} has its {which} rail at y {y1:.2f} to {y2:.2f} um, outside its {self.finger:g} um "
                 f"finger at y {self.y:.2f} to {self.top:.2f} um. The finger is too short for the rails of its row.")
        for other, (low, high) in self.rails.items():
            if min(y2, high) - max(y1, low) > -DEVICE_SPACE:
                fail(f"{self.name} has its {which} and {other} rails closer than {DEVICE_SPACE} um on a "
                     f"{self.finger:g} um finger. The finger is too short for both rails.")
        self.rails[which] = (y1, y2)
        for s in self.terminal(which):
            self.canvas.box("Metal1", s - 0.105, y1, s + 0.105, y2)
            self.canvas.cuts("Via1", s - 0.095, y1 + 0.05, s + 0.095, y2 - 0.05)
        self.canvas.box("Metal2", self.x + 0.05, y1, self.right - 0.05, y2)
        return (y1 + y2) / 2

    def extend(self, which, y):
        """Carry the stripes of one terminal in M1 out of the active area to a tap at y."""
        edge = self.y if y < self.y else self.y + self.finger
        for s in self.terminal(which):
            self.canvas.box("Metal1", s - 0.08, edge, s + 0.08, y)
        r = self.reach
        self.reach = (r[0], min(r[1], y), r[2], max(r[3], y))

    def lands(self, which, x):
        """Stop unless a column's Via2 at x lands on the rail of one terminal ("S", "D" or "gate")."""
        extent = self.gate_span if which == "gate" else (self.x + 0.05, self.right - 0.05)
        if x - LANDING < extent[0] - EPS or x + LANDING > extent[1] + EPS:
            rail = {"S": "source", "D": "drain", "gate": "gate"}[which]
            fail(f"{self.name} no longer holds the M3 column of its {rail} at x = {x:.2f} um on its {rail} rail, "
                 f"which runs from x {extent[0]:.2f} to {extent[1]:.2f} um. The piece is too narrow or has moved "
                 f"off its column.")


def label(layout, cell, name, layer, box):
    """A port label with its pin shape."""
    cell.shapes(layout.layer(*PINS[layer])).insert(box)
    text = db.Text(name, db.Trans(box.center().x, box.center().y))
    cell.shapes(layout.layer(PINS[layer][0], 25)).insert(text)


def span(length, fingers):
    """Width of a MOS PCell's active area in um."""
    return fingers * (length + 0.38) + 0.3


def place(x, width, side):
    """Left edge of a device at x from the axis, its side's mirror image for side -1."""
    return x if side > 0 else -x - width


COLUMN = 0.38   # M3 column width, under the wide-metal limit
BUS = 0.6       # M4 bus width


def column(canvas, x, taps=(), buses=(), ends=(), net=None, owner=None):
    """An M3 column with Via2 onto M2 rails at taps and Via3 onto M4 buses at buses."""
    points = list(taps) + list(buses) + list(ends)
    low, high = min(points), max(points)
    owner = owner or f"the {net} column at x = {x:.2f} um"
    with canvas.tagged(net, owner):
        canvas.vwire("Metal3", x, low - 0.2, high + 0.2, COLUMN)
        for y in taps:
            canvas.cuts("Via2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        for y in buses:
            canvas.cuts("Via3", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
            canvas.vias.append((x, y, owner))


def bus(canvas, y, x1, x2, net=None):
    with canvas.tagged(net, f"the {net} bus at y = {y:.2f} um"):
        canvas.hwire("Metal4", x1, x2, y, BUS)


def size_text(size):
    return f"w={size.w:g}u l={size.l:g}u" + (f" ng={size.ng}" if hasattr(size, "ng") else "")


def called(subckt, size, piece=""):
    """A device as the errors name it, with the size on its schematic line and the piece drawn."""
    return f"{subckt} {size.name} ({size_text(size)}{', ' + piece if piece else ''})"


def finger_count(count):
    return f"{count} finger{'s' if count != 1 else ''}"


def matched(sizes, pairs, subckt):
    """Stop unless both devices of each mirrored or common-centroid pair have one size."""
    for first, second in pairs:
        if size_text(sizes[first]) != size_text(sizes[second]):
            fail(f"{subckt} {first} ({size_text(sizes[first])}) and {second} ({size_text(sizes[second])}) differ. "
                 f"The layout draws them as the matched halves of one pair, so they must have one size.")


# PLACEMENT (um, x from the axis)
SIDE = {-1: "left", 1: "right"}

# input pair rows: y, outer pieces, inner pieces
PAIR_ROWS = [(15.3, "inp", "inn"), (20.3, "inn", "inp")]
PAIR_EDGES = (12.16, 24.62)   # outer edges of the inner and the outer pieces
PAIR_DUMMY = 25.22

# load rows: start, y, gate side, tap, drain rail from the gate edge, and the slots with their drain and gate
# columns (a diode's one column takes both)
LOAD_GAP = 0.7
LOAD_ROWS = [
    (0.35, 26.4, "top", 25.7, (0.9, 0.2),
     [("xcrossp", 3.0, 1.6), ("xdioden", 8.5, None), ("xcrossn", 16.0, 14.5), ("xdiodep", 20.5, None)]),
    (9.0, 30.3, "bottom", 33.3, (0.7, 1.4),
     [("xcrossp", 10.9, 11.9), ("xdioden", 15.25, None), ("xcrossn", 18.6, 19.6), ("xdiodep", 24.9, None)]),
]
LOAD_NETS = {"xcrossp": ("s1p", "s1n"), "xdioden": ("s1n", "s1n"), "xcrossn": ("s1n", "s1p"),
             "xdiodep": ("s1p", "s1p")}
ROW_NAMES = ("lower", "upper")

# output PMOS rows: y, gate side, tap
OUT_X = 27.0
OUT_ROWS = [(26.4, "top", 25.7), (30.6, "bottom", 33.3), (34.5, "top", 33.8), (38.7, "bottom", 41.4)]
OUT_RAIL = {"top": (1.0, 0.3), "bottom": (0.6, 1.3)}

# inner lower corners of the Miller MIM and the nulling resistor
MILLER_X, MILLER_Y = 37.0, 44.0
RZ_X, RZ_Y = 28.0, 44.6


def band(device, gate, offsets):
    """A rail at fixed offsets from the device's gated edge."""
    a, b = offsets
    return (device.top - a, device.top - b) if gate == "top" else (device.y + a, device.y + b)


def gate_bar(x, length, fingers):
    """The contacted poly bar that joins a MOS PCell's gates, from its left edge x: (x1, x2)."""
    pitch = length + 0.38
    bar_x1, bar_x2 = x + 0.34, x + 0.34 + (fingers - 1) * pitch + length
    if bar_x2 - bar_x1 < 0.34:
        middle = (bar_x1 + bar_x2) / 2
        bar_x1, bar_x2 = middle - 0.17, middle + 0.17
    return bar_x1, bar_x2


def landing(near, length, fingers, side, which):
    """The x range where a column's via lands on the drain ("D") or gate rail of a piece whose inner edge is near."""
    x = place(near, span(length, fingers), side)
    if which == "D":
        low, high = x + 0.05 + LANDING, x + span(length, fingers) - 0.05 - LANDING
    else:
        bar_x1, bar_x2 = gate_bar(x, length, fingers)
        low, high = bar_x1 + LANDING, max(bar_x2, bar_x1 + 0.6) - LANDING
    return (low, high) if side > 0 else (-high, -low)


def settle(x, ranges, name, rail):
    """A column keeps its x while that lands on every range, and otherwise takes the nearest x that does."""
    low, high = max(r[0] for r in ranges), min(r[1] for r in ranges)
    if low > high + EPS:
        fail(f"{name} has no x where one column lands on the {rail} rails of both its mirrored pieces. The pieces "
             f"are too narrow for their columns.")
    return round(min(max(x, low), high), 6)


def in_frame(name, box, room):
    """Stop unless a box lies inside the op-amp's frame, at which the biquad places its neighbours."""
    if not covers(FRAME, box):
        fail(f"{name} reaches {where(box)}, past the op-amp's frame at {where(FRAME)}. {room}")


def draw(layout, sizes=None):
    """The op-amp cell and its ports, drawn to the sizes of its schematics or to the given (op-amp, CMFB) sizes."""
    try:
        op, cm = sizes or schematic_sizes.schematic()
    except SchematicError as error:
        fail(str(error))
    matched(op, [("xinp", "xinn"), ("xdiodep", "xdioden"), ("xcrossp", "xcrossn"), ("xoutp", "xoutn"),
                 ("xsinkp", "xsinkn"), ("xrzp", "xrzn"), ("xccp", "xccn")], "lpf_opamp")
    matched(cm, [("xsensep", "xsensen"), ("xforwardp", "xforwardn"), ("xbypassp", "xbypassn"),
                 ("xsense", "xref"), ("xfolddiode", "xdummydiode")], "lpf_cmfb")
    try:
        piece_fingers = schematic_sizes.pair_pieces(op["xinp"])
        split = {name: schematic_sizes.load_split(op[name], -1 if name.endswith("p") else 1) for name in LOAD_NETS}
        row_fingers = schematic_sizes.output_rows(op["xoutp"], len(OUT_ROWS))
    except SchematicError as error:
        fail(str(error))

    cell = layout.create_cell("lpf_opamp")
    c = Canvas(layout, cell)
    ports = {}

    # SUBSTRATE TIES AND WELL
    c.ptap(-51.97, 0.03, 51.97, 0.6)
    c.ptap(-24.0, 35.6, 24.0, 36.1)
    c.box("NWell", -50.2, 24.5, 50.2, 34.5)
    # The side ties run beside the tail and beyond the pair's row ends, whose outer pieces reach past the tail.
    for s in (-1, 1):
        c.ptap(s * 22.7, 0.6, s * 23.2, 13.6)
        c.ptap(s * 26.8, 14.5, s * 27.3, 23.5)
        c.box("NWell", s * 25.5, 34.5, s * 50.2, 42.6)
        c.ntap(s * 26.5, 41.4, s * 49.5, 41.9)
    c.ntap(-49.5, 25.2, 49.5, 25.7)
    c.ntap(-49.5, 33.3, 49.5, 33.8)

    # TAIL
    t = op["xtail"]
    tail = c.mos("nmos", t.finger, t.l, t.ng, -span(t.l, t.ng) / 2, 1.3,
                 name=called("lpf_opamp", t, "tail"))
    tail.extend("S", 0.6)
    tail_rail = tail.rail("D", tail.top - 1.9, tail.top - 0.5)
    tail.lands("gate", -0.7)

    # INPUT PAIR
    # Two rows of four equal pieces, outer pieces xinp in the lower row and xinn in the upper one, so both devices
    # share one centroid on the axis. Each piece grows from its outer edge towards the axis. One dummy, drawn to
    # the pair's finger, closes each row end.
    pair = op["xinp"]
    gate_bus = {"inp": 19.0, "inn": 14.2}
    drain_bus = {"inp": 24.2, "inn": 25.1}
    drain_net = {"inp": "s1p", "inn": "s1n"}
    source_rails = [tail_rail]
    pieces = []
    for row, (y, outer, inner) in enumerate(PAIR_ROWS):
        for s in (-1, 1):
            for edge, net in ((PAIR_EDGES[0], inner), (PAIR_EDGES[1], outer)):
                width = span(pair.l, piece_fingers)
                position = "outer" if edge == PAIR_EDGES[1] else "inner"
                piece = c.mos("nmos", pair.finger, pair.l, piece_fingers, place(edge - width, width, s), y,
                              gate="bottom", name=called("lpf_opamp", op["x" + net],
                                                         f"input pair, {ROW_NAMES[row]} row, {SIDE[s]} {position} "
                                                         f"piece of {finger_count(piece_fingers)}"))
                drain = piece.rail("D", piece.top - 0.7, piece.top - 0.2)
                source_rails.append(piece.rail("S", y + 0.2, y + 0.7))
                pieces.append((s, edge, net, piece.gate_y, drain, piece))
            width = span(pair.l, 1)
            dummy = c.mos("nmos", pair.finger, pair.l, 1, place(PAIR_DUMMY, width, s), y, gate="bottom",
                          gate_rail=False, name=f"the input pair's {SIDE[s]} dummy in the {ROW_NAMES[row]} row")
            dummy.extend("S", dummy.gate_y)
            dummy.extend("D", dummy.gate_y)
            c.box("Metal1", s * PAIR_DUMMY, dummy.gate[1], s * 27.3, dummy.gate[3])
    for index, (s, edge, net, gate_y, drain_y, piece) in enumerate(pieces):
        upper = index >= 4
        gate_x = s * (edge - (1.6 if upper else 0.7))
        drain_x = s * (edge - (3.4 if upper else 2.5))
        piece.lands("gate", gate_x)
        piece.lands("D", drain_x)
        piece.lands("S", s * (edge - 5.5))
        column(c, gate_x, taps=[gate_y], buses=[gate_bus[net]], net=net, owner=f"the gate column of {piece.name}")
        column(c, drain_x, taps=[drain_y], buses=[drain_bus[net]], net=drain_net[net],
               owner=f"the drain column of {piece.name}")
    for s in (-1, 1):
        for edge in PAIR_EDGES:
            tail.lands("D", s * (edge - 5.5))
            column(c, s * (edge - 5.5), taps=sorted(set(source_rails)), net="tail",
                   owner=f"the pair's source column at x = {s * (edge - 5.5):.2f} um")
    # Each input leaves on the side of the output that it inverts, where its feedback network lies.
    bus(c, gate_bus["inp"], -24.3, 52.0, net="inp")
    bus(c, gate_bus["inn"], -52.0, 23.4, net="inn")
    bus(c, drain_bus["inp"], -29.2, 25.2, net="s1p")
    bus(c, drain_bus["inn"], -22.5, 29.2, net="s1n")
    ports["inp"] = [("Metal4", db.Box(nm(51.0), nm(18.7), nm(52.0), nm(19.3)))]
    ports["inn"] = [("Metal4", db.Box(nm(-52.0), nm(13.9), nm(-51.0), nm(14.5)))]

    # DIODE AND CROSS-COUPLED LOADS
    # Two rows mirrored about the axis, cross-coupled and diode pieces alternating and packed outwards. The upper
    # row lies beside the CMFB's folded loads. Each column stays where it is drawn while it lands on both mirrored
    # pieces, so that a resized piece moves no column that still fits.
    s1 = {"s1p": drain_bus["inp"], "s1n": drain_bus["inn"]}
    starts = {}
    for row, (start, y, gate, tap, rail, slots) in enumerate(LOAD_ROWS):
        for s in (-1, 1):
            x = start
            for slot, (name, _, _) in enumerate(slots):
                starts[row, s, slot] = x
                x += span(op[name].l, split[name][row][s]) + LOAD_GAP
            end, room = x - LOAD_GAP, OUT_X - 2 * 0.18 - PSD_SPACE
            if end > room + EPS:
                loads = ", ".join(f"{split[name][row][s]} of {called('lpf_opamp', op[name])}" for name, _, _ in slots)
                fail(f"The {ROW_NAMES[row]} load row would reach {end:.2f} um from the axis on the {SIDE[s]} with "
                     f"{loads}. It has room up to {room:.2f} um, where the output PMOS's pSD begins.")
    columns = {}
    for row, (start, y, gate, tap, rail, slots) in enumerate(LOAD_ROWS):
        for slot, (name, drain_x, gate_x) in enumerate(slots):
            device = op[name]
            mirrored = [(s, starts[row, s, slot], split[name][row][s]) for s in (-1, 1)]
            rails = {"D": (drain_x, ("D",) if gate_x is not None else ("D", "gate")), "gate": (gate_x, ("gate",))}
            for key, (x, terminals) in rails.items():
                if x is not None:
                    ranges = [landing(near, device.l, count, s, terminal)
                              for s, near, count in mirrored for terminal in terminals]
                    owner = called("lpf_opamp", device, f"{ROW_NAMES[row]} load row")
                    columns[row, slot, key] = settle(x, ranges, owner, " and ".join(terminals))
    for row, (start, y, gate, tap, rail, slots) in enumerate(LOAD_ROWS):
        for s in (-1, 1):
            for slot, (name, _, gate_column) in enumerate(slots):
                device = op[name]
                fingers = split[name][row][s]
                x = starts[row, s, slot]
                width = span(device.l, fingers)
                load = c.mos("pmos", device.finger, device.l, fingers, place(x, width, s), y, gate=gate,
                             name=called("lpf_opamp", device, f"{ROW_NAMES[row]} load row, {SIDE[s]} piece of "
                                                                 f"{finger_count(fingers)}"))
                load.extend("S", tap)
                drain = load.rail("D", *band(load, gate, rail))
                drain_signal, gate_signal = LOAD_NETS[name]
                drain_x = s * columns[row, slot, "D"]
                load.lands("D", drain_x)
                if gate_column is None:
                    load.lands("gate", drain_x)
                    column(c, drain_x, taps=[drain, load.gate_y], buses=[s1[drain_signal]], net=drain_signal,
                           owner=f"the drain and gate column of {load.name}")
                else:
                    gate_x = s * columns[row, slot, "gate"]
                    load.lands("gate", gate_x)
                    column(c, drain_x, taps=[drain], buses=[s1[drain_signal]], net=drain_signal,
                           owner=f"the drain column of {load.name}")
                    column(c, gate_x, taps=[load.gate_y], buses=[s1[gate_signal]], net=gate_signal,
                           owner=f"the gate column of {load.name}")

    # OUTPUT STAGE AND MILLER COMPENSATION
    # Each side holds its output PMOS as four rows that share their well ties in pairs, ng/4 fingers a row with
    # any remainder on the first rows, the sink below them and the nulling resistor and MIM above.
    out, sink_size, rz, cc = op["xoutp"], op["xsinkp"], op["xrzp"], op["xccp"]
    for s, out_net, s1_net, z_net in ((-1, "outp", "s1p", "zp"), (1, "outn", "s1n", "zn")):
        suffix = "p" if s < 0 else "n"
        drains, gates = [], []
        for i, (y, gate, tap) in enumerate(OUT_ROWS):
            fingers = row_fingers[i]
            device = c.mos("pmos", out.finger, out.l, fingers, place(OUT_X, span(out.l, fingers), s), y, gate=gate,
                           name=called("lpf_opamp", op["xout" + suffix], f"output PMOS, row {i + 1} of 4, "
                                                                             f"{finger_count(fingers)}"))
            device.extend("S", tap)
            drains.append(device.rail("D", *band(device, gate, OUT_RAIL[gate])))
            gates.append(device.gate_y)
            device.lands("D", s * 46.0)
            device.lands("gate", s * 29.0)
        sink = c.mos("nmos", sink_size.finger, sink_size.l, sink_size.ng,
                     place(OUT_X, span(sink_size.l, sink_size.ng), s), 1.3,
                     name=called("lpf_opamp", op["xsink" + suffix], "sink"))
        sink.extend("S", 0.6)
        drains.append(sink.rail("D", sink.top - 1.7, sink.top - 0.4))
        sink.lands("gate", s * 28.0)
        sink.lands("D", s * 46.0)
        column(c, s * 28.0, taps=[sink.gate_y], buses=[10.0], net="cmctl", owner=f"the gate column of {sink.name}")

        column(c, s * 46.0, taps=drains, buses=[20.0], ends=[43.1], net=out_net, owner=f"the {out_net} column")
        bus(c, 20.0, s * 45.7, s * 52.0, net=out_net)
        ports[out_net] = [("Metal4", db.Box(nm(min(s * 51.0, s * 52.0)), nm(19.7), nm(max(s * 51.0, s * 52.0)),
                                            nm(20.3)))]
        column(c, s * 29.0, taps=gates, buses=[s1[s1_net]], ends=[44.3], net=s1_net,
               owner=f"the {s1_net} column to the output gates and xrz{suffix}")

        # Miller MIM
        x = place(MILLER_X, cc.w, s)
        mim = c.pcell("cmim", {"w": f"{cc.w:g}u", "l": f"{cc.l:g}u"}, x, MILLER_Y)
        name = called("lpf_opamp", op["xcc" + suffix], "Miller MIM")
        bottom_plate = c.extent(mim, x, MILLER_Y, layer="Metal5")
        in_frame(name, bottom_plate, f"The Miller MIM has room for w up to {FRAME[2] - MILLER_X - 0.6:.1f} um "
                                     f"outwards and l up to {FRAME[3] - MILLER_Y - 0.6:.1f} um upwards.")
        top_plate = c.extent(mim, x, MILLER_Y, layer="TopMetal1")
        c.metal += [("Metal5", bottom_plate, out_net, name), ("TopMetal1", top_plate, z_net, name),
                    ("MIM", c.extent(mim, x, MILLER_Y, layer="MIM"), f"xcc{suffix}", name)]
        contact = (min(s * 45.4, s * 46.6), 42.7, max(s * 45.4, s * 46.6), 43.5)
        c.box("Metal5", *contact, net=out_net, owner=f"the {out_net} contact to {name}")
        c.stack("Metal3", "Metal5", min(s * 45.7, s * 46.3), 42.8, max(s * 45.7, s * 46.3), 43.3, net=out_net)
        if not covers(bottom_plate, (contact[0], contact[3], contact[2], contact[3])):
            fail(f"{name} no longer covers the {out_net} contact at {where(contact)} with its bottom plate. "
                 f"Its w must be at least {46.6 - MILLER_X - 0.6:.1f} um.")

        # nulling resistor
        x = place(RZ_X, rz.w, s)
        name = called("lpf_opamp", op["xrz" + suffix], "nulling resistor")
        resistor = c.pcell("rppd", {"w": f"{rz.w:g}u", "l": f"{rz.l:g}u", "b": "0", "ps": "0.18u"}, x, RZ_Y)
        c.parts.append(("res", c.extent(resistor, x, RZ_Y), name))
        top = RZ_Y + rz.l
        c.stack("Metal1", "Metal3", x + 0.02, RZ_Y - 0.43, x + rz.w - 0.02, RZ_Y - 0.13, net=s1_net)
        c.stack("Metal1", "Metal5", x + 0.02, top + 0.13, x + rz.w - 0.02, top + 0.43, net=z_net)
        c.box("Metal5", x + 0.02, top + 0.13, x + rz.w - 0.02, top + 1.9, net=z_net, owner=f"the top contact of {name}")
        c.cuts("TopVia1", x + rz.w / 2 - 0.21, top + 1.2, x + rz.w / 2 + 0.21, top + 1.62)
        strip = (min(s * (RZ_X - 0.2), s * (MILLER_X + 0.5)), top + 0.5,
                 max(s * (RZ_X - 0.2), s * (MILLER_X + 0.5)), top + 2.2)
        c.box("TopMetal1", *strip, net=z_net, owner=f"the strip from {name} to the Miller MIM")
        if not (x + 0.02 <= s * 29.0 - COLUMN / 2 + EPS and s * 29.0 + COLUMN / 2 <= x + rz.w - 0.02 + EPS):
            fail(f"{name} no longer holds the {s1_net} column at 29.00 um from the axis on its lower contact. Its w "
                 f"must be at least {29.0 + COLUMN / 2 + 0.02 - RZ_X:.2f} um.")
        in_frame(name, strip, "Its top end, with the strip 2.2 um above it, must stay inside the frame.")
        if not covers((strip[0], top_plate[1], strip[2], top_plate[3]), strip):
            fail(f"{name} no longer has its strip, 0.5 to 2.2 um above its top end, on the top plate of xcc{suffix} "
                 f"at y {top_plate[1]:.2f} to {top_plate[3]:.2f} um. The resistor is too long for the MIM, or the "
                 f"MIM too short.")
        if min(strip[2], top_plate[2]) - max(strip[0], top_plate[0]) <= EPS:
            fail(f"{name} no longer reaches the top plate of xcc{suffix} with its strip, which ends 0.5 um inside "
                 f"the MIM. The kit's PCell sets the plate further in for this MIM size.")

    # SINK BIAS LINE
    bus(c, 10.0, -28.2, 28.2, net="cmctl")
    column(c, 0.0, buses=[10.0, 34.6], net="cmctl", owner="the sink bias column on the axis")
    bus(c, 34.6, -6.8, 0.2, net="cmctl")

    # CMFB FOLDED LOADS
    # The mirror grows rightwards from its left edge, the fold diode and its dummy outwards from the axis.
    mirror_size, fold_size = cm["xfoldmirror"], cm["xfolddiode"]
    mirror = c.mos("pmos", mirror_size.finger, mirror_size.l, mirror_size.ng, -8.0, 30.6, gate="bottom",
                   name=called("lpf_cmfb", mirror_size))
    width = span(fold_size.l, fold_size.ng)
    fold = c.mos("pmos", fold_size.finger, fold_size.l, fold_size.ng, place(1.58, width, -1), 30.6, gate="bottom",
                 name=called("lpf_cmfb", fold_size))
    dummy = c.mos("pmos", fold_size.finger, fold_size.l, fold_size.ng, place(1.58, width, 1), 30.6, gate="bottom",
                  name=called("lpf_cmfb", cm["xdummydiode"]))
    for device in (mirror, fold, dummy):
        device.extend("S", 33.3)
    c.box("Metal2", mirror.gate[0], mirror.gate[1], fold.gate[2], fold.gate[3])
    mirror_rail = mirror.rail("D", mirror.y + 0.6, mirror.y + 1.3)
    fold_rail = fold.rail("D", fold.y + 0.6, fold.y + 1.3)
    dummy_rail = dummy.rail("D", dummy.y + 0.6, dummy.y + 1.3)

    # CMFB ERROR AMPLIFIER
    # The sense and reference devices grow outwards from the tail, the control diode leftwards from its right
    # edge.
    tail_size, sense_size, control_size = cm["xtail"], cm["xsense"], cm["xctldiode"]
    amp_tail = c.mos("nmos", tail_size.finger, tail_size.l, tail_size.ng, -span(tail_size.l, tail_size.ng) / 2,
                     36.8, name=called("lpf_cmfb", tail_size, "error amplifier's tail"))
    amp_tail.extend("S", 36.1)
    amp_tail.rail("D", amp_tail.y + 0.2, amp_tail.y + 0.7)
    width = span(sense_size.l, sense_size.ng)
    c.box("Metal2", -(1.66 + width) + 0.05, 37.0, 1.66 + width - 0.05, 37.5)
    c.box("Metal2", -1.0, amp_tail.gate[1], amp_tail.gate[0], amp_tail.gate[3])
    sense = c.mos("nmos", sense_size.finger, sense_size.l, sense_size.ng, place(1.66, width, -1), 36.8,
                  name=called("lpf_cmfb", sense_size))
    reference = c.mos("nmos", sense_size.finger, sense_size.l, sense_size.ng, place(1.66, width, 1), 36.8,
                      name=called("lpf_cmfb", cm["xref"]))
    for device in (sense, reference):
        device.rail("S", device.y + 0.2, device.y + 0.7)
    sense_drain = sense.rail("D", sense.top - 1.0, sense.top - 0.3)
    reference_drain = reference.rail("D", reference.top - 1.0, reference.top - 0.3)
    width = span(control_size.l, control_size.ng)
    control = c.mos("nmos", control_size.finger, control_size.l, control_size.ng, place(6.0, width, -1), 36.8,
                    name=called("lpf_cmfb", control_size))
    control.extend("S", 36.1)
    control_rail = control.rail("D", control.top - 1.2, control.top - 0.4)

    for device, which, x in ((fold, "gate", -2.7), (fold, "D", -2.7), (sense, "D", -2.7),
                             (dummy, "gate", 2.7), (dummy, "D", 2.7), (reference, "D", 2.7),
                             (mirror, "D", -6.6), (control, "D", -6.6), (control, "gate", -6.6),
                             (sense, "gate", -2.9), (reference, "gate", 2.9)):
        device.lands(which, x)
    if amp_tail.gate_span[1] < -0.7 + LANDING:
        fail(f"{amp_tail.name} no longer reaches the vbn column at x = -0.70 um with its gate rail.")
    column(c, -2.7, taps=[fold.gate_y, fold_rail, sense_drain], net="fold", owner="the CMFB's fold column")
    column(c, 2.7, taps=[dummy.gate_y, dummy_rail, reference_drain], net="dummy", owner="the CMFB's dummy column")
    column(c, -6.6, taps=[mirror_rail, control_rail, control.gate_y], buses=[34.6], ends=[53.1], net="cmctl",
           owner="the cmctl column")
    column(c, -0.7, taps=[tail.gate_y, amp_tail.gate_y], ends=[0.2], net="vbn", owner="the vbn column")
    ports["vbn"] = [("Metal3", db.Box(nm(-0.89), nm(0.0), nm(-0.51), nm(1.0)))]
    column(c, -2.9, taps=[sense.gate_y, 52.2], net="sense", owner="the CMFB's sense column")
    column(c, 2.9, taps=[reference.gate_y], ends=[63.8], net="vcm", owner="the vcm column")
    ports["vcm"] = [("Metal3", db.Box(nm(2.71), nm(63.0), nm(3.09), nm(64.0)))]

    # CMFB SENSE RESISTORS AND CAPACITORS
    # Each sense resistor lies along x from 2.53 um beside the axis, and its outer end brings the column to the sen
    # bus with it. The MIMs grow outwards and upwards, and the top-plate strip starts 1 um inside the bypass MIM.
    c.box("Metal2", -16.5, 52.0, 16.5, 52.4)
    c.parts.append(("wire", (-16.5, 52.0, 16.5, 52.4), "the CMFB's sense node rail"))
    c.box("Metal5", -1.9, 53.4, 1.9, 54.4, net="cmctl", owner="the bypass MIMs' joint")
    c.box("Metal5", -7.0, 52.6, -6.2, 53.5, net="cmctl", owner="the cmctl contact to the bypass MIM")
    c.stack("Metal3", "Metal5", -6.9, 52.7, -6.3, 53.3, net="cmctl")
    sensor, forward, bypass = cm["xsensep"], cm["xforwardp"], cm["xbypassp"]
    outer = round(2.53 + sensor.l + 0.28, 6)
    middle = 50.5 + sensor.w / 2
    for s, sen in ((-1, "senp"), (1, "senn")):
        suffix = sen[-1]
        origin = -2.53 if s < 0 else 2.53 + sensor.l
        resistor = c.pcell("rppd", {"w": f"{sensor.w:g}u", "l": f"{sensor.l:g}u", "b": "0", "ps": "0.18u"},
                           origin, 50.5, rotation=1)
        name = called("lpf_cmfb", cm["xsense" + suffix], "sense resistor")
        c.parts.append(("res", c.extent(resistor, origin, 50.5, rotation=1), name))
        for x, top in ((s * 2.25, 52.4), (s * outer, 50.5 + sensor.w + 0.1)):
            c.cuts("Via1", x - 0.095, middle - 0.095, x + 0.095, middle + 0.095)
            c.box("Metal2", x - 0.19, 50.4, x + 0.19, top)
            c.parts.append(("wire", (x - 0.19, 50.4, x + 0.19, top), f"a contact of {name}"))
        c.cuts("Via2", s * outer - 0.095, middle - 0.095, s * outer + 0.095, middle + 0.095)
        column(c, s * outer, buses=[55.5], ends=[50.6], net=sen, owner=f"the column from {name} to the {sen} bus")

        placed = []
        for size, anchor, bottom_net, instance in ((forward, 14.5, "sense", f"xforward{suffix}"),
                                                   (bypass, 2.5, "cmctl", f"xbypass{suffix}")):
            x = place(anchor, size.w, s)
            mim = c.pcell("cmim", {"w": f"{size.w:g}u", "l": f"{size.l:g}u"}, x, 54.0)
            name = called("lpf_cmfb", cm[instance])
            plates = (c.extent(mim, x, 54.0, layer="Metal5"), c.extent(mim, x, 54.0, layer="TopMetal1"))
            in_frame(name, plates[0], f"The CMFB's MIMs have room for l up to {FRAME[3] - 54.0 - 0.6:.1f} um.")
            c.metal += [("Metal5", plates[0], bottom_net, name), ("TopMetal1", plates[1], sen, name),
                        ("MIM", c.extent(mim, x, 54.0, layer="MIM"), instance, name)]
            placed.append((name, plates))
        c.box("Metal5", s * 15.6, 51.9, s * 16.4, 53.5, net="sense", owner="the sense contact to the forward MIM")
        c.stack("Metal2", "Metal5", min(s * 15.7, s * 16.3), 51.95, max(s * 15.7, s * 16.3), 52.45, net="sense")
        strip = (min(s * (2.5 + bypass.w - 1.0), s * 21.5), 54.8, max(s * (2.5 + bypass.w - 1.0), s * 21.5), 56.8)
        c.box("TopMetal1", *strip, net=sen, owner=f"the {sen} strip over the CMFB's MIMs")
        c.box("Metal5", s * 19.9, 54.8, s * 21.5, 56.2, net=sen, owner=f"the {sen} contact to the CMFB's MIMs")
        c.cuts("TopVia1", s * 20.79 - 0.21, 55.29, s * 20.79 + 0.21, 55.71)
        c.stack("Metal4", "Metal5", min(s * 19.9, s * 21.5), 54.8, max(s * 19.9, s * 21.5), 56.2, net=sen)
        bus(c, 55.5, s * min(19.9, outer - 0.3), s * 52.0, net=sen)
        ports[sen] = [("Metal4", db.Box(nm(min(s * 51.0, s * 52.0)), nm(55.2), nm(max(s * 51.0, s * 52.0)),
                                        nm(55.8)))]
        # plate joints
        (forward_name, forward_plates), (bypass_name, bypass_plates) = placed
        joints = [(forward_name, forward_plates[0], (15.6, 16.4), "sense")]
        if s < 0:
            joints.append((bypass_name, bypass_plates[0], (6.2, 7.0), "cmctl"))
        for name, plate, (low, high), net in joints:
            if not covers(plate, (min(s * low, s * high), 53.5, max(s * low, s * high), 53.5)):
                fail(f"{name} no longer reaches the {net} contact at {low:.2f} to {high:.2f} um from the axis with "
                     f"its bottom plate. The MIM is too narrow.")
        for name, (_, plate) in placed:
            if min(strip[2], plate[2]) - max(strip[0], plate[0]) <= 0 or \
                    min(strip[3], plate[3]) - max(strip[1], plate[1]) < TOP_METAL_WIDTH - EPS:
                fail(f"{name} no longer meets the {sen} strip at {where(strip)} with its top plate. The MIM is too "
                     f"short or too narrow.")

    # SUPPLIES
    vss, vdd = [], []
    for s in (-1, 1):
        x1, x2 = min(s * 51.4, s * 52.0), max(s * 51.4, s * 52.0)
        c.box("Metal3", x1, 0.0, x2, 64.0, net="vss", owner="the vss column")
        c.stack("Metal1", "Metal3", s * 51.4, 0.03, s * 51.97, 0.6, net="vss")
        c.cuts("Via3", s * 51.7 - 0.095, 35.755, s * 51.7 + 0.095, 35.945)
        vss.append(("Metal3", db.Box(nm(x1), nm(0.0), nm(x2), nm(64.0))))
        for x in (10.0, 20.0):
            c.stack("Metal1", "Metal4", s * x - 0.3, 35.6, s * x + 0.3, 36.1, net="vss")
        column(c, s * 49.0, buses=[30.0], ends=[25.45, 41.65], net="vdd", owner="the vdd column")
        for y in (25.45, 33.55, 41.65):
            c.stack("Metal1", "Metal3", s * 49.0 - 0.3, y - 0.25, s * 49.0 + 0.3, y + 0.25, net="vdd")
        bus(c, 30.0, s * 48.7, s * 52.0, net="vdd")
        vdd.append(("Metal4", db.Box(nm(min(s * 51.0, s * 52.0)), nm(29.7), nm(max(s * 51.0, s * 52.0)), nm(30.3))))
    bus(c, 35.85, -52.0, 52.0, net="vss")
    ports["vss"], ports["vdd"] = vss, vdd

    verify(c)
    return cell, ports


def verify(c):
    """Stop on any size that the neighbouring shapes leave no room for."""
    devices = c.devices
    for device in devices:
        in_frame(device.name, device.reach, "The drawing has no room for this size.")

    # transistors
    for i, a in enumerate(devices):
        for b in devices[i + 1:]:
            if gap(a.reach, b.reach) < DEVICE_SPACE - EPS:
                fail(f"{a.name} at {where(a.reach)} comes within {max(gap(a.reach, b.reach), 0):.2f} um of {b.name} "
                     f"at {where(b.reach)}. The kit needs {DEVICE_SPACE} um between them, so the drawing has no "
                     f"room for these sizes.")
            if a.kind == b.kind == "pmos" and gap(a.psd, b.psd) < PSD_SPACE - EPS:
                fail(f"{a.name} and {b.name} bring their pSD within {max(gap(a.psd, b.psd), 0):.2f} um of each "
                     f"other. The kit needs {PSD_SPACE} um, so the drawing has no room for these sizes.")
        for kind, box, owner in c.parts:
            own = a.body if kind in ("ptap", "ntap") else a.reach
            if gap(own, box) < DEVICE_SPACE - EPS:
                fail(f"{a.name} at {where(own)} comes within {max(gap(own, box), 0):.2f} um of {owner}. The kit "
                     f"needs {DEVICE_SPACE} um, so the drawing has no room for this size.")
            if a.kind == "nmos" and kind in ("ptap", "res") and gap(a.channel, box) < NFET_GATE_TO_TIE - EPS:
                fail(f"{a.name} brings its gates within {max(gap(a.channel, box), 0):.2f} um of {owner}, whose pSD "
                     f"needs {NFET_GATE_TO_TIE} um.")
            if a.kind == "pmos" and kind == "res" and gap(a.psd, box) < PSD_SPACE - EPS:
                fail(f"{a.name} brings its pSD within {max(gap(a.psd, box), 0):.2f} um of the pSD of {owner}. The "
                     f"kit needs {PSD_SPACE} um.")

    # wells
    well = db.Region()
    for box in c.wells:
        well.insert(db.Box(nm(box[0]), nm(box[1]), nm(box[2]), nm(box[3])))
    well.merge()
    for device in devices:
        active = db.Region(db.Box(nm(device.x), nm(device.y), nm(device.right), nm(device.top)))
        active = active.sized(nm(NWELL_MARGIN))
        if device.kind == "pmos" and not (active - well).is_empty():
            fail(f"{device.name} leaves the NWell, which must reach {NWELL_MARGIN} um past its Activ.")
        if device.kind == "nmos" and not (active & well).is_empty():
            fail(f"{device.name} comes within {NWELL_MARGIN} um of the NWell.")

    # routing metals and MIMs
    # A shape inside another of its net, as a via stack inside its landing, adds no edge of its own. Shapes of
    # one net may touch where one spans the other.
    for layer, space in METAL_SPACE.items():
        shapes = [m for m in c.metal if m[0] == layer]
        shapes = [m for i, m in enumerate(shapes)
                  if not any(j != i and o[2] is not None and o[2] == m[2] and covers(o[1], m[1])
                             and (o[1] != m[1] or j < i) for j, o in enumerate(shapes))]
        for i, (_, a, net_a, owner_a) in enumerate(shapes):
            for _, b, net_b, owner_b in shapes[i + 1:]:
                distance = gap(a, b)
                if net_a is not None and net_a == net_b and (distance >= space - EPS or aligned(a, b)):
                    continue
                if distance < space - EPS:
                    nearness = "touches" if distance <= EPS else f"comes within {distance:.2f} um of"
                    fail(f"On {layer}, {owner_a} ({net_a}) at {where(a)} {nearness} {owner_b} ({net_b}) at "
                         f"{where(b)}. The kit needs {space} um, so the drawing has no room for these sizes.")

    # column cuts
    for layer in ("Via2", "Via3"):
        cuts = sorted(c.cut_boxes[layer], key=lambda cut: cut[0])
        for i, (a, owner_a) in enumerate(cuts):
            for b, owner_b in cuts[i + 1:]:
                if b[0] > a[2] + CUT_SPACE:
                    break
                if a != b and gap(a, b) < CUT_SPACE - EPS:
                    fail(f"A {layer} of {owner_a} at {where(a)} comes within {max(gap(a, b), 0):.3f} um of one of "
                         f"{owner_b} at {where(b)}, where the kit needs {CUT_SPACE} um. These sizes push the two "
                         f"columns together.")
    buses = [m[1] for m in c.metal if m[0] == "Metal4"]
    for x, y, owner in c.vias:
        landings = [(x - LANDING, y - 0.1, x + LANDING, y + 0.1), (x - 0.1, y - LANDING, x + 0.1, y + LANDING)]
        if not any(covers(bus_box, via) for bus_box in buses for via in landings):
            fail(f"The Via3 of {owner} at x = {x:.2f}, y = {y:.2f} um no longer lands on its M4 bus.")

    # frame
    box = c.cell.dbbox()
    in_frame("The op-amp", (box.left, box.bottom, box.right, box.top), "The drawing has no room for these sizes.")


def main(path):
    layout = db.Layout()
    layout.dbu = 0.001
    core, ports = draw(layout)
    # The labelled wrapper takes the subcircuit's name, so that the LVS schematic serves it unchanged.
    core.name = "lpf_opamp_core"
    wrapper = layout.create_cell("lpf_opamp")
    wrapper.insert(db.CellInstArray(core.cell_index(), db.Trans()))
    for name, shapes in ports.items():
        for layer, box in shapes:
            label(layout, wrapper, name, layer, box)
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    layout.write(path)


if __name__ == "__main__":
    main(sys.argv[1])
