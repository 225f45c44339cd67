import os
import re
from dataclasses import dataclass

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GRID = 0.005  # um

# DEVICES THE OP-AMP'S LAYOUT DRAWS
NMOS, PMOS, RPPD, CMIM = "sg13_lv_nmos", "sg13_lv_pmos", "rppd", "cap_cmim"
OPAMP = ("lpf_opamp.spice", "lpf_opamp", {
    "xtail": NMOS, "xinp": NMOS, "xinn": NMOS,
    "xdiodep": PMOS, "xdioden": PMOS, "xcrossp": PMOS, "xcrossn": PMOS,
    "xoutp": PMOS, "xoutn": PMOS, "xsinkp": NMOS, "xsinkn": NMOS,
    "xrzp": RPPD, "xrzn": RPPD, "xccp": CMIM, "xccn": CMIM,
})
CMFB = ("lpf_cmfb.spice", "lpf_cmfb", {
    "xsensep": RPPD, "xsensen": RPPD, "xforwardp": CMIM, "xforwardn": CMIM,
    "xbypassp": CMIM, "xbypassn": CMIM,
    "xtail": NMOS, "xsense": NMOS, "xref": NMOS,
    "xfolddiode": PMOS, "xdummydiode": PMOS, "xfoldmirror": PMOS, "xctldiode": NMOS,
})

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?", re.IGNORECASE)


class SchematicError(ValueError):
    pass


@dataclass(frozen=True)
class Mos:
    name: str
    model: str
    w: float       # um, all fingers
    l: float       # um
    ng: int

    @property
    def finger(self):
        return round(self.w / self.ng, 6)


@dataclass(frozen=True)
class Passive:
    name: str
    model: str
    w: float       # um
    l: float       # um


def micrometres(text):
    """A SPICE length such as 217.60u, 2e-6 or 0.3U in um, or None."""
    match = NUMBER.fullmatch(text.strip())
    if not match:
        return None
    value = float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)
    return round(value * 1e6, 6)


def on_grid(value):
    return abs(value / GRID - round(value / GRID)) < 1e-6


def subcircuit_lines(text, subckt):
    """The element lines of one subcircuit with continuations joined and comments dropped, or None."""
    lines, inside, found = [], False, False
    for raw in text.splitlines():
        line = raw.split(";", 1)[0].split(" $ ", 1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if inside and lines:
                lines[-1] += " " + line[1:]
            continue
        words = line.lower().split()
        if words[0] == ".subckt":
            inside = len(words) > 1 and words[1] == subckt.lower()
            found = found or inside
        elif words[0] == ".ends":
            inside = False
        elif inside:
            lines.append(line)
    return lines if found else None


def parse_element(line):
    """Name, model and parameters of one X line."""
    words = re.sub(r"\s*=\s*", "=", line).split()
    params, nodes = {}, []
    for word in words[1:]:
        if "=" in word:
            key, value = word.split("=", 1)
            params[key.lower()] = value
        else:
            nodes.append(word)
    return words[0].lower(), (nodes[-1].lower() if nodes else ""), params


def read_sizes(path, subckt, devices):
    """The sizes of the named devices of one subcircuit, by name.

    devices maps each instance to the model that the layout draws it as. Each must be there once, as that model,
    with w and l, and ng for a MOS, that read as positive lengths on the kit's grid.
    """
    shown = os.path.relpath(path)
    if shown.startswith(".."):
        shown = path
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise SchematicError(f"{shown} cannot be read ({error.strerror}).") from None
    lines = subcircuit_lines(text, subckt)
    if lines is None:
        raise SchematicError(f"{shown} holds no subcircuit {subckt}.")

    elements = {}
    for line in lines:
        if not line.lower().startswith("x"):
            continue
        name, model, params = parse_element(line)
        if name in devices:
            if name in elements:
                raise SchematicError(f"{shown} has {name} twice in {subckt}.")
            elements[name] = (model, params)
    missing = [name for name in devices if name not in elements]
    if missing:
        raise SchematicError(f"{shown} has no {', '.join(missing)} in {subckt}, which its layout draws.")

    sizes = {}
    for name, model in devices.items():
        found, params = elements[name]
        device = f"{subckt} {name} in {shown}"
        if found != model:
            raise SchematicError(f"{device} is a {found or 'line without a model'}, where the layout draws a {model}.")
        keys = ("w", "l", "ng") if model in (NMOS, PMOS) else ("w", "l")
        absent = [key for key in keys if key not in params]
        if absent:
            raise SchematicError(f"{device} has no {' or '.join(key + '=' for key in absent)} on its line. The "
                                 f"layout takes {', '.join(keys)} from it.")
        lengths = {}
        for key in ("w", "l"):
            value = micrometres(params[key])
            if value is None or value <= 0:
                raise SchematicError(f"{device} has {key}={params[key]}, which is not a positive length.")
            if not on_grid(value):
                raise SchematicError(f"{device} has {key}={params[key]}, off the kit's {GRID * 1000:g} nm grid.")
            lengths[key] = value
        if model in (RPPD, CMIM):
            sizes[name] = Passive(name, model, lengths["w"], lengths["l"])
            continue
        if not re.fullmatch(r"\d+", params["ng"]) or int(params["ng"]) < 1:
            raise SchematicError(f"{device} has ng={params['ng']}, which is not a whole number of fingers.")
        mos = Mos(name, model, lengths["w"], lengths["l"], int(params["ng"]))
        if not on_grid(mos.finger) or abs(mos.finger * mos.ng - mos.w) > 1e-6:
            raise SchematicError(f"{device} has fingers of w/ng = {mos.w / mos.ng:.5g} um, off the kit's "
                                 f"{GRID * 1000:g} nm grid, so no finger can be drawn to it.")
        sizes[name] = mos
    return sizes


# FINGER SPLITS
def pair_pieces(pair):
    """Fingers in each of the four equal pieces of the common-centroid input pair."""
    if pair.ng % 4:
        raise SchematicError(f"lpf_opamp {pair.name} has ng={pair.ng}, which does not split into the four equal "
                             f"pieces of the common-centroid pair. Its ng must be a multiple of 4.")
    return pair.ng // 4


def load_split(load, own_side):
    """A load device's fingers by row (0 lower, 1 upper) and side (-1 left, 1 right).

    The upper row takes two fifths of them, rounded to an even count and shared by the sides, and the lower row
    the rest, with an odd finger on own_side, the side of the device's own drain.
    """
    upper = round(load.ng / 5)
    lower = load.ng - 2 * upper
    if upper < 1 or lower < 2:
        raise SchematicError(f"lpf_opamp {load.name} has ng={load.ng}, which cannot be split over the two load rows "
                             f"with a finger in every piece. The split needs ng of 4 or more.")
    return {0: {own_side: (lower + 1) // 2, -own_side: lower // 2}, 1: {-1: upper, 1: upper}}


def output_rows(output, rows=4):
    """Fingers in each row of one output PMOS, ng/rows a row with any remainder on the first rows."""
    if output.ng < rows:
        raise SchematicError(f"lpf_opamp {output.name} has ng={output.ng}, too few for a finger in each of the "
                             f"output stage's {rows} rows.")
    return [output.ng // rows + (1 if row < output.ng % rows else 0) for row in range(rows)]


def schematic(root=ROOT):
    """The sizes of the op-amp's devices and of its CMFB's devices, from spice/ under root."""
    return tuple(read_sizes(os.path.join(root, "spice", filename), subckt, devices)
                 for filename, subckt, devices in (OPAMP, CMFB))
