import math
import os
import re
import sys

import klayout.db as db

from lpf_opamp import Canvas, label, nm, span
import lpf_capbank
import lpf_opamp
import schematic_sizes
from schematic_sizes import PMOS, RPPD, SchematicError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

OPAMP_B = 100.0     # least pitch of op-amp B over op-amp A, the resistors between them
COLUMN_BASE = 67.0  # lowest resistor row
ROW_GAP = 2.36      # between resistor rows
BANK_EDGE = 62.0    # inner side of each bank from the axis, past the risers
RESISTOR_ROWS = ["r1", "r2", "r4", "r3"]

# GAIN STEP (biquad 1): each branch k is a row above op-amp A, its series gates at the virtual-ground risers and
# its shunt on the axis, and its resistor pair in the column's first row, branch 0 innermost.
GAIN_CELL = "lpf_gainstep"
GAIN_ROW0 = 66.0     # lowest gate row
GAIN_PITCH = 3.3     # well tie 1.2 um below each row, gate bar 0.62 um above its 1.2 um finger
GATE_EDGE = 52.4     # outer edge of the series gates, under the supply columns
GATE_COLUMN = 48.5   # the series gates' gate columns
GAIN_PIN = 61.3      # gain-pin buses' outer ends, short of the banks
BRANCH_PITCH = 3.0   # of the branch resistors across the column
LANDING_ROOM = 0.4   # from a column to the end of the rail that it lands on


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
    """The branches of the gain step that the biquad's schematic instantiates, as (resistor, series gate, shunt)
    sizes from spice/lpf_gainstep.spice, or None for a biquad with its plain R1."""
    text = open(os.path.join(ROOT, "spice", f"{name}.spice")).read()
    calls = [line for line in schematic_sizes.subcircuit_lines(text, name) or []
             if line.lower().startswith("x") and schematic_sizes.parse_element(line)[1] == GAIN_CELL]
    if not calls:
        return None
    path = os.path.join(ROOT, "spice", f"{GAIN_CELL}.spice")
    lines = schematic_sizes.subcircuit_lines(open(path).read(), GAIN_CELL) or []
    branches = sorted({int(k) for k in re.findall(r"^xr(\d+)p\s", "\n".join(lines), re.I | re.M)})
    ports = ["inp", "inn", "xan", "xap"] + [f"g{k}" for k in branches] + [f"g{k}b" for k in branches] + ["vdd", "vss"]
    nodes = calls[0].lower().split()[1:-1]
    if len(calls) > 1 or nodes != ports or branches != list(range(len(branches))):
        fail(f"{name} must instantiate {GAIN_CELL} once as '{' '.join(ports)}', with branches 0 to n-1 in "
             f"{GAIN_CELL}: the layout draws these nets.")
    devices = {f"x{kind}{k}{side}": model for k in branches
               for kind, model, sides in (("r", RPPD, "pn"), ("s", PMOS, "pn"), ("h", PMOS, [""])) for side in sides}
    try:
        sizes = schematic_sizes.read_sizes(path, GAIN_CELL, devices)
    except SchematicError as error:
        fail(str(error))
    lpf_opamp.matched(sizes, [(f"x{kind}{k}p", f"x{kind}{k}n") for k in branches for kind in "rs"], GAIN_CELL)
    return [(sizes[f"xr{k}p"], sizes[f"xs{k}p"], sizes[f"xh{k}"]) for k in branches]


def opamp_pitch(lengths, base=COLUMN_BASE):
    """Op-amp B's height over op-amp A, raised in whole um when the resistor column needs it."""
    # The top row's far ends jog in M4 up to 2.43 um above its body. 1 um stays clear between that 0.6 um bus and the
    # b_input track, whose lower edge is 2.8 um below op-amp B.
    jog = base + sum(length for _, length in lengths.values()) + (len(lengths) - 1) * ROW_GAP + 2.43
    return max(OPAMP_B, math.ceil(jog + 0.3 + 1.0 + 2.8))


def draw_gain_step(c, pin, branches, base):
    """The gain step's rows below the column's base and its resistor pairs in the column's first row at base."""
    for k, (resistor, gate, shunt) in enumerate(branches):
        y = GAIN_ROW0 + k * GAIN_PITCH
        inner = (y + 0.05, y + 0.40)   # the virtual grounds, away from the gate rails, and ikn on the shunt
        outer = (y + 0.80, y + 1.15)   # the series gates' inner nodes, and ikp on the shunt
        width = span(gate.l, gate.ng)
        left = c.mos("pmos", gate.finger, gate.l, gate.ng, -GATE_EDGE, y, name=f"{GAIN_CELL} xs{k}p")
        right = c.mos("pmos", gate.finger, gate.l, gate.ng, GATE_EDGE - width, y, name=f"{GAIN_CELL} xs{k}n")
        width = span(shunt.l, shunt.ng)
        middle = c.mos("pmos", shunt.finger, shunt.l, shunt.ng, -width / 2, y, name=f"{GAIN_CELL} xh{k}")
        if right.x - middle.right < 0.7:
            fail(f"{GAIN_CELL} xs{k}n and xh{k} come within 0.7 um in their row: the gate has room for "
                 f"{GATE_EDGE - 0.7 - width / 2:.2f} um.")
        # The shunt's odd stripes take ikp and its even ones ikn, as the schematic's drain and source areas have
        # them; each series gate takes its inner node on its even stripes and the virtual ground on its odd ones.
        left.rail("D", *inner)
        left.rail("S", *outer)
        middle.rail("D", *outer)
        middle.rail("S", *inner)
        right.rail("D", *inner)
        right.rail("S", *outer)
        # ikp runs straight into its gate, ikn jogs in M3 halfway between the shunt and its gate
        jog = round((middle.right + right.x) / 2, 3)
        c.box("Metal2", left.right - 0.05, outer[0], middle.x + 0.05, outer[1])
        c.box("Metal2", middle.right - 0.05, inner[0], jog + 0.19, inner[1])
        c.box("Metal2", jog - 0.19, outer[0], right.x + 0.05, outer[1])
        lpf_opamp.column(c, jog, taps=[sum(inner) / 2, sum(outer) / 2])
        for s in (-1, 1):
            c.box("Metal2", s * 55.19, inner[0], s * (GATE_EDGE - 0.05), inner[1])
            c.cuts("Via2", s * 55.0 - 0.095, sum(inner) / 2 - 0.095, s * 55.0 + 0.095, sum(inner) / 2 + 0.095)

        # gates: the series pair's bus crosses the biquad at its gate rails, the shunt's bus runs 0.9 um lower
        for device, x in ((left, -GATE_COLUMN), (right, GATE_COLUMN), (middle, 0.0)):
            device.lands("gate", x)
        for x in (-GATE_COLUMN, GATE_COLUMN):
            lpf_opamp.column(c, x, taps=[left.gate_y], buses=[left.gate_y])
        lpf_opamp.column(c, 0.0, taps=[middle.gate_y], buses=[middle.gate_y - 0.9])
        lpf_opamp.bus(c, left.gate_y, -GAIN_PIN, GATE_COLUMN + 0.3)
        lpf_opamp.bus(c, middle.gate_y - 0.9, -GAIN_PIN, 0.3)
        for net, gy in ((f"g{k}b", left.gate_y), (f"g{k}", middle.gate_y - 0.9)):
            pin(net, "Metal4", -GAIN_PIN, gy - 0.3, -GAIN_PIN + 1.0, gy + 0.3)

        # well tie below the row, at vdd on the supply columns
        c.ntap(-54.3, y - 1.2, 54.3, y - 0.7)
        for s in (-1, 1):
            c.stack("Metal1", "Metal3", s * 54.3, y - 1.2, s * 53.7, y - 0.7)

        # RESISTOR PAIR
        # Its inner node leaves at the bottom, on an M3 column down to the row's rail, and the pin at the top.
        if 0.5 + k * BRANCH_PITCH + resistor.w / 2 + LANDING_ROOM > jog:
            fail(f"{GAIN_CELL} xr{k}n's column no longer lands on the ikn rail of its row, which ends at {jog:.2f} um.")
        for s, net in ((-1, "inp"), (1, "inn")):
            x = s * (0.5 + k * BRANCH_PITCH) - (resistor.w if s < 0 else 0.0)
            c.pcell("rppd", {"w": f"{resistor.w:g}u", "l": f"{resistor.l:g}u", "b": "0", "ps": "0.18u"}, x, base)
            c.stack("Metal1", "Metal3", x + 0.02, base - 0.43, x + resistor.w - 0.02, base - 0.13)
            rail = outer if s < 0 else inner
            lpf_opamp.column(c, x + resistor.w / 2, taps=[sum(rail) / 2], ends=[base - 0.28])
            # The pin ends join on an M2 spine outside the pair's outermost resistors.
            top = base + resistor.l
            spine = s * (0.5 + len(branches) * BRANCH_PITCH)
            c.cuts("Via1", x + 0.07, top + 0.13, x + resistor.w - 0.07, top + 0.43)
            c.box("Metal2", spine + 0.2 * s, top + 0.13, x + (resistor.w - 0.02 if s < 0 else 0.02), top + 0.43)
    tops = [base + resistor.l for resistor, _, _ in branches]
    for s, net in ((-1, "inp"), (1, "inn")):
        spine = s * (0.5 + len(branches) * BRANCH_PITCH)
        c.box("Metal2", spine - 0.2, min(tops) + 0.13, spine + 0.2, max(tops) + 0.43)
        c.stack("Metal2", "Metal3", spine - 0.2, max(tops) - 0.57, spine + 0.2, max(tops) + 0.43)
        pin(net, "Metal3", spine - 0.2, max(tops) - 0.57, spine + 0.2, max(tops) + 0.43)
    y = GAIN_ROW0 + (len(branches) - 1) * GAIN_PITCH
    c.box("NWell", -54.61, GAIN_ROW0 - 1.51, 54.61, y + 1.51)


def draw(layout, name):
    cell = layout.create_cell(name)
    c = Canvas(layout, cell)
    labels = []
    # Biquad 1's gain step takes R1's row with its branch pairs, as tall as the longest, and its gate rows
    # below the column.
    branches = gain_step(name)
    rows = RESISTOR_ROWS if branches is None else ["gain"] + RESISTOR_ROWS[1:]
    lengths = resistor_lengths(name, [row for row in rows if row != "gain"])
    base = COLUMN_BASE
    if branches is not None:
        lengths["gain"] = (branches[0][0].w, max(resistor.l for resistor, _, _ in branches))
        base = math.ceil(GAIN_ROW0 + (len(branches) - 1) * GAIN_PITCH + 1.82 + 2.0)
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
            draw_gain_step(c, pin, branches, base)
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
