import argparse
import re
import sys
from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?", re.I)
SUMMED = ("w", "as", "ad", "ps", "pd")
MATCH_TOLERANCE = 1e-3  # relative, on L and finger width


class MergeError(ValueError):
    pass


def value(text, where):
    match = NUMBER.fullmatch(text.strip())
    if not match:
        raise MergeError(f"{where}: '{text}' is not a number")
    return float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)


def close(a, b):
    return abs(a - b) <= MATCH_TOLERANCE * max(abs(a), abs(b))


# NETLIST LINES

def statements(text, where):
    """Logical lines: continuations joined, comments and trailing comments dropped."""
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = re.split(r"\s[;$]", raw, maxsplit=1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise MergeError(f"{where}:{number}: continuation with no line before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((number, line.strip()))
    return lines


def split_instance(line, where):
    """Nodes, subcircuit or model name and parameters of an X line."""
    tokens = line.split()
    params = {}
    while len(tokens) > 1 and "=" in tokens[-1]:
        key, _, text = tokens.pop().partition("=")
        if not key or not text:
            raise MergeError(f"{where}: garbled parameter in '{line}'")
        params[key.lower()] = text
    if any("=" in token for token in tokens):
        raise MergeError(f"{where}: garbled parameters in '{line}'")
    if len(tokens) < 3:
        raise MergeError(f"{where}: too few fields in '{line}'")
    return tokens[0], tokens[1:-1], tokens[-1].lower(), params


@dataclass
class Finger:
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    params: dict  # parameter text as written
    sizes: dict  # the summed and matched sizes in SI units

    @property
    def width(self):
        return self.sizes["w"]


def mos_finger(line, where):
    name, nodes, model, params = split_instance(line, where)
    if len(nodes) != 4:
        raise MergeError(f"{where}: {name} has {len(nodes)} terminals, a MOS has 4")
    missing = [key for key in ("w", "l", *SUMMED[1:]) if key not in params]
    if missing:
        raise MergeError(f"{where}: {name} has no {', '.join(missing)}")
    if params.get("ng", "1") != "1" or params.get("m", "1") != "1":
        raise MergeError(f"{where}: {name} is not a single finger (ng or m set)")
    sizes = {key: value(params[key], f"{where}: {name} {key}") for key in ("w", "l", *SUMMED[1:])}
    if sizes["w"] <= 0 or sizes["l"] <= 0:
        raise MergeError(f"{where}: {name} has a width or length that is not positive")
    return Finger(*nodes, model, params, sizes)


# SCHEMATIC

@dataclass
class Subcircuit:
    ports: list
    lines: list = field(default_factory=list)


def read_subcircuits(text, where):
    cells, current = {}, None
    for number, line in statements(text, where):
        head = line.split()[0].lower()
        if head == ".subckt":
            fields = line.split()
            if len(fields) < 2:
                raise MergeError(f"{where}:{number}: .subckt with no name")
            current = cells[fields[1].lower()] = Subcircuit([p for p in fields[2:] if "=" not in p])
        elif head == ".ends":
            current = None
        elif current is not None:
            current.lines.append((number, line))
    return cells


def flatten(cells, top, where):
    """Every MOS of the top cell as (instance path, drain, gate, source, bulk, model, l, finger width), with
    nets named as Magic names them: a child's inner net n under instance x1 becomes x1_n."""
    if top not in cells:
        raise MergeError(f"{where}: no subcircuit {top}")
    devices = []

    def walk(cell, nets, prefix, depth):
        if depth > 20:
            raise MergeError(f"{where}: subcircuits nest too deep under {top}")
        for number, line in cells[cell].lines:
            if not line.lower().startswith("x"):
                continue
            name, nodes, model, params = split_instance(line, f"{where}:{number}")
            mapped = [nets.get(n, prefix + n) for n in nodes]
            path = prefix + name
            if model in MOS_MODELS:
                if len(nodes) != 4 or "w" not in params or "l" not in params:
                    raise MergeError(f"{where}:{number}: {name} lacks terminals, w or l")
                fingers = int(value(params.get("ng", "1"), f"{where}:{number}"))
                width = value(params["w"], f"{where}:{number}") / fingers
                devices.append((path, *mapped, model, value(params["l"], f"{where}:{number}"), width))
            elif model in cells:
                child = cells[model]
                if len(child.ports) != len(nodes):
                    raise MergeError(f"{where}:{number}: {name} gives {len(nodes)} nodes to {model}'s "
                                     f"{len(child.ports)} ports")
                walk(model, dict(zip(child.ports, mapped)), path + "_", depth + 1)

    walk(top, {port: port for port in cells[top].ports}, "", 0)
    return devices


class Orientation:
    """Drain and source of each finger as the schematic's instance has them."""

    def __init__(self, devices):
        self.index = defaultdict(list)
        for path, drain, gate, source, bulk, model, length, width in devices:
            self.index[(model, gate, bulk, frozenset((drain, source)))].append((path, drain, source, length, width))

    def resolve(self, finger):
        for path, drain, source, length, width in sorted(self.index.get(
                (finger.model, finger.gate, finger.bulk, frozenset((finger.drain, finger.source))), [])):
            if close(length, finger.sizes["l"]) and close(width, finger.width):
                return path, drain, source
        return None, *sorted((finger.drain, finger.source))


# MERGE

def fmt(number, unit, scale):
    return f"{number / scale:.6g}{unit}"


def merge(text, schematic_text, top=None, where="extracted", schematic_where="schematic"):
    lines = statements(text, where)
    if not lines:
        raise MergeError(f"{where}: empty netlist")
    subckt = [i for i, (_, line) in enumerate(lines) if line.lower().startswith(".subckt")]
    ends = [i for i, (_, line) in enumerate(lines) if line.lower().startswith(".ends")]
    if len(subckt) != 1 or len(ends) != 1 or ends[0] < subckt[0]:
        raise MergeError(f"{where}: not one whole subcircuit (.subckt and .ends)")
    cell = lines[subckt[0]][1].split()[1].lower()
    orientation = Orientation(flatten(read_subcircuits(schematic_text, schematic_where), top or cell,
                                      schematic_where))

    groups, order, kept = {}, [], []
    for number, line in lines[subckt[0] + 1:ends[0]]:
        fields = line.split()
        if line[0] in "xX" and any(token.lower() in MOS_MODELS for token in fields):
            finger = mos_finger(line, f"{where}:{number}")
            path, drain, source = orientation.resolve(finger)
            flipped = (finger.drain, finger.source) != (drain, source)
            extra = tuple(sorted((k, v) for k, v in finger.params.items() if k not in (*SUMMED, "l", "pre_layout")))
            key = (drain, finger.gate, source, finger.bulk, finger.model, round(finger.sizes["l"] * 1e9),
                   round(finger.width * 1e9), extra)
            if key not in groups:
                groups[key] = {"path": path, "l": finger.params["l"], "fingers": 0,
                               "sums": dict.fromkeys(SUMMED, 0.0)}
                order.append(key)
            group = groups[key]
            group["fingers"] += 1
            sums = group["sums"]
            sums["w"] += finger.width
            sums["ad"] += finger.sizes["as" if flipped else "ad"]
            sums["as"] += finger.sizes["ad" if flipped else "as"]
            sums["pd"] += finger.sizes["ps" if flipped else "pd"]
            sums["ps"] += finger.sizes["pd" if flipped else "ps"]
        elif line.lower().startswith(".subckt") or line.lower().startswith(".ends"):
            raise MergeError(f"{where}:{number}: nested subcircuit")
        else:
            kept.append(line)
    if not groups:
        raise MergeError(f"{where}: no MOS fingers in {cell}")

    names, devices = set(), []
    for count, key in enumerate(order):
        drain, gate, source, bulk, model, _, _, extra = key
        group = groups[key]
        name = group["path"] or f"xmerged{count}"
        while name in names:
            name += "_"
        names.add(name)
        sums = group["sums"]
        params = [f"w={fmt(sums['w'], 'u', 1e-6)}", f"l={group['l']}", f"ng={group['fingers']}",
                  f"as={fmt(sums['as'], 'p', 1e-12)}", f"ad={fmt(sums['ad'], 'p', 1e-12)}",
                  f"ps={fmt(sums['ps'], 'u', 1e-6)}", f"pd={fmt(sums['pd'], 'u', 1e-6)}",
                  *(f"{k}={v}" for k, v in extra), "pre_layout=0"]
        devices.append(" ".join([name, drain, gate, source, bulk, model, *params]))
    return cell, lines[subckt[0]][1], devices, kept


def main(argv=None):
    parser = argparse.ArgumentParser(description="Merge the one-finger MOS devices of Magic's extracted netlist")
    parser.add_argument("extracted", type=Path, help="netlist that signoff extract wrote")
    parser.add_argument("schematic", type=Path, help="LVS schematic holding the cell and its children")
    parser.add_argument("output", type=Path)
    args = parser.parse_args(argv)
    try:
        for path in (args.extracted, args.schematic):
            if not path.is_file():
                raise MergeError(f"{path} does not exist")
        cell, header, devices, kept = merge(args.extracted.read_text(), args.schematic.read_text(),
                                            where=str(args.extracted), schematic_where=str(args.schematic))
    except MergeError as exc:
        print(f"merge_fingers: {exc}", file=sys.stderr)
        return 1
    text = [f"* {cell}, extracted by Magic, fingers merged by scripts/merge_fingers.py from {args.extracted.name}",
            header, *devices, *kept, f".ends {cell}", ""]
    args.output.parent.mkdir(parents=True, exist_ok=True)
    args.output.write_text("\n".join(text))
    print(f"{args.output}: {len(devices)} MOS devices, {len(kept)} other lines")
    return 0


if __name__ == "__main__":
    sys.exit(main())
