import os
import sys

import klayout.db as db

KIT_PYTHON = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path += [KIT_PYTHON, os.path.join(KIT_PYTHON, "pycell4klayout-api", "source", "python")]
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0),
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


def nm(value):
    """um to dbu on the kit's 5 nm grid."""
    return 5 * int(round(value * 200))


class Canvas:
    """Shapes in um on one cell."""

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell

    def layer(self, name):
        return self.layout.layer(*LAYERS[name])

    def box(self, name, x1, y1, x2, y2):
        shape = db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2)))
        self.cell.shapes(self.layer(name)).insert(shape)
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

    def stack(self, bottom, top, x1, y1, x2, y2):
        """Metal boxes from bottom to top over one box, with the cuts between."""
        low, high = METALS.index(bottom), METALS.index(top)
        x1, x2, y1, y2 = min(x1, x2), max(x1, x2), min(y1, y2), max(y1, y2)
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

    # TAPS
    def ptap(self, x1, y1, x2, y2):
        x1, x2 = min(x1, x2), max(x1, x2)
        self.box("Activ", x1, y1, x2, y2)
        self.box("pSD", x1 - 0.03, y1 - 0.03, x2 + 0.03, y2 + 0.03)
        self.box("Metal1", x1, y1, x2, y2)
        self.cuts("Cont", x1 + 0.07, y1 + 0.07, x2 - 0.07, y2 - 0.07)

    def ntap(self, x1, y1, x2, y2):
        x1, x2 = min(x1, x2), max(x1, x2)
        self.box("Activ", x1, y1, x2, y2)
        self.box("Metal1", x1, y1, x2, y2)
        self.cuts("Cont", x1 + 0.07, y1 + 0.07, x2 - 0.07, y2 - 0.07)

    # TRANSISTORS
    def mos(self, kind, finger, length, fingers, x, y, gate="top", gate_rail=True):
        """One PCell, its gates joined by a contacted poly bar on one side and an M1/M2 gate rail."""
        total = round(finger * fingers, 4)
        self.pcell(kind, {"w": f"{total:g}u", "l": f"{length:g}u", "ng": str(fingers)}, x, y)
        return Device(self, finger, length, fingers, x, y, gate, gate_rail)


class Device:
    def __init__(self, canvas, finger, length, fingers, x, y, gate, gate_rail):
        self.canvas = canvas
        self.finger, self.x, self.y = finger, x, y
        pitch = length + 0.38
        self.width = fingers * pitch + 0.3
        self.stripes = [x + 0.15 + i * pitch for i in range(fingers + 1)]
        starts = [x + 0.34 + i * pitch for i in range(fingers)]
        bar_x1, bar_x2 = starts[0], starts[-1] + length
        if bar_x2 - bar_x1 < 0.34:
            middle = (bar_x1 + bar_x2) / 2
            bar_x1, bar_x2 = middle - 0.17, middle + 0.17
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
        if gate_rail:
            canvas.box("Metal2", bar_x1, rail[0], max(bar_x2, bar_x1 + 0.6), rail[1])
            canvas.cuts("Via1", bar_x1 + 0.05, rail[0], bar_x2 - 0.05, rail[1])
        self.gate = (bar_x1, rail[0], bar_x2, rail[1])
        self.gate_y = (rail[0] + rail[1]) / 2

    @property
    def right(self):
        return self.x + self.width

    def terminal(self, which):
        return [s for i, s in enumerate(self.stripes) if (i % 2 == 0) == (which == "S")]

    def rail(self, which, y1, y2):
        """An M2 rail across the device, with Via1 on every stripe of one terminal."""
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


def column(canvas, x, taps=(), buses=(), ends=()):
    """An M3 column with Via2 onto M2 rails at taps and Via3 onto M4 buses at buses."""
    points = list(taps) + list(buses) + list(ends)
    low, high = min(points), max(points)
    canvas.vwire("Metal3", x, low - 0.2, high + 0.2, COLUMN)
    for y in taps:
        canvas.cuts("Via2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    for y in buses:
        canvas.cuts("Via3", x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def bus(canvas, y, x1, x2):
    canvas.hwire("Metal4", x1, x2, y, BUS)


def draw(layout):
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
    tail = c.mos("nmos", 12.0, 0.5, 50, -span(0.5, 50) / 2, 1.3)
    tail.extend("S", 0.6)
    tail_rail = tail.rail("D", 11.4, 12.8)

    # INPUT PAIR
    # Two rows of four 17-finger pieces, outer pieces xinp in the lower row and xinn in the upper one,
    # so both devices share one centroid on the axis. One dummy closes each row end.
    rows = [(15.3, "inp", "inn"), (20.3, "inn", "inp")]
    gate_bus = {"inp": 19.0, "inn": 14.2}
    drain_bus = {"inp": 24.2, "inn": 25.1}
    source_rails = [tail_rail]
    pieces = []
    for y, outer, inner in rows:
        for s in (-1, 1):
            for edge, net in ((12.16, inner), (24.62, outer)):
                width = span(0.3, 17)
                piece = c.mos("nmos", 3.2, 0.3, 17, place(edge - width, width, s), y, gate="bottom")
                drain = piece.rail("D", y + 2.5, y + 3.0)
                source_rails.append(piece.rail("S", y + 0.2, y + 0.7))
                pieces.append((s, edge, net, piece.gate_y, drain))
            dummy = c.mos("nmos", 3.2, 0.3, 1, place(25.22, 0.98, s), y, gate="bottom", gate_rail=False)
            dummy.extend("S", dummy.gate_y)
            dummy.extend("D", dummy.gate_y)
            c.box("Metal1", s * 25.22, dummy.gate[1], s * 27.3, dummy.gate[3])
    for index, (s, edge, net, gate_y, drain_y) in enumerate(pieces):
        upper = index >= 4
        gate_x = s * (edge - (1.6 if upper else 0.7))
        drain_x = s * (edge - (3.4 if upper else 2.5))
        column(c, gate_x, taps=[gate_y], buses=[gate_bus[net]])
        column(c, drain_x, taps=[drain_y], buses=[drain_bus[net]])
    for s in (-1, 1):
        for edge in (12.16, 24.62):
            column(c, s * (edge - 5.5), taps=sorted(set(source_rails)))
    # Each input leaves on the side of the output that it inverts, where its feedback network lies.
    bus(c, gate_bus["inp"], -24.3, 52.0)
    bus(c, gate_bus["inn"], -52.0, 23.4)
    bus(c, drain_bus["inp"], -29.2, 25.2)
    bus(c, drain_bus["inn"], -22.5, 29.2)
    ports["inp"] = [("Metal4", db.Box(nm(51.0), nm(18.7), nm(52.0), nm(19.3)))]
    ports["inn"] = [("Metal4", db.Box(nm(-52.0), nm(13.9), nm(-51.0), nm(14.5)))]

    # DIODE AND CROSS-COUPLED LOADS
    # Two rows mirrored about the axis, cross-coupled and diode pieces alternating. The lower row holds
    # 17 fingers of each cross-coupled device, split 9 and 8 over the two sides, and 20 of each diode.
    # The upper row holds the other 12 and 14, beside the CMFB's folded loads.
    s1 = {"s1p": drain_bus["inp"], "s1n": drain_bus["inn"]}
    rows = [(0.35, 26.4, "top", 25.7, (27.9, 28.6),
             [(9, 8, "s1p", "s1n", 3.0, 1.6), (10, 10, "s1n", "s1n", 8.5, 8.5),
              (8, 9, "s1n", "s1p", 16.0, 14.5), (10, 10, "s1p", "s1p", 20.5, 20.5)]),
            (9.0, 30.3, "bottom", 33.3, (31.0, 31.7),
             [(6, 6, "s1p", "s1n", 10.9, 11.9), (7, 7, "s1n", "s1n", 15.25, 15.25),
              (6, 6, "s1n", "s1p", 18.6, 19.6), (7, 7, "s1p", "s1p", 24.9, 24.9)])]
    for start, y, gate, tap, rail, loads in rows:
        for s in (-1, 1):
            x = start
            for left, right, drain_net, gate_net, drain_x, gate_x in loads:
                width = span(0.15, left if s < 0 else right)
                load = c.mos("pmos", 2.4, 0.15, left if s < 0 else right, place(x, width, s), y, gate=gate)
                load.extend("S", tap)
                drain = load.rail("D", *rail)
                if drain_net == gate_net:
                    column(c, s * drain_x, taps=[drain, load.gate_y], buses=[s1[drain_net]])
                else:
                    column(c, s * drain_x, taps=[drain], buses=[s1[drain_net]])
                    column(c, s * gate_x, taps=[load.gate_y], buses=[s1[gate_net]])
                x += width + 0.7

    # OUTPUT STAGE AND MILLER COMPENSATION
    # Each side holds its 152-finger PMOS as four rows that share their well ties in pairs, the sink
    # below them and the nulling resistor and MIM above.
    rows = [(26.4, "top", 25.7, (27.4, 28.1)), (30.6, "bottom", 33.3, (31.2, 31.9)),
            (34.5, "top", 33.8, (35.5, 36.2)), (38.7, "bottom", 41.4, (39.3, 40.0))]
    for s, out, s1_net in ((-1, "outp", "s1p"), (1, "outn", "s1n")):
        drains, gates = [], []
        for y, gate, tap, rail in rows:
            device = c.mos("pmos", 2.0, 0.15, 38, place(27.0, span(0.15, 38), s), y, gate=gate)
            device.extend("S", tap)
            drains.append(device.rail("D", *rail))
            gates.append(device.gate_y)
        sink = c.mos("nmos", 6.0, 0.5, 26, place(27.0, span(0.5, 26), s), 1.3)
        sink.extend("S", 0.6)
        drains.append(sink.rail("D", 5.6, 6.9))
        column(c, s * 28.0, taps=[sink.gate_y], buses=[10.0])

        column(c, s * 46.0, taps=drains, buses=[20.0], ends=[43.1])
        bus(c, 20.0, s * 45.7, s * 52.0)
        ports[out] = [("Metal4", db.Box(nm(min(s * 51.0, s * 52.0)), nm(19.7), nm(max(s * 51.0, s * 52.0)), nm(20.3)))]
        column(c, s * 29.0, taps=gates, buses=[s1[s1_net]], ends=[44.3])

        c.pcell("cmim", {"w": "13.1u", "l": "13.1u"}, place(37.0, 13.1, s), 44.0)
        c.box("Metal5", s * 45.4, 42.7, s * 46.6, 43.5)
        c.stack("Metal3", "Metal5", min(s * 45.7, s * 46.3), 42.8, max(s * 45.7, s * 46.3), 43.3)

        x = place(28.0, 2.0, s)
        c.pcell("rppd", {"w": "2u", "l": "2.8u", "b": "0", "ps": "0.18u"}, x, 44.6)
        c.stack("Metal1", "Metal3", x + 0.02, 44.17, x + 1.98, 44.47)
        c.stack("Metal1", "Metal5", x + 0.02, 47.53, x + 1.98, 47.83)
        c.box("Metal5", x + 0.02, 47.53, x + 1.98, 49.3)
        c.cuts("TopVia1", s * 29.0 - 0.21, 48.6, s * 29.0 + 0.21, 49.02)
        c.box("TopMetal1", s * 27.8, 47.9, s * 37.5, 49.6)

    # SINK BIAS LINE
    bus(c, 10.0, -28.2, 28.2)
    column(c, 0.0, buses=[10.0, 34.6])
    bus(c, 34.6, -6.8, 0.2)

    # CMFB FOLDED LOADS
    mirror = c.mos("pmos", 2.0, 0.26, 5, -8.0, 30.6, gate="bottom")
    fold = c.mos("pmos", 2.0, 0.26, 3, -3.8, 30.6, gate="bottom")
    dummy = c.mos("pmos", 2.0, 0.26, 3, 1.58, 30.6, gate="bottom")
    for device in (mirror, fold, dummy):
        device.extend("S", 33.3)
    c.box("Metal2", mirror.gate[0], mirror.gate[1], fold.gate[2], fold.gate[3])
    mirror_rail = mirror.rail("D", 31.2, 31.9)
    fold_rail = fold.rail("D", 31.2, 31.9)
    dummy_rail = dummy.rail("D", 31.2, 31.9)

    # CMFB ERROR AMPLIFIER
    amp_tail = c.mos("nmos", 12.0, 0.5, 2, -span(0.5, 2) / 2, 36.8)
    amp_tail.extend("S", 36.1)
    amp_tail.rail("D", 37.0, 37.5)
    c.box("Metal2", -3.95, 37.0, 3.95, 37.5)
    c.box("Metal2", -1.0, amp_tail.gate[1], amp_tail.gate[0], amp_tail.gate[3])
    sense = c.mos("nmos", 2.4, 0.3, 3, -4.0, 36.8)
    reference = c.mos("nmos", 2.4, 0.3, 3, 1.66, 36.8)
    for device in (sense, reference):
        device.rail("S", 37.0, 37.5)
    sense_drain = sense.rail("D", 38.2, 38.9)
    reference_drain = reference.rail("D", 38.2, 38.9)
    control = c.mos("nmos", 6.0, 0.5, 1, -7.18, 36.8)
    control.extend("S", 36.1)
    control_rail = control.rail("D", 41.6, 42.4)

    column(c, -2.7, taps=[fold.gate_y, fold_rail, sense_drain])
    column(c, 2.7, taps=[dummy.gate_y, dummy_rail, reference_drain])
    column(c, -6.6, taps=[mirror_rail, control_rail, control.gate_y], buses=[34.6], ends=[53.1])
    column(c, -0.7, taps=[tail.gate_y, amp_tail.gate_y], ends=[0.2])
    ports["vbn"] = [("Metal3", db.Box(nm(-0.89), nm(0.0), nm(-0.51), nm(1.0)))]
    column(c, -2.9, taps=[sense.gate_y, 52.2])
    column(c, 2.9, taps=[reference.gate_y], ends=[63.8])
    ports["vcm"] = [("Metal3", db.Box(nm(2.71), nm(63.0), nm(3.09), nm(64.0)))]

    # CMFB SENSE RESISTORS AND CAPACITORS
    c.box("Metal2", -16.5, 52.0, 16.5, 52.4)
    c.box("Metal5", -1.9, 53.4, 1.9, 54.4)
    c.box("Metal5", -7.0, 52.6, -6.2, 53.5)
    c.stack("Metal3", "Metal5", -6.9, 52.7, -6.3, 53.3)
    for s, sen in ((-1, "senp"), (1, "senn")):
        c.pcell("rppd", {"w": "0.5u", "l": "19u", "b": "0", "ps": "0.18u"}, -2.53 if s < 0 else 21.53, 50.5, rotation=1)
        for x, top in ((s * 2.25, 52.4), (s * 21.81, 51.1)):
            c.cuts("Via1", x - 0.095, 50.655, x + 0.095, 50.845)
            c.box("Metal2", x - 0.19, 50.4, x + 0.19, top)
        c.cuts("Via2", s * 21.81 - 0.095, 50.655, s * 21.81 + 0.095, 50.845)
        column(c, s * 21.81, buses=[55.5], ends=[50.6])

        c.pcell("cmim", {"w": "3u", "l": "3u"}, place(14.5, 3.0, s), 54.0)
        c.pcell("cmim", {"w": "9u", "l": "9u"}, place(2.5, 9.0, s), 54.0)
        c.box("Metal5", s * 15.6, 51.9, s * 16.4, 53.5)
        c.stack("Metal2", "Metal5", min(s * 15.7, s * 16.3), 51.95, max(s * 15.7, s * 16.3), 52.45)
        c.box("TopMetal1", s * 10.5, 54.8, s * 21.5, 56.8)
        c.box("Metal5", s * 19.9, 54.8, s * 21.5, 56.2)
        c.cuts("TopVia1", s * 20.79 - 0.21, 55.29, s * 20.79 + 0.21, 55.71)
        c.stack("Metal4", "Metal5", min(s * 19.9, s * 21.5), 54.8, max(s * 19.9, s * 21.5), 56.2)
        bus(c, 55.5, s * 19.9, s * 52.0)
        ports[sen] = [("Metal4", db.Box(nm(min(s * 51.0, s * 52.0)), nm(55.2), nm(max(s * 51.0, s * 52.0)), nm(55.8)))]

    # SUPPLIES
    vss, vdd = [], []
    for s in (-1, 1):
        x1, x2 = min(s * 51.4, s * 52.0), max(s * 51.4, s * 52.0)
        c.box("Metal3", x1, 0.0, x2, 64.0)
        c.stack("Metal1", "Metal3", s * 51.4, 0.03, s * 51.97, 0.6)
        c.cuts("Via3", s * 51.7 - 0.095, 35.755, s * 51.7 + 0.095, 35.945)
        vss.append(("Metal3", db.Box(nm(x1), nm(0.0), nm(x2), nm(64.0))))
        for x in (10.0, 20.0):
            c.stack("Metal1", "Metal4", s * x - 0.3, 35.6, s * x + 0.3, 36.1)
        column(c, s * 49.0, buses=[30.0], ends=[25.45, 41.65])
        for y in (25.45, 33.55, 41.65):
            c.stack("Metal1", "Metal3", s * 49.0 - 0.3, y - 0.25, s * 49.0 + 0.3, y + 0.25)
        bus(c, 30.0, s * 48.7, s * 52.0)
        vdd.append(("Metal4", db.Box(nm(min(s * 51.0, s * 52.0)), nm(29.7), nm(max(s * 51.0, s * 52.0)), nm(30.3))))
    bus(c, 35.85, -52.0, 52.0)
    ports["vss"], ports["vdd"] = vss, vdd
    return cell, ports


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
