import math
import os
import re
import sys

import klayout.db as db

from lpf_opamp import Canvas, label, nm, span
import lpf_capbank
import lpf_opamp
import schematic_sizes
from schematic_sizes import NMOS, PMOS, RPPD, SchematicError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

OPAMP_B = 100.0     # least pitch of op-amp B over op-amp A, the resistors between them
COLUMN_BASE = 67.0  # lowest resistor row
ROW_GAP = 2.36      # between resistor rows
BANK_EDGE = 62.0    # inner side of each bank from the axis, past the risers
RESISTOR_ROWS = ["r1", "r2", "r4", "r3"]

# GAIN STEP (biquad 1)
# Above op-amp A, one NWell holds a PMOS row for each branch and then one for each dummy, and the NMOS rows follow
# in the same order. Each branch row has its series gates at the virtual-ground risers and its shunt on the axis,
# each dummy row its gate on the axis. The branch resistor pairs and the dummy pairs outside them fill the
# column's first row.
GAIN_CELL = "lpf_gainstep"
GAIN_ROW0 = 66.0     # lowest PMOS row
GAIN_PITCH = 3.3     # well tie 1.2 um below each PMOS row, gate bar 0.62 um above its 1.2 um finger
NMOS_GAP = 2.1       # from the NWell to the first NMOS row's substrate tie
NMOS_PITCH = 3.0     # substrate tie 1.4 um below each NMOS row, gate bar 0.62 um above its 0.6 um finger
GATE_EDGE = 52.4     # outer edge of the series gates, under the supply columns
GATE_COLUMN = 48.5   # the series PMOS's gate columns
GAIN_PIN = 61.3      # gain-pin buses' outer ends, short of the banks
BRANCH_PITCH = 3.0   # of the branch resistors across the column
DUMMY_EDGE = 14.0    # inner edge of the first dummy resistor, past the inp/inn spines
JOG_X = DUMMY_EDGE - 2.0  # each row's ikn jog, clear of the branch and dummy columns
LANDING_ROOM = 0.4   # from a column to the end of the rail that it lands on
LINK_X = -24.0       # first of the gate links between the PMOS and NMOS buses, 0.8 um apart


def fail(message):
    raise SystemExit(f"layout/lpf_biquad1.py: {message}")


# Signal nets that leave the resistor column: p-half net, n-half net, trunk beside the resistors, M4 track
# towards the risers and riser beside the op-amps (um, x from the axis). The n half mirrors the p half.
# The tracks run 1, 3 and 5 um above the column's base, the b_input track 2.5 um below op-amp B.
def routes(base, b):
    return {
        "a_input": ("xan", "xap", 4.0, base + 1.0, 55.0),
        "a_network": ("anp", "ann", 5.0, base + 3.0, 56.0),
        "b_network": ("outp", "outn", 6.0, base + 5.0, 57.0),
        "b_input": ("xbn", "xbp", 7.0, b - 2.5, 58.0),
    }


def resistor_lengths(name, rows=RESISTOR_ROWS):
    """The biquad's rppd widths and lengths in um, as its schematic gives them."""
    text = open(os.path.join(ROOT, "spice", f"{name}.spice")).read()
    lengths = {}
    for row, width, length in re.findall(r"^x(r\d)[pn]\s.*rppd\s+w=([\d.]+)u\s+l=([\d.]+)u", text, re.M):
        lengths.setdefault(row, (float(width), float(length)))
    if sorted(lengths) != sorted(rows):
        raise SystemExit(f"{name}: resistors {sorted(lengths)} in the schematic, {sorted(rows)} drawn")
    return lengths


def gain_step(name):
    """The gain step that the biquad's schematic instantiates, as its branches and dummies with their sizes from
    spice/lpf_gainstep.spice, or None for a biquad with its plain R1."""
    text = open(os.path.join(ROOT, "spice", f"{name}.spice")).read()
    calls = [line for line in schematic_sizes.subcircuit_lines(text, name) or []
             if line.lower().startswith("x") and schematic_sizes.parse_element(line)[1] == GAIN_CELL]
    if not calls:
        return None
    path = os.path.join(ROOT, "spice", f"{GAIN_CELL}.spice")
    lines = "\n".join(schematic_sizes.subcircuit_lines(open(path).read(), GAIN_CELL) or [])
    branches = sorted({int(k) for k in re.findall(r"^xr(\d+)p\s", lines, re.I | re.M)})
    dummies = sorted({int(k) for k in re.findall(r"^xd(\d+)p\s", lines, re.I | re.M)})
    ports = ["inp", "inn", "xan", "xap"] + [f"g{k}" for k in branches] + [f"g{k}b" for k in branches] + ["vdd", "vss"]
    nodes = calls[0].lower().split()[1:-1]
    if len(calls) > 1 or nodes != ports or branches != list(range(len(branches))):
        fail(f"{name} must instantiate {GAIN_CELL} once as '{' '.join(ports)}', with branches 0 to n-1 in "
             f"{GAIN_CELL}: the layout draws these nets.")
    if not set(dummies) <= set(branches[1:]):
        fail(f"{GAIN_CELL} has dummies {dummies}. The layout draws dummy k on the gain pins of branch k, so k must "
             f"be one of the branches 1 to {len(branches) - 1}.")

    devices = {}
    for k in branches:
        devices.update({f"xr{k}p": RPPD, f"xr{k}n": RPPD, f"xs{k}p": PMOS, f"xs{k}n": PMOS, f"xh{k}": PMOS,
                        f"xs{k}p_n": NMOS, f"xs{k}n_n": NMOS, f"xh{k}_n": NMOS})
    for k in dummies:
        devices.update({f"xd{k}p": RPPD, f"xd{k}n": RPPD, f"xd{k}": PMOS, f"xd{k}_n": NMOS})
    try:
        sizes = schematic_sizes.read_sizes(path, GAIN_CELL, devices)
    except SchematicError as error:
        fail(str(error))
    pairs = [(f"x{kind}{k}p", f"x{kind}{k}n") for k in branches for kind in "rs"]
    pairs += [(f"xs{k}p_n", f"xs{k}n_n") for k in branches] + [(f"xd{k}p", f"xd{k}n") for k in dummies]
    lpf_opamp.matched(sizes, pairs, GAIN_CELL)
    return {
        "branches": [{"resistor": sizes[f"xr{k}p"], "pmos": (sizes[f"xs{k}p"], sizes[f"xh{k}"]),
                      "nmos": (sizes[f"xs{k}p_n"], sizes[f"xh{k}_n"])} for k in branches],
        "dummies": {k: {"resistor": sizes[f"xd{k}p"], "pmos": sizes[f"xd{k}"], "nmos": sizes[f"xd{k}_n"]}
                    for k in dummies},
    }


def gain_rows(step):
    """Heights of the gain step's rows: PMOS and NMOS rows of each branch, then of each dummy, by (kind, k)."""
    order = [("branch", k) for k in range(len(step["branches"]))] + [("dummy", k) for k in step["dummies"]]
    pmos = {row: GAIN_ROW0 + i * GAIN_PITCH for i, row in enumerate(order)}
    well_top = GAIN_ROW0 + (len(order) - 1) * GAIN_PITCH + 1.51
    first = round(well_top + NMOS_GAP + 1.4, 2)
    nmos = {row: first + i * NMOS_PITCH for i, row in enumerate(order)}
    return pmos, nmos, well_top


def opamp_pitch(lengths, base=COLUMN_BASE):
    """Op-amp B's height over op-amp A, raised in whole um when the resistor column needs it."""
    # The top row's far ends jog in M4 up to 2.43 um above its body. 1 um stays clear between that 0.6 um bus and the
    # b_input track, whose lower edge is 2.8 um below op-amp B.
    jog = base + sum(length for _, length in lengths.values()) + (len(lengths) - 1) * ROW_GAP + 2.43
    return max(OPAMP_B, math.ceil(jog + 0.3 + 1.0 + 2.8))


def pmos_bands(y):
    """The inner and outer rails of a PMOS row, both on its 1.2 um finger."""
    return (y + 0.05, y + 0.40), (y + 0.80, y + 1.15)


def nmos_bands(y):
    """The inner and outer rails of an NMOS row. The 0.6 um finger holds only the outer one, so the inner one
    runs below the active area on the stripes of its terminal carried out in M1."""
    return (y - 0.60, y - 0.25), (y + 0.125, y + 0.475)


def attach(c, device, which, band):
    y1, y2 = band
    if y1 >= device.y:
        return device.rail(which, y1, y2)
    device.extend(which, y1)
    for s in device.terminal(which):
        c.box("Metal1", s - 0.105, y1, s + 0.105, y2)
        c.cuts("Via1", s - 0.095, y1 + 0.05, s + 0.095, y2 - 0.05)
    c.box("Metal2", device.x + 0.05, y1, device.right - 0.05, y2)
    return (y1 + y2) / 2


def branch_row(c, kind, k, y, gate, shunt):
    """One row of a branch's gates: the series pair at the risers and the shunt on the axis."""
    suffix = "" if kind == "pmos" else "_n"
    inner, outer = (pmos_bands if kind == "pmos" else nmos_bands)(y)
    width = span(gate.l, gate.ng)
    left = c.mos(kind, gate.finger, gate.l, gate.ng, -GATE_EDGE, y, name=f"{GAIN_CELL} xs{k}p{suffix}")
    right = c.mos(kind, gate.finger, gate.l, gate.ng, GATE_EDGE - width, y, name=f"{GAIN_CELL} xs{k}n{suffix}")
    width = span(shunt.l, shunt.ng)
    middle = c.mos(kind, shunt.finger, shunt.l, shunt.ng, -width / 2, y, name=f"{GAIN_CELL} xh{k}{suffix}")
    if right.x - middle.right < 0.7:
        fail(f"{GAIN_CELL} xs{k}n{suffix} and xh{k}{suffix} come within 0.7 um in their row: the gate has room "
             f"for {GATE_EDGE - 0.7 - width / 2:.2f} um.")
    # The shunt's odd stripes take ikp and its even ones ikn, as the schematic's drain and source areas have
    # them; each series gate takes its inner node on its even stripes and the virtual ground on its odd ones.
    attach(c, left, "D", inner)
    attach(c, left, "S", outer)
    attach(c, middle, "D", outer)
    attach(c, middle, "S", inner)
    attach(c, right, "D", inner)
    attach(c, right, "S", outer)
    # ikp runs straight into its gate, ikn jogs in M3 between the last branch column and the first dummy one
    jog = JOG_X
    if not middle.right + 0.7 <= jog <= right.x - 0.7:
        fail(f"{GAIN_CELL} row {k} ({kind}) leaves no room for its ikn jog at {jog} um between xh{k}{suffix} and "
             f"xs{k}n{suffix}.")
    c.box("Metal2", left.right - 0.05, outer[0], middle.x + 0.05, outer[1])
    c.box("Metal2", middle.right - 0.05, inner[0], jog + 0.19, inner[1])
    c.box("Metal2", jog - 0.19, outer[0], right.x + 0.05, outer[1])
    lpf_opamp.column(c, jog, taps=[sum(inner) / 2, sum(outer) / 2])
    for s in (-1, 1):
        c.box("Metal2", s * 55.19, inner[0], s * (GATE_EDGE - 0.05), inner[1])
        c.cuts("Via2", s * 55.0 - 0.095, sum(inner) / 2 - 0.095, s * 55.0 + 0.095, sum(inner) / 2 + 0.095)
    return left, middle, jog, (sum(inner) / 2, sum(outer) / 2)


def dummy_row(c, kind, k, y, gate, column):
    """One dummy gate on the axis, its outer rail out to the d{k}p column and its inner rail to the d{k}n one."""
    suffix = "" if kind == "pmos" else "_n"
    inner, outer = (pmos_bands if kind == "pmos" else nmos_bands)(y)
    width = span(gate.l, gate.ng)
    device = c.mos(kind, gate.finger, gate.l, gate.ng, -width / 2, y, name=f"{GAIN_CELL} xd{k}{suffix}")
    attach(c, device, "D", outer)
    attach(c, device, "S", inner)
    c.box("Metal2", -column - 0.19, outer[0], device.x + 0.05, outer[1])
    c.box("Metal2", device.right - 0.05, inner[0], column + 0.19, inner[1])
    device.lands("gate", 0.0)
    lpf_opamp.column(c, 0.0, taps=[device.gate_y], buses=[device.gate_y - 0.9])
    return device, (sum(inner) / 2, sum(outer) / 2)


def well_tie(c, kind, y):
    """The row's tie below it, on the supply column of its body."""
    if kind == "pmos":
        c.ntap(-54.3, y - 1.2, 54.3, y - 0.7)
        for s in (-1, 1):
            c.stack("Metal1", "Metal3", s * 54.3, y - 1.2, s * 53.7, y - 0.7)
    else:
        c.ptap(-53.2, y - 1.4, 53.2, y - 0.9)
        for s in (-1, 1):
            c.stack("Metal1", "Metal3", s * 53.2, y - 1.4, s * 52.0, y - 0.9)


def draw_gain_step(c, pin, step, base, track):
    """The gain step's rows below the column's base, and its resistor pairs in the column's first row at base,
    the dummies' virtual-ground ends on the xan/xap track at track."""
    pmos_y, nmos_y, well_top = gain_rows(step)
    links = {}   # gain net: its buses as (y, left end or None for its link, right end)

    # BRANCH ROWS
    for k, branch in enumerate(step["branches"]):
        resistor = branch["resistor"]
        taps = {}
        for kind, y, (gate, shunt) in (("pmos", pmos_y[("branch", k)], branch["pmos"]),
                                       ("nmos", nmos_y[("branch", k)], branch["nmos"])):
            left, middle, jog, (inner, outer) = branch_row(c, kind, k, y, gate, shunt)
            taps[kind] = (inner, outer)
            if 0.5 + k * BRANCH_PITCH + resistor.w / 2 + LANDING_ROOM > jog:
                fail(f"{GAIN_CELL} xr{k}n's column no longer lands on the ikn rail of its {kind.upper()} row, "
                     f"which ends at {jog:.2f} um.")
            # The PMOS row's series bus (g{k}b) and shunt bus (g{k}) run out to the gain pins. The NMOS row takes
            # the complements, its series gates on g{k} and its shunt on g{k}b, on buses that the links join.
            series = GATE_COLUMN if kind == "pmos" else round(-sum(left.gate_span) / 2, 3)
            for device, x in ((left, -series), (middle, 0.0)):
                device.lands("gate", x)
            for x in (-series, series):
                lpf_opamp.column(c, x, taps=[left.gate_y], buses=[left.gate_y])
            lpf_opamp.column(c, 0.0, taps=[middle.gate_y], buses=[middle.gate_y - 0.9])
            outer_net, axis_net = (f"g{k}b", f"g{k}") if kind == "pmos" else (f"g{k}", f"g{k}b")
            links.setdefault(outer_net, []).append((left.gate_y, -series - 0.3 if kind == "nmos" else -GAIN_PIN,
                                                    series + 0.3))
            links.setdefault(axis_net, []).append((middle.gate_y - 0.9, None if kind == "nmos" else -GAIN_PIN, 0.3))
            if kind == "pmos":
                for net, gy in ((f"g{k}b", left.gate_y), (f"g{k}", middle.gate_y - 0.9)):
                    pin(net, "Metal4", -GAIN_PIN, gy - 0.3, -GAIN_PIN + 1.0, gy + 0.3)
            well_tie(c, kind, y)

        # BRANCH RESISTOR PAIR
        # Its inner node leaves at the bottom, on an M3 column down through both rows, and the pin at the top.
        for s in (-1, 1):
            x = s * (0.5 + k * BRANCH_PITCH) - (resistor.w if s < 0 else 0.0)
            c.pcell("rppd", {"w": f"{resistor.w:g}u", "l": f"{resistor.l:g}u", "b": "0", "ps": "0.18u"}, x, base)
            c.stack("Metal1", "Metal3", x + 0.02, base - 0.43, x + resistor.w - 0.02, base - 0.13)
            rail = 1 if s < 0 else 0
            lpf_opamp.column(c, x + resistor.w / 2, taps=[taps["pmos"][rail], taps["nmos"][rail]], ends=[base - 0.28])
            # The pin ends join on an M2 spine outside the pair's outermost resistors.
            top = base + resistor.l
            spine = s * (0.5 + len(step["branches"]) * BRANCH_PITCH)
            c.cuts("Via1", x + 0.07, top + 0.13, x + resistor.w - 0.07, top + 0.43)
            c.box("Metal2", spine + 0.2 * s, top + 0.13, x + (resistor.w - 0.02 if s < 0 else 0.02), top + 0.43)
    tops = [base + branch["resistor"].l for branch in step["branches"]]
    for s, net in ((-1, "inp"), (1, "inn")):
        spine = s * (0.5 + len(step["branches"]) * BRANCH_PITCH)
        c.box("Metal2", spine - 0.2, min(tops) + 0.13, spine + 0.2, max(tops) + 0.43)
        c.stack("Metal2", "Metal3", spine - 0.2, max(tops) - 0.57, spine + 0.2, max(tops) + 0.43)
        pin(net, "Metal3", spine - 0.2, max(tops) - 0.57, spine + 0.2, max(tops) + 0.43)

    # DUMMIES
    # Each dummy resistor pair sits outside the branch pairs, its virtual-ground end at the bottom on a short
    # stub up to the xan/xap track, so that the virtual grounds gain no more than that stub. Its inner end
    # leaves at the top on a column beside it, down to the dummy's two gates.
    for i, (k, dummy) in enumerate(step["dummies"].items()):
        resistor = dummy["resistor"]
        column = DUMMY_EDGE - 0.5 + i * BRANCH_PITCH
        p_gate, (p_inner, p_outer) = dummy_row(c, "pmos", k, pmos_y[("dummy", k)], dummy["pmos"], column)
        n_gate, (n_inner, n_outer) = dummy_row(c, "nmos", k, nmos_y[("dummy", k)], dummy["nmos"], column)
        well_tie(c, "pmos", pmos_y[("dummy", k)])
        well_tie(c, "nmos", nmos_y[("dummy", k)])
        links[f"g{k}b"].append((p_gate.gate_y - 0.9, None, 0.3))
        links[f"g{k}"].append((n_gate.gate_y - 0.9, None, 0.3))
        top = base + resistor.l
        for s in (-1, 1):
            x = s * (DUMMY_EDGE + i * BRANCH_PITCH) - (resistor.w if s < 0 else 0.0)
            c.pcell("rppd", {"w": f"{resistor.w:g}u", "l": f"{resistor.l:g}u", "b": "0", "ps": "0.18u"}, x, base)
            c.stack("Metal1", "Metal3", x + 0.02, base - 0.43, x + resistor.w - 0.02, base - 0.13)
            lpf_opamp.column(c, x + resistor.w / 2, buses=[track], ends=[base - 0.28])
            c.cuts("Via1", x + 0.07, top + 0.13, x + resistor.w - 0.07, top + 0.43)
            c.box("Metal2", s * (column - 0.19), top + 0.13, s * (column + 0.5 + resistor.w - 0.02), top + 0.43)
            rails = (p_outer, n_outer) if s < 0 else (p_inner, n_inner)
            lpf_opamp.column(c, s * column, taps=[top + 0.28, *rails])

    # GATE LINKS
    # One M3 column for each gain net, left of the axis, joins its buses in the PMOS, NMOS and dummy rows.
    for i, (net, buses) in enumerate(sorted(links.items())):
        x = LINK_X - 0.8 * i
        for y, x1, x2 in buses:
            lpf_opamp.bus(c, y, x - 0.3 if x1 is None else x1, x2)
        lpf_opamp.column(c, x, buses=[y for y, _, _ in buses])

    c.box("NWell", -54.61, GAIN_ROW0 - 1.51, 54.61, well_top)


def draw(layout, name):
    cell = layout.create_cell(name)
    c = Canvas(layout, cell)
    labels = []
    # Biquad 1's gain step takes R1's row with its branch and dummy pairs, as tall as the longest, and its gate rows
    # below the column.
    step = gain_step(name)
    rows = RESISTOR_ROWS if step is None else ["gain"] + RESISTOR_ROWS[1:]
    lengths = resistor_lengths(name, [row for row in rows if row != "gain"])
    base = COLUMN_BASE
    if step is not None:
        resistors = [branch["resistor"] for branch in step["branches"]]
        resistors += [dummy["resistor"] for dummy in step["dummies"].values()]
        lengths["gain"] = (resistors[0].w, max(resistor.l for resistor in resistors))
        base = math.ceil(max(gain_rows(step)[1].values()) + 1.22 + 2.0)
    b = opamp_pitch(lengths, base)
    routing = routes(base, b)

    def pin(name, layer, x1, y1, x2, y2):
        c.box(layer, x1, y1, x2, y2)
        labels.append((name, layer, db.Box(nm(x1), nm(y1), nm(x2), nm(y2))))

    # OP-AMPS
    opamp, _ = lpf_opamp.draw(layout)
    for y in (0.0, b):
        cell.insert(db.CellInstArray(opamp.cell_index(), db.Trans(0, nm(y))))

    # RISERS
    # Left of the axis the nets of the p half, right of it their n twins, each on its own M3 column.
    def riser(x, y1, y2, buses):
        lpf_opamp.column(c, x, buses=buses, ends=[y1, y2])

    def stub(y, x1, x2):
        lpf_opamp.bus(c, y, x1, x2)

    for s in (-1, 1):
        c.box("Metal3", s * 52.0, 0.0, s * 53.2, b + 64.0)
        riser(s * 54.0, 0.0, b + 64.0, [30.0, b + 30.0])
        stub(30.0, s * 51.5, s * 54.3)
        stub(b + 30.0, s * 51.5, s * 54.3)
    pin("vss", "Metal3", -53.2, 0.0, -52.0, b + 64.0)
    pin("vdd", "Metal3", -54.19, 0.0, -53.81, b + 64.0)

    # TRIM BANKS
    # Each half's banks are mirror images of the other half's. Every bank is wired on its inner side, in M4
    # across the risers, and its trim pins reach buses under the biquad and rails outside the banks.
    bank, bank_ports = lpf_capbank.draw(layout)
    frame = bank.bbox()

    def bank_at(s, level):
        if s < 0:
            trans = db.Trans(0, False, nm(-BANK_EDGE) - frame.right, nm(level) - frame.bottom)
        else:
            trans = db.Trans(2, True, nm(BANK_EDGE) + frame.right, nm(level) - frame.bottom)
        cell.insert(db.CellInstArray(bank.cell_index(), trans))
        return {net: [box.transformed(trans) for _, box in boxes] for net, boxes in bank_ports.items()}

    def inner(shapes, net):
        box = min(shapes[net], key=lambda shape: abs(shape.center().x))
        return box.bottom / 1000, box.top / 1000, box.center().x / 1000, box.center().y / 1000

    banks = {(s, level): bank_at(s, level) for s in (-1, 1) for level in (0.0, b)}
    vg_y = inner(banks[(-1, 0.0)], "vg")[3]
    out_y = inner(banks[(-1, 0.0)], "out")[3]

    # SIGNAL RISERS
    # Each op-amp input leaves on the side of the output that it inverts (14.2 um left, 19.0 um right).
    for s, an, out in ((-1, "anp", "outp"), (1, "ann", "outn")):
        x = {role: s * route[4] for role, route in routing.items()}
        track = {role: route[3] for role, route in routing.items()}
        opamp_input = 14.2 if s < 0 else 19.0
        stub(opamp_input, s * 51.5, x["a_input"] + 0.3 * s)
        riser(x["a_input"], opamp_input, track["a_input"], [opamp_input, track["a_input"], vg_y])
        stub(55.5, s * 51.5, x["a_network"] + 0.3 * s)
        # Where the lower bank's out stub overlaps the track in M4 (biquad 1), one Via3 serves both.
        near = abs(out_y - track["a_network"]) < 0.6
        riser(x["a_network"], 55.5, track["a_network"], [55.5, track["a_network"]] + ([] if near else [out_y]))
        stub(b + 55.5, s * 51.5, x["b_network"] + 0.3 * s)
        riser(x["b_network"], track["b_network"], b + 55.5, [track["b_network"], b + 55.5, b + out_y])
        stub(b + opamp_input, s * 51.5, x["b_input"] + 0.3 * s)
        riser(x["b_input"], track["b_input"], b + opamp_input, [track["b_input"], b + opamp_input, b + vg_y])
        pin(an, "Metal3", x["a_network"] - 0.19, 60.0, x["a_network"] + 0.19, 61.0)
        pin(out, "Metal3", x["b_network"] - 0.19, base + 13.0, x["b_network"] + 0.19, base + 14.0)
        pin("aop" if s < 0 else "aon", "Metal4", min(s * 51.0, s * 52.0), 19.7, max(s * 51.0, s * 52.0), 20.3)
        pin("bop" if s < 0 else "bon", "Metal4", min(s * 51.0, s * 52.0), b + 19.7, max(s * 51.0, s * 52.0), b + 20.3)

    # BANK WIRING
    trim_bus = {"t0": -3.0, "t1": -4.0, "t2": -5.0}
    outside = BANK_EDGE + frame.width() / 1000 + 2.2
    for (s, level), shapes in banks.items():
        vg_route = routing["b_input" if level else "a_input"]
        out_route = routing["b_network" if level else "a_network"]
        for net, x in (("vg", vg_route[4]), ("vdd", 54.0), ("vss", 52.6)):
            y1, y2, _, y = inner(shapes, net)
            c.box("Metal3", s * BANK_EDGE, y1, s * (BANK_EDGE - 0.8), y2)
            c.cuts("Via3", s * (BANK_EDGE - 0.5) - 0.095, y - 0.095, s * (BANK_EDGE - 0.5) + 0.095, y + 0.095)
            stub(y, s * (BANK_EDGE - 0.2), s * (x - 0.3))
            c.cuts("Via3", s * x - 0.095, y - 0.095, s * x + 0.095, y + 0.095)
        y = inner(shapes, "out")[3]
        stub(y, s * BANK_EDGE, s * (out_route[4] - 0.3))

        for net, y in trim_bus.items():
            y1, y2, x, _ = inner(shapes, net)
            if level == 0.0:
                lpf_opamp.column(c, x, buses=[y], ends=[y2])
            else:
                # The upper banks' pins meet short buses below them, fed by rails outside the banks.
                lpf_opamp.column(c, x, buses=[b - 8.0 - y], ends=[y1 + 0.5])
                stub(b - 8.0 - y, s * (outside - y + 0.3), x - 0.3 * s)
    for net, y in trim_bus.items():
        for s in (-1, 1):
            riser(s * (outside - y), y, b - 8.0 - y, [y, b - 8.0 - y])
        stub(y, -(outside - y + 0.3), outside - y + 0.3)
        pin(net, "Metal4", -(outside - y + 0.3), y - 0.3, -(outside - y - 0.7), y + 0.3)

    # BIAS AND COMMON-MODE REFERENCE
    lpf_opamp.column(c, -0.7, buses=[b - 1.0], ends=[b])
    stub(b - 1.0, -59.3, -0.4)
    riser(-59.0, -1.5, b - 1.0, [-1.5, b - 1.0])
    stub(-1.5, -59.3, -0.4)
    lpf_opamp.column(c, -0.7, buses=[-1.5], ends=[0.0])
    pin("vbn", "Metal3", -59.19, 40.0, -58.81, 41.0)
    lpf_opamp.column(c, 2.9, buses=[65.0], ends=[64.0])
    stub(65.0, 2.6, 59.3)
    riser(59.0, 65.0, b + 65.0, [65.0, b + 65.0])
    stub(b + 65.0, 2.6, 59.3)
    lpf_opamp.column(c, 2.9, buses=[b + 65.0], ends=[b + 64.0])
    pin("vcm", "Metal3", 58.81, 80.0, 59.19, 81.0)

    # RESISTORS
    # Every R+/R- pair sits side by side across the axis, the pairs stacked between the op-amps.
    trunk = {}
    for p, n, x, track, riser_x in routing.values():
        trunk[p], trunk[n] = (-x, track, -riser_x), (x, track, riser_x)
    ends = {"r1": (("inp", "xan"), ("inn", "xap")), "r2": (("xan", "anp"), ("xap", "ann")),
            "r4": (("xan", "outp"), ("xap", "outn")), "r3": (("anp", "xbp"), ("ann", "xbn"))}
    reach = {net: [] for net in trunk}
    y = base
    for row in rows:
        if row == "gain":
            draw_gain_step(c, pin, step, base, routing["a_input"][3])
            y += lengths[row][1] + ROW_GAP
            continue
        width, length = lengths[row]
        for s, (bottom, top) in zip((-1, 1), ends[row]):
            x = -0.5 - width if s < 0 else 0.5
            c.pcell("rppd", {"w": f"{width:g}u", "l": f"{length:g}u", "b": "0", "ps": "0.18u"}, x, y)
            for net, (y1, y2) in ((bottom, (y - 0.43, y - 0.13)), (top, (y + length + 0.13, y + length + 0.43))):
                if net in ("inp", "inn"):
                    c.stack("Metal1", "Metal3", x + 0.02, y1, x + width - 0.02, y2)
                    pin(net, "Metal3", x + 0.02, y1, x + width - 0.02, y2)
                elif (trunk[net][0] < 0) == (s < 0):
                    c.cuts("Via1", x + 0.07, y1, x + width - 0.07, y2)
                    trunk_x = trunk[net][0]
                    c.box("Metal2", trunk_x + 0.19 * s, y1, x + width - 0.02 if s < 0 else x + 0.02, y2)
                    c.cuts("Via2", trunk_x - 0.095, y1 + 0.055, trunk_x + 0.095, y2 - 0.055)
                    reach[net].append((y1 + y2) / 2)
                else:
                    # R3 crosses the pair: each far end climbs in M3 and crosses over in M4 at its own height.
                    jog = y2 + (1.0 if s < 0 else 2.0)
                    c.stack("Metal1", "Metal3", x + 0.02, y1, x + width - 0.02, y2)
                    lpf_opamp.column(c, x + width / 2, buses=[jog], ends=[y1])
                    trunk_x = trunk[net][0]
                    stub(jog, x + width / 2 + 0.3 * s, trunk_x - 0.3 * s)
                    c.cuts("Via3", trunk_x - 0.095, jog - 0.095, trunk_x + 0.095, jog + 0.095)
                    reach[net].append(jog)
        y += length + ROW_GAP
    for net, (x, track, riser_x) in trunk.items():
        side = 1 if x > 0 else -1
        lpf_opamp.column(c, x, buses=[track], ends=reach[net])
        stub(track, x - 0.3 * side, riser_x + 0.3 * side)

    return cell, labels


def build(name):
    """A layout holding the labelled biquad, drawn to its own schematic's resistor lengths."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell, labels = draw(layout, name)
    for port, layer, box in labels:
        label(layout, cell, port, layer, box)
    return layout, cell


def write(layout, path):
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    layout.write(path)


if __name__ == "__main__":
    write(build("lpf_biquad1")[0], sys.argv[1])
