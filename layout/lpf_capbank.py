import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit_pcells  # noqa: E402,F401  registers the kit's SG13_dev library
import schematic_sizes  # noqa: E402
from schematic_sizes import CMIM, SchematicError  # noqa: E402

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal2": (10, 0),
    "pSD": (14, 0), "Via1": (19, 0), "Via2": (29, 0), "Metal3": (30, 0), "NWell": (31, 0),
    "MIM": (36, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
PIN = 2                      # datatype of the kit's pin shapes
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
VIAS = ["Via1", "Via2", "Via3", "Via4", "TopVia1"]

# GEOMETRY (um)
# The MIMs' sizes come from the schematic (mim_sizes). The columns below were set for units 6.71 um wide
# and a fixed MIM 20.48 um wide; their heights are free up to the column's.
SCHEMATIC = os.path.join(schematic_sizes.ROOT, "spice", "lpf_capbank.spice")
UNITS = ["xc0", "xc1a", "xc1b", "xc2a", "xc2b", "xc2c", "xc2d"]
GAP = 1.4                    # between MIMs, so that neighbouring top plates keep TM1.b
STRIP = 3.0                  # dummy strips: the PCell's top plate is too narrow for TM1.a below 3 um
MARGIN = 2.6                 # bottom plate beyond the array, for the dummies' ties and the out vias
ENCLOSURE = 0.6              # bottom plate around a MIM elsewhere (MIM.c)
CHANNEL = 4.51               # gap in the bottom dummies for the vg exit of the fixed plate

ARRAY_X = 6.25
ARRAY_Y = 41.7
SWITCH_X = 6.6
SWITCH_GATES = 6.6           # offset of a pair's mirrored second switch from its first
SWITCH_PAIR = 8.3
SWITCH_Y = 17.2
PMOS_ROW_Y = 1.1             # inverter PMOS, bottom of active
NMOS_ROW_TOP = 8.3           # inverter NMOS, top of active
WIDTH = 47.4
INVERTER_START = 2.6

# plate risers beside the bottom plate, 1.8 um apart to keep the bits from coupling
RISER_LEFT = {"x2": 4.74, "x1": 2.94, "x0": 1.14}
RISER_RIGHT = {"x2": 44.46, "x1": 46.26}

# gate buses, bottom to top
GATE_BUS = {"te0": 9.7, "te1": 10.5, "te2": 11.3, "tb0": 12.1, "tb1": 12.9, "tb2": 13.7}
BUS_WIDTH = 0.4
KEEPER_Y = {"x0": 29.0, "x1": 30.4, "x2": 31.8}
VG_BUS = (32.8, 34.3)
PLATE_BUS = {"x1": 35.7, "x2": 37.6}    # apart, since their coupling makes the bits interact

# Left column bottom to top, right column bottom to top. Each bit's units are point-symmetric about the
# centre of the fixed capacitor, and a dummy tied to out stands opposite bit 0's lone unit.
LEFT_UNITS = ["x2", "x0", "x1", "x2"]
RIGHT_UNITS = ["x2", "x1", "dummy", "x2"]
SWITCHES = ["x0", "x1", "x2", "x2", "x2", "x2", "x1"]


def um(value):
    """um to dbu on the kit's 5 nm grid."""
    return 5 * int(round(value * 200))


def box(x1, y1, x2, y2):
    return db.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2)))


class Canvas:
    """Shapes, vias and instances on one cell, in um."""

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell

    def layer(self, name):
        number, datatype = LAYERS[name]
        return self.layout.layer(number, datatype)

    def rect(self, name, x1, y1, x2, y2):
        shape_box = box(x1, y1, x2, y2)
        self.cell.shapes(self.layer(name)).insert(shape_box)
        return shape_box

    def via(self, lower, x, y, columns=1, rows=1, lower_pad=True):
        """Vias from metal `lower` to the next one up, centred at (x, y), with their landing pads."""
        level = METALS.index(lower)
        name = VIAS[level]
        size, space = (0.42, 0.42) if name == "TopVia1" else (0.19, 0.22)
        pitch = size + space
        width = columns * pitch - space
        height = rows * pitch - space
        for i in range(columns):
            for j in range(rows):
                vx = um(x - width / 2 + i * pitch) / 1000
                vy = um(y - height / 2 + j * pitch) / 1000
                self.rect(name, vx, vy, vx + size, vy + size)
        for metal in (lower, METALS[level + 1])[0 if lower_pad else 1:]:
            if metal == "TopMetal1":
                half_x, half_y = max(0.82, width / 2 + 0.42), max(0.82, height / 2 + 0.42)
            elif name == "TopVia1":
                half_x, half_y = width / 2 + 0.1, height / 2 + 0.1
            else:
                half_x, half_y = max(0.2, width / 2 + 0.05), max(0.2, height / 2 + 0.05)
            self.rect(metal, x - half_x, y - half_y, x + half_x, y + half_y)

    def stack(self, lower, upper, x, y, columns=1, rows=1):
        for level in range(METALS.index(lower), METALS.index(upper)):
            self.via(METALS[level], x, y, columns, rows)

    def place(self, child, trans):
        self.cell.insert(db.CellInstArray(child.cell_index(), trans))


def static_pcell(layout, name, params):
    """A PCell variant as a plain cell without its text shapes, so that no label reaches the extraction."""
    label = "_".join(f"{key}{value}" for key, value in sorted(params.items()))
    static_name = f"lpf_capbank_{name}_{label}".replace(".", "p").replace("u", "")
    if layout.has_cell(static_name):
        return layout.cell(static_name)
    before = layout.cells()
    variant = layout.create_cell(name, "SG13_dev", params)
    held = layout.cells() == before
    variant_name = variant.name
    index = layout.convert_cell_to_static(variant.cell_index())
    cell = layout.cell(index)
    cell.name = static_name
    # A variant that the calling layout already held stays as it was, since its own instances use it.
    if held:
        variant.name = variant_name
    else:
        layout.delete_cell(variant.cell_index())
    for layer_index in layout.layer_indexes():
        texts = [shape for shape in cell.shapes(layer_index).each() if shape.is_text()]
        for shape in texts:
            cell.shapes(layer_index).erase(shape)
    return cell


def shapes_of(layout, cell, name):
    number, datatype = LAYERS[name]
    index = layout.find_layer(number, datatype)
    if index is None:
        return []
    region = db.Region(cell.begin_shapes_rec(index)).merged()
    return sorted((polygon.bbox().to_dtype(layout.dbu) for polygon in region.each()), key=lambda b: (b.left, b.bottom))


# TRANSISTORS
def mos(layout, name, kind, width, fingers, source="bar", tap=False, drain="middle"):
    """A kit MOS with its gate bar above the active and its sources joined below it.

    Drains meet on a Metal2 bar across the fingers, or with drain "end" on Metal1 beyond the active, so
    that no metal crosses the sources. source "rail" leaves the sources for a row's tap rail, and tap
    adds the device's own body tie under its source bar. Pins are um boxes.
    """
    device = static_pcell(layout, kind, {"w": f"{width}u", "l": "0.13u", "ng": str(fingers)})
    cell = layout.create_cell(name)
    canvas = Canvas(layout, cell)
    canvas.place(device, db.Trans())

    active = shapes_of(layout, device, "Activ")[0]
    strips = shapes_of(layout, device, "Metal1")
    gates = shapes_of(layout, device, "GatPoly")
    finger = active.height()
    sources = strips[0::2]
    drains = strips[1::2]

    # drains
    contacts = [g.center().x for g in gates]
    if drain == "end":
        for strip in drains:
            canvas.rect("Metal1", strip.left, finger, strip.right, finger + 0.46)
        drain_bar = canvas.rect("Metal1", drains[0].left, finger + 0.2, drains[-1].right, finger + 0.46)
        bar = finger + 0.86    # 0.4 um off the drain bar, for less drain-gate coupling
        for gate in gates:
            canvas.rect("GatPoly", gate.left, finger, gate.right, bar)
    else:
        vias = 1 if finger < 1.0 else 2
        pad_half = 0.195 if vias == 1 else 0.35
        centre = finger / 2
        for strip in drains:
            canvas.via("Metal1", strip.center().x, centre, 1, vias)
        drain_bar = canvas.rect("Metal2", drains[0].center().x - 0.15, centre - pad_half - 0.05,
                                drains[-1].center().x + 0.15, centre + pad_half + 0.05)
        bar = max(finger + 0.2, centre + pad_half + 0.2)

    # gate bar
    canvas.rect("GatPoly", contacts[0] - 0.15, bar - 0.10, contacts[-1] + 0.15, bar + 0.28)
    for x in contacts:
        canvas.rect("Cont", x - 0.08, bar + 0.05, x + 0.08, bar + 0.21)
    reach = max(0.13, 0.2 - (contacts[-1] - contacts[0]) / 2)    # a lone contact's bar keeps M1.d
    gate_bar = canvas.rect("Metal1", contacts[0] - reach, bar, contacts[-1] + reach, bar + 0.26)

    # sources
    source_bar = None
    low = -0.40 if (tap or source == "rail") else -0.30
    for strip in sources if source != "none" else []:
        canvas.rect("Metal1", strip.left, low, strip.right, 0.0)
    if tap:
        implant = "pSD" if kind == "nmos" else None
        right = active.right
        canvas.rect("Activ", 0.0, -0.70, right, -0.33)
        count = int((right - 0.16) // 0.36) + 1
        start = (right - (count - 1) * 0.36) / 2
        for i in range(count):
            x = start + i * 0.36
            canvas.rect("Cont", x - 0.08, -0.595, x + 0.08, -0.435)
        source_bar = canvas.rect("Metal1", -0.03, -0.645, right + 0.03, -0.385)
        if implant:
            canvas.rect(implant, -0.03, -0.73, right + 0.03, -0.30)
        else:
            canvas.rect("NWell", -0.31, -0.94, right + 0.31, 0.0)
    elif source == "bar":
        source_bar = canvas.rect("Metal1", sources[0].left - 0.1, -0.50, sources[-1].right + 0.1, -0.24)

    pins = {"g": gate_bar, "d": drain_bar, "s": source_bar, "active": box(0, 0, active.right, finger)}
    return cell, {k: (v.to_dtype(0.001) if isinstance(v, db.Box) else v) for k, v in pins.items()}


def moved(pins, trans):
    """Pins of a placed device, in the parent's um."""
    dtrans = db.DCplxTrans(trans.to_dtype(0.001))
    return {k: (dtrans * v if v is not None else None) for k, v in pins.items()}


# ARRAY
def mim_sizes(path=SCHEMATIC):
    """Width and height (um) of the fixed MIM and of the unit that every bit repeats, from the bank's schematic."""
    sizes = schematic_sizes.read_sizes(path, "lpf_capbank", {name: CMIM for name in ["xcfix"] + UNITS})
    units = sorted({(sizes[name].w, sizes[name].l) for name in UNITS})
    if len(units) != 1:
        raise SchematicError(f"lpf_capbank's units are not all one size ({units}), and the layout draws one unit.")
    return (sizes["xcfix"].w, sizes["xcfix"].l), units[0]


def draw_array(layout, canvas):
    """MIMs, bottom plate and top plate exits; returns the out port, the exits' heights and the centre."""
    (fixed_w, fixed_h), (unit_w, unit_h) = mim_sizes()
    if fixed_h > 4 * unit_h + 3 * GAP:
        raise SchematicError(f"lpf_capbank's fixed MIM is {fixed_h} um tall, taller than the column of four "
                             f"{unit_h} um units beside it, which leaves no room for its dummies.")
    x0, y0 = ARRAY_X, ARRAY_Y
    left = (x0, x0 + unit_w)
    centre = (left[1] + GAP, left[1] + GAP + fixed_w)
    right = (centre[1] + GAP, centre[1] + GAP + unit_w)
    rows = [y0 + STRIP + GAP + r * (unit_h + GAP) for r in range(4)]
    column_top = rows[-1] + unit_h
    top_strip = column_top + GAP
    top = top_strip + STRIP
    fixed_y = (rows[0] + column_top) / 2 - fixed_h / 2
    middle = (centre[0] + centre[1]) / 2

    plates = []    # x1, y1, x2, y2 and (exit side, net) of every MIM

    def cap(x1, y1, width, height, tie):
        cell = static_pcell(layout, "cmim", {"w": f"{round(width, 3)}u", "l": f"{round(height, 3)}u"})
        canvas.place(cell, db.Trans(um(x1), um(y1)))
        plates.append((x1, y1, x1 + width, y1 + height, tie))

    for r in range(4):
        cap(left[0], rows[r], unit_w, unit_h, ("left", LEFT_UNITS[r]))
        cap(right[0], rows[r], unit_w, unit_h, ("right", RIGHT_UNITS[r]))
    cap(centre[0], fixed_y, fixed_w, fixed_h, ("down", "vg"))
    for column in (left, right):
        cap(column[0], y0, unit_w, STRIP, ("down", "out"))
        cap(column[0], top_strip, unit_w, STRIP, ("up", "out"))
    below = fixed_y - GAP - y0
    piece = (fixed_w - CHANNEL) / 2
    cap(centre[0], y0, piece, below, ("down", "out"))
    cap(centre[1] - piece, y0, piece, below, ("down", "out"))
    cap(centre[0], fixed_y + fixed_h + GAP, fixed_w, top - (fixed_y + fixed_h + GAP), ("up", "out"))

    # bottom plate sheet, with a notch under the vg exit
    sheet = db.Region(box(left[0] - ENCLOSURE, y0 - MARGIN, right[1] + ENCLOSURE, top + MARGIN))
    notch = CHANNEL / 2 - ENCLOSURE
    sheet -= db.Region(box(middle - notch, y0 - MARGIN, middle + notch, fixed_y - ENCLOSURE))
    sheet_right = right[1] + ENCLOSURE
    tie_tab = None

    tops = {}
    for x1, y1, x2, y2, (direction, net) in plates:
        cx, cy = (x1 + x2) / 2, (y1 + y2) / 2
        if direction == "left":
            riser = RISER_LEFT[net]
            canvas.rect("TopMetal1", riser - 0.82, cy - 0.82, x1 + 1.0, cy + 0.82)
            canvas.stack("Metal4", "TopMetal1", riser, cy)
            tops[net + "L"] = max(tops.get(net + "L", 0), cy)
        elif direction == "right" and net != "dummy":
            riser = RISER_RIGHT[net]
            canvas.rect("TopMetal1", x2 - 1.0, cy - 0.82, riser + 0.82, cy + 0.82)
            canvas.stack("Metal4", "TopMetal1", riser, cy)
            tops[net + "R"] = max(tops.get(net + "R", 0), cy)
        elif direction == "right":
            # the dummy unit's plate lands on a tab of the sheet
            via_x = sheet_right + 0.4
            tie_tab = box(sheet_right - 0.1, cy - 0.41, via_x + 0.31, cy + 0.41)
            canvas.rect("TopMetal1", x2 - 1.0, cy - 0.82, via_x + 0.82, cy + 0.82)
            canvas.via("Metal5", via_x, cy)
        elif net == "vg":
            exit_y = y0 - MARGIN - 0.6 - 0.31
            canvas.rect("TopMetal1", cx - 0.82, exit_y - 0.82, cx + 0.82, y1 + 1.0)
            canvas.stack("Metal4", "TopMetal1", cx, exit_y)
            tops["vg"] = exit_y
        else:
            sign = 1 if direction == "up" else -1
            edge = y2 if direction == "up" else y1
            via_y = edge + sign * 1.6
            canvas.rect("TopMetal1", cx - 0.82, edge - sign * 1.0, cx + 0.82, via_y + sign * 0.82)
            canvas.via("Metal5", cx, via_y)

    if tie_tab is not None:
        sheet += db.Region(tie_tab)
    sheet.merge()
    canvas.cell.shapes(canvas.layer("Metal5")).insert(sheet)

    # out: Metal4 along the top, vias clear of the dummies' ties
    out_y = (top + MARGIN - 1.6, top + MARGIN)
    ties = [((p[0] + p[2]) / 2) for p in plates if p[4][0] == "up"]
    x = left[0] - ENCLOSURE + 0.5
    while x < sheet_right - 0.4:
        if all(abs(x - t) > 1.3 for t in ties):
            canvas.via("Metal4", x, (out_y[0] + out_y[1]) / 2, 1, 2)
        x += 0.6
    out_port = canvas.rect("Metal4", 0.0, out_y[0], WIDTH, out_y[1])
    return {"out": out_port, "tops": tops, "top": top + MARGIN, "middle": middle}


# SWITCHES
def make_switch(layout, cells):
    """One transmission gate with its own wiring: rotated PMOS, NMOS below it. Pins are um points."""
    cell = layout.create_cell("lpf_capbank_switch")
    canvas = Canvas(layout, cell)
    pmos_cell, pmos_pins = cells["switch_p"]
    nmos_cell, nmos_pins = cells["switch_n"]
    ptrans = db.Trans(3, False, 0, um(pmos_pins["active"].width()))
    canvas.place(pmos_cell, ptrans)
    p = moved(pmos_pins, ptrans)
    ntrans = db.Trans(0, True, um(-0.70), um(-0.70))
    canvas.place(nmos_cell, ntrans)
    n = moved(nmos_pins, ntrans)

    # vg: NMOS strip up into the PMOS source bar
    source = p["s"]
    canvas.rect("Metal1", -0.63, -0.72, -0.47, source.bottom + 0.1)
    vg = (source.center().x, source.top - 0.25)
    canvas.stack("Metal1", "Metal3", *vg)

    # plate: NMOS pad across to the PMOS drain bar
    drain = p["d"]
    pad = n["d"]
    x_drain = drain.center().x
    canvas.rect("Metal2", pad.left, pad.bottom, x_drain + 0.15, pad.top)
    canvas.rect("Metal2", x_drain - 0.15, pad.bottom, x_drain + 0.15, drain.bottom + 0.42)
    canvas.via("Metal1", x_drain, drain.bottom + 0.22, lower_pad=False)
    plate = (x_drain, drain.top - 0.22)
    canvas.via("Metal1", *plate, lower_pad=False)

    # gates
    gate = p["g"]
    tb = (gate.center().x, n["g"].center().y)
    canvas.rect("Metal1", gate.left, tb[1] - 0.2, gate.right, gate.bottom + 0.1)
    canvas.via("Metal1", *tb)
    te = (n["g"].center().x, n["g"].center().y)
    canvas.via("Metal1", *te, lower_pad=False)
    return cell, {"vg": vg, "plate": plate, "tb": tb, "te": te}


def place_switch(canvas, switch, index, net, gate_taps):
    """A switch of the row, its risers to the vg bus, its plate and its gate buses; returns its plate x."""
    cell, pins = switch
    pair, second = divmod(index, 2)
    x0 = SWITCH_X + pair * SWITCH_PAIR
    if second:
        # The second of a pair is mirrored, so that gates face gates and sources face sources: a gate bar
        # beside the next switch's source bar would couple tb to vg.
        trans = db.DCplxTrans(1, 0, True, x0 + SWITCH_GATES, SWITCH_Y) * db.DCplxTrans(1, 180, False, 0, 0)
    else:
        trans = db.DCplxTrans(1, 0, False, x0, SWITCH_Y)
    canvas.cell.insert(db.DCellInstArray(cell.cell_index(), trans))
    at = {k: trans * db.DPoint(*v) for k, v in pins.items()}

    vg = at["vg"]
    canvas.rect("Metal3", vg.x - 0.2, vg.y, vg.x + 0.2, VG_BUS[0] + 0.2)

    plate = at["plate"]
    if net in PLATE_BUS:
        bus_y = PLATE_BUS[net] + BUS_WIDTH / 2
        canvas.rect("Metal2", plate.x - 0.15, plate.y, plate.x + 0.15, bus_y + 0.2)
        canvas.via("Metal2", plate.x, bus_y)
    else:
        # bit 0 meets its riser and keeper below the buses, on a Metal4 stub
        canvas.rect("Metal2", plate.x - 0.15, plate.y, plate.x + 0.15, KEEPER_Y[net] + 0.2)
        canvas.stack("Metal2", "Metal4", plate.x, KEEPER_Y[net])

    bit = net[1]
    for gate in ("tb", "te"):
        point = at[gate]
        line_y = GATE_BUS[gate + bit] + BUS_WIDTH / 2
        canvas.rect("Metal2", point.x - 0.15, line_y, point.x + 0.15, point.y)
        canvas.via("Metal2", point.x, line_y)
        gate_taps[gate + bit].append(point.x)
    return plate.x


# GATE DRIVE
def draw_inverter(canvas, cells, x, nmos, pmos, input_layer, output_bus):
    """An inverter of the row: PMOS on the vdd rail, NMOS under the vss rail, gates joined on the left."""
    pcell, ppins = cells[pmos]
    ncell, npins = cells[nmos]
    ptrans = db.Trans(um(x), um(PMOS_ROW_Y))
    canvas.place(pcell, ptrans)
    p = moved(ppins, ptrans)
    ntrans = db.Trans(0, True, um(x), um(NMOS_ROW_TOP))
    canvas.place(ncell, ntrans)
    n = moved(npins, ntrans)

    # gate jumper
    canvas.rect("Metal1", x - 0.6, p["g"].bottom, p["g"].left + 0.1, p["g"].top)
    canvas.rect("Metal1", x - 0.6, n["g"].bottom, n["g"].left + 0.1, n["g"].top)
    canvas.rect("Metal1", x - 0.6, p["g"].bottom, x - 0.2, n["g"].top)
    gap_y = (p["g"].top + n["g"].bottom) / 2
    if input_layer == "Metal3":
        canvas.stack("Metal1", "Metal3", x - 0.4, gap_y)
    else:
        canvas.via("Metal1", x - 0.4, gap_y)

    # output riser
    out_x = n["d"].left + 0.15
    bus_y = GATE_BUS[output_bus] + BUS_WIDTH / 2
    canvas.rect("Metal2", out_x - 0.15, p["d"].bottom, out_x + 0.15, bus_y + 0.2)
    canvas.via("Metal2", out_x, bus_y)
    return {"in": (x - 0.4, gap_y), "out": (out_x, gap_y), "right": max(p["active"].right, n["active"].right)}


def clear_of(x, risers, offset=0.66, space=0.7):
    """The first position from x whose output riser (at x + offset) keeps clear of every riser."""
    while any(abs(x + offset - r) < space for r in risers):
        x += 0.05
    return round(x, 3)


def draw_keeper(canvas, cells, x_drain, bit, gate_taps):
    cell, pins = cells["keeper"]
    offset = pins["d"].center().x
    trans = db.Trans(0, True, um(x_drain - offset), um(NMOS_ROW_TOP))
    canvas.place(cell, trans)
    k = moved(pins, trans)
    gate = k["g"]
    riser_x = x_drain - 0.6
    canvas.rect("Metal1", riser_x - 0.2, gate.bottom, gate.right, gate.top)
    canvas.via("Metal1", riser_x, gate.center().y, lower_pad=False)
    tb_y = GATE_BUS["tb" + bit] + BUS_WIDTH / 2
    canvas.rect("Metal2", riser_x - 0.15, gate.center().y, riser_x + 0.15, tb_y)
    canvas.via("Metal2", riser_x, tb_y)
    gate_taps["tb" + bit].append(riser_x)
    net = "x" + bit
    canvas.rect("Metal2", x_drain - 0.15, k["d"].bottom, x_drain + 0.15, KEEPER_Y[net])
    canvas.via("Metal1", x_drain, KEEPER_Y[net])


def draw(layout):
    """The trim bank in `layout`: returns the cell lpf_capbank and its ports' access shapes (dbu boxes)."""
    if layout.cells() and abs(layout.dbu - 0.001) > 1e-9:
        raise ValueError(f"lpf_capbank is drawn on a 1 nm database unit, not {layout.dbu} um")
    layout.dbu = 0.001
    cell = layout.create_cell("lpf_capbank")
    canvas = Canvas(layout, cell)

    cells = {
        "switch_p": mos(layout, "lpf_capbank_switch_p", "pmos", 40, 20, tap=True, drain="end"),
        "switch_n": mos(layout, "lpf_capbank_switch_n", "nmos", 1.5, 1, source="none"),
        "keeper": mos(layout, "lpf_capbank_keeper", "nmos", 0.3, 1, source="rail"),
    }
    for bit, (n_w, n_ng, p_w, p_ng) in enumerate([(4, 2, 12, 4), (8, 4, 24, 8), (16, 8, 48, 16)]):
        cells[f"nb{bit}"] = mos(layout, f"lpf_capbank_nb{bit}", "nmos", n_w, n_ng, source="rail")
        cells[f"pb{bit}"] = mos(layout, f"lpf_capbank_pb{bit}", "pmos", p_w, p_ng, source="rail")
    cells["ne"] = mos(layout, "lpf_capbank_ne", "nmos", 3, 1, source="rail")
    cells["pe"] = mos(layout, "lpf_capbank_pe", "pmos", 6, 2, source="rail")

    array = draw_array(layout, canvas)
    ports = {"out": [("Metal4", array["out"])]}

    # switches in one vg well: the well's edge, not its area, holds most of its junction capacitance
    gate_taps = {name: [] for name in GATE_BUS}
    switch = make_switch(layout, cells)
    drains = [place_switch(canvas, switch, i, net, gate_taps) for i, net in enumerate(SWITCHES)]
    last = SWITCH_X + (len(SWITCHES) - 1) // 2 * SWITCH_PAIR
    canvas.rect("NWell", SWITCH_X - 0.94, SWITCH_Y - 0.31, last + 2.31, SWITCH_Y + 10.81)

    # plate risers and buses
    tops = array["tops"]
    for net, x in RISER_LEFT.items():
        canvas.rect("Metal4", x - 0.15, KEEPER_Y[net], x + 0.15, tops[net + "L"])
    for net, x in RISER_RIGHT.items():
        canvas.rect("Metal4", x - 0.15, PLATE_BUS[net], x + 0.15, tops[net + "R"])
    for net, y in PLATE_BUS.items():
        x1, x2 = RISER_LEFT[net], RISER_RIGHT[net]
        canvas.rect("Metal3", x1 - 0.2, y, x2 + 0.2, y + BUS_WIDTH)
        canvas.via("Metal3", x1, y + BUS_WIDTH / 2)
        canvas.via("Metal3", x2, y + BUS_WIDTH / 2)
    x0_drain = drains[SWITCHES.index("x0")]
    canvas.rect("Metal4", RISER_LEFT["x0"] - 0.15, KEEPER_Y["x0"] - 0.15, x0_drain + 0.15, KEEPER_Y["x0"] + 0.15)

    # vg bus
    middle = array["middle"]
    canvas.rect("Metal4", middle - 0.3, VG_BUS[1] - 0.3, middle + 0.3, array["tops"]["vg"])
    canvas.via("Metal3", middle, VG_BUS[1] - 0.35, 2, 1)
    canvas.rect("Metal3", 0.0, VG_BUS[0], WIDTH, VG_BUS[1])
    ports["vg"] = [("Metal3", box(0.0, VG_BUS[0], 1.0, VG_BUS[1])),
                   ("Metal3", box(WIDTH - 1.0, VG_BUS[0], WIDTH, VG_BUS[1]))]

    # keepers: rhigh from the plate riser to the NMOS in the gate drive row
    for net, y in KEEPER_Y.items():
        resistor = static_pcell(layout, "rhigh", {"w": "0.5u", "l": "40u"})
        pads = shapes_of(layout, resistor, "Metal1")
        far = pads[-1]
        # turned a quarter: the pad at the far end of the body lands under the plate riser
        trans = db.Trans(1, False, um(RISER_LEFT[net] + far.center().y), um(y - 0.25))
        canvas.place(resistor, trans)
        near = db.DCplxTrans(trans.to_dtype(0.001)) * pads[0]
        canvas.stack("Metal1", "Metal4", RISER_LEFT[net], y)
        draw_keeper(canvas, cells, near.center().x, net[1], gate_taps)

    # inverters, placed so that their output risers miss the switches' gate risers
    risers = [x for taps in gate_taps.values() for x in taps]
    x = INVERTER_START
    for bit in range(3):
        x = clear_of(x, risers)
        b = draw_inverter(canvas, cells, x, f"nb{bit}", f"pb{bit}", "Metal3", f"tb{bit}")
        gate_taps[f"tb{bit}"].append(b["out"][0])
        x = clear_of(b["right"] + 1.4, risers)
        e = draw_inverter(canvas, cells, x, "ne", "pe", "Metal2", f"te{bit}")
        gate_taps[f"te{bit}"].append(e["out"][0])
        low = min(b["out"][1], e["in"][1]) - 0.2
        high = max(b["out"][1], e["in"][1]) + 0.2
        canvas.rect("Metal2", b["out"][0] - 0.15, low, e["in"][0] + 0.2, high)
        tx, ty = b["in"]
        canvas.rect("Metal3", tx - 0.2, 0.0, tx + 0.2, ty)
        ports[f"t{bit}"] = [("Metal3", box(tx - 0.2, 0.0, tx + 0.2, 1.0))]
        x = e["right"] + 2.0
    row_end = e["right"] + 1.0

    # gate buses
    for name, y in GATE_BUS.items():
        taps = gate_taps[name]
        canvas.rect("Metal3", min(taps) - 0.3, y, max(taps) + 0.3, y + BUS_WIDTH)

    # rails
    vdd = (PMOS_ROW_Y - 1.0, PMOS_ROW_Y - 0.385)
    vss = (NMOS_ROW_TOP + 0.385, NMOS_ROW_TOP + 1.0)
    canvas.rect("Metal1", 0.0, vdd[0], WIDTH, vdd[1])
    canvas.rect("Metal1", 0.0, vss[0], WIDTH, vss[1])
    canvas.rect("Activ", 1.5, PMOS_ROW_Y - 0.70, row_end, PMOS_ROW_Y - 0.33)
    canvas.rect("NWell", 1.19, PMOS_ROW_Y - 0.94, row_end + 0.31, PMOS_ROW_Y + 3.31)
    canvas.rect("Activ", 1.5, NMOS_ROW_TOP + 0.33, WIDTH - 1.5, NMOS_ROW_TOP + 0.70)
    canvas.rect("pSD", 1.47, NMOS_ROW_TOP + 0.30, WIDTH - 1.47, NMOS_ROW_TOP + 0.73)
    for start, stop, y in ((1.5, row_end, PMOS_ROW_Y - 0.515), (1.5, WIDTH - 1.5, NMOS_ROW_TOP + 0.515)):
        cx = start + 0.2
        while cx + 0.2 <= stop:
            canvas.rect("Cont", cx - 0.08, y - 0.08, cx + 0.08, y + 0.08)
            cx += 0.36
    for net, (y1, y2) in (("vdd", vdd), ("vss", vss)):
        boxes = []
        for x_edge in (0.5, WIDTH - 0.5):
            canvas.stack("Metal1", "Metal3", x_edge, (y1 + y2) / 2, 1, 1)
            x1 = 0.0 if x_edge < 1 else WIDTH - 0.9
            boxes.append(("Metal3", canvas.rect("Metal3", x1, y1, x1 + 0.9, y2)))
        ports[net] = boxes

    return cell, ports


def main(path):
    layout = db.Layout()
    bank, ports = draw(layout)
    # The checks take the cell of the schematic's name as the top, so the labelled wrapper takes it here.
    bank.name = "lpf_capbank_bank"
    wrapper = layout.create_cell("lpf_capbank")
    wrapper.insert(db.CellInstArray(bank.cell_index(), db.Trans()))
    for net, shapes in ports.items():
        for name, shape in shapes:
            number, datatype = LAYERS[name]
            drawing = layout.layer(number, datatype)
            wrapper.shapes(drawing).insert(shape)
            wrapper.shapes(drawing).insert(db.Text(net, db.Trans(shape.center().x, shape.center().y)))
            wrapper.shapes(layout.layer(number, PIN)).insert(shape)
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    layout.write(path)


if __name__ == "__main__":
    main(sys.argv[1])
