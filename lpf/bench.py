import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from lpf import trim

ROOT = Path(__file__).resolve().parent.parent
LEVELS = ROOT / "benches/lpf_levels.spice"
DUT = "xdut vdd 0 inp inn outp outn vcm iref trim0 trim1 trim2 tsel0 tsel1 gain0 gain1 tbus lpf_top"
TESTER_TEMP = 27
TESTER_VDD = 1.2
SIM_TIMEOUT_S = 1800

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class SimulationError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    header: Path
    netlist: Path
    folder: Path
    vdd: float
    temp: float

    @classmethod
    def from_environment(cls):
        names = ("SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP")
        missing = [n for n in names if not os.environ.get(n)]
        if missing:
            raise SimulationError(f"not run by signoff: {', '.join(missing)} unset")
        corner = cls(
            name=os.environ["SIGNOFF_CORNER"],
            header=Path(os.environ["SIGNOFF_HEADER"]),
            netlist=Path(os.environ["SIGNOFF_NETLIST"]),
            folder=Path(os.environ["SIGNOFF_DIR"]),
            vdd=float(os.environ["SIGNOFF_VDD"]),
            temp=float(os.environ["SIGNOFF_TEMP"]),
        )
        for path in (corner.header, corner.netlist, corner.folder):
            if not path.exists():
                raise SimulationError(f"{path} does not exist")
        for line in LEVELS.read_text().split("\n"):
            level = line.split()[1] if line.startswith(".include") else None
            if level and not (ROOT / level).exists():
                raise SimulationError(f"{level} is missing (run make first)")
        return corner


# DECKS

def code_bits(code):
    if code not in range(8):
        raise SimulationError(f"trim code {code!r} is not 0 to 7")
    return {"t0": code & 1, "t1": (code >> 1) & 1, "t2": (code >> 2) & 1}


def step_bits(step):
    """The fixture's gain bits k0 and k1 of gain step 0 (0 dB) to 3 (-12 dB)."""
    if step not in range(4):
        raise SimulationError(f"gain step {step!r} is not 0 to 3")
    return {"k0": step & 1, "k1": step >> 1}


def deck(corner, title, control, params=None, tester=False, dut=DUT):
    """A whole deck around lpf_top (or the given instance lines): the corner's models, our cells, the levels
    above them, the fixture."""
    lines = [title, f".include {corner.header}"]
    if tester:
        lines += [f".temp {TESTER_TEMP}", f".param vdd={TESTER_VDD}"]
    lines.append(f".include {corner.netlist}")
    lines.append(f".include {LEVELS}")
    if params:
        lines.append(".param " + " ".join(f"{k}={v}" for k, v in params.items()))
    lines += [dut, ".options method=gear reltol=1e-4", ".control", "set num_threads=1", control.strip(),
              ".endc", ".end", ""]
    return "\n".join(lines)


def simulate(text, name, folder):
    """Run one deck in batch mode; any error in the log fails the run."""
    folder = Path(folder)
    deck_path = folder / f"{name}.sp"
    log_path = folder / f"{name}.log"
    deck_path.write_text(text)
    try:
        done = subprocess.run(["ngspice", "-b", deck_path.name], cwd=folder, capture_output=True, text=True,
                              timeout=SIM_TIMEOUT_S)
    except subprocess.TimeoutExpired as exc:
        raise SimulationError(f"{name}: ngspice ran past {SIM_TIMEOUT_S} s") from exc
    log = done.stdout + done.stderr
    log_path.write_text(log)
    # A singular matrix during the first Newton steps is only a warning; gmin stepping usually recovers.
    bad = [line for line in log.splitlines()
           if re.search(r"^\s*error|fatal|aborted|timestep too small|could not be simulated|solution failed", line, re.I)]
    if done.returncode != 0 or bad:
        raise SimulationError(f"{name}: ngspice exit {done.returncode}: {'; '.join(bad[:3]) or 'see ' + str(log_path)}")
    return log


def figures(log, names):
    """Values echoed as 'name = number', each exactly once."""
    found = {}
    for name in names:
        hits = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", log, re.M)
        if len(hits) != 1:
            raise SimulationError(f"{name}: printed {len(hits)} times, expected once")
        if not re.fullmatch(NUMBER, hits[0]):
            raise SimulationError(f"{name}: '{hits[0]}' is not a number")
        found[name] = float(hits[0])
    return found


def read_table(path, columns):
    """A wrdata file with its header line: every row holds exactly `columns` numbers."""
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"{path} was not written")
    rows = path.read_text().splitlines()[1:]
    table = []
    for row in rows:
        cells = row.split()
        if len(cells) != columns or not all(re.fullmatch(NUMBER, c) for c in cells):
            raise SimulationError(f"{path}: garbled row '{row.strip()}'")
        table.append([float(c) for c in cells])
    if len(table) < 2:
        raise SimulationError(f"{path}: fewer than two rows")
    return np.array(table)


def read_response(folder):
    """A run's differential response (response.txt, wrdata of h) and its output noise density (noise.txt,
    wrdata of onoise_spectrum) with the response's magnitude at the noise frequencies."""
    table = read_table(Path(folder) / "response.txt", 3)
    freq, h = table[:, 0], table[:, 1] + 1j * table[:, 2]
    noise = read_table(Path(folder) / "noise.txt", 2)
    return freq, h, noise[:, 0], noise[:, 1], np.interp(noise[:, 0], freq, np.abs(h))


# TESTER

TAPS = {"input": (1, 0), "bq1": (0, 1)}  # tsel bits of each tap


def tester_control():
    # One sweep a tap reads both frequencies on one operating point, which takes most of the run. ngspice 45
    # returns a single point for lin 2, so the sweep has three and the middle one goes unused.
    lines = []
    for tap, bits in TAPS.items():
        lines += [f"alter vtsel{k} dc={bit * TESTER_VDD}" for k, bit in enumerate(bits)]
        lines += [f"ac lin 3 {trim.F_LO} {trim.F_HI}", "let readings = mag(v(tbus))"]
        for index, band in ((0, "lo"), (2, "hi")):
            lines += [f"let reading = readings[{index}]", f'echo "{tap}_{band} = $&reading"',
                      f"let at = real(frequency[{index}])", f'echo "{tap}_{band}_hz = $&at"']
    return "\n".join(lines)


def tester_reading(corner, code):
    """The tester's four readings of tbus at 27 C and 1.2 V, on the transistor test bus."""
    text = deck(corner, f"tester reading at code {code}", tester_control(), params=code_bits(code), tester=True)
    log = simulate(text, f"tester_code{code}", corner.folder)
    names = ("input_lo", "input_hi", "bq1_lo", "bq1_hi")
    values = figures(log, names)
    for name, hz in figures(log, [f"{name}_hz" for name in names]).items():
        wanted = trim.F_LO if name.endswith("lo_hz") else trim.F_HI
        if abs(hz / wanted - 1) > 1e-6:
            raise SimulationError(f"tester_code{code}: {name} read at {hz:g} Hz, not {wanted:g} Hz")
    return trim.Readings(**values)


def tester_trim(corner):
    return trim.trim(lambda code: tester_reading(corner, code), trim.TARGET_F0)


# GAIN-STEP GATES

BQ1_NODES = "xdut.xcore.xbq1."
# Where biquad 1's ports land in a deck around lpf_top.
BQ1_PORTS = {"inp": "inp", "inn": "inn", "vdd": "vdd", "vss": "0",
             **{f"g{k}": f"xdut.xcore.gsel{k}" for k in range(4)},
             **{f"g{k}b": f"xdut.xcore.gsel_b{k}" for k in range(4)}}
MOS_MODELS = ("sg13_lv_pmos", "sg13_lv_nmos")


def _subcircuit(text, name):
    """The joined lines of one .subckt, its port list first."""
    lines = []
    for raw in text.splitlines():
        raw = raw.strip()
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        elif raw and not raw.startswith("*"):
            lines.append(raw)
    for start, line in enumerate(lines):
        words = line.lower().split()
        if words[:2] == [".subckt", name]:
            for stop in range(start + 1, len(lines)):
                if lines[stop].lower().split()[:1] == [".ends"]:
                    return words[2:], [l.lower() for l in lines[start + 1:stop]]
            raise SimulationError(f"{name} has no .ends")
    raise SimulationError(f"the netlist holds no {name}")


def gain_gates(text):
    """Name, drain, gate, source and bulk nodes and model of every gain-step MOS, the nodes as a deck around
    lpf_top names them, from the cells netlist: biquad 1 either flat (an extracted view, gain-step devices named
    xgain_...) or instantiating lpf_gainstep (its schematic)."""
    ports, body = _subcircuit(text, "lpf_biquad1")

    def bq1_node(net):
        if net in ports:
            if net not in BQ1_PORTS:
                raise SimulationError(f"a gain-step device reaches biquad 1's port {net}")
            return BQ1_PORTS[net]
        return BQ1_NODES + net

    gates = []
    for line in body:
        words = line.split()
        if words[0].startswith("xgain_") and len(words) > 5 and words[5] in MOS_MODELS:
            gates.append((words[0], *map(bq1_node, words[1:5]), words[5]))
        elif words[0].startswith("x") and words[-1] == "lpf_gainstep":
            inner_ports, inner = _subcircuit(text, "lpf_gainstep")
            nets = [w for w in words[1:-1] if "=" not in w]
            if len(nets) != len(inner_ports):
                raise SimulationError(f"{words[0]} gives {len(nets)} nets to lpf_gainstep's {len(inner_ports)} ports")
            mapping = dict(zip(inner_ports, nets))

            def inner_node(net, mapping=mapping, instance=words[0]):
                return bq1_node(mapping[net]) if net in mapping else f"{BQ1_NODES}{instance}.{net}"

            for device in inner:
                parts = device.split()
                if len(parts) > 5 and parts[5] in MOS_MODELS:
                    gates.append((f"{words[0]}.{parts[0]}", *map(inner_node, parts[1:5]), parts[5]))
    if not gates:
        raise SimulationError("biquad 1 holds no gain-step MOS")
    return gates
