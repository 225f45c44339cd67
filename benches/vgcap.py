import sys

import numpy as np

from lpf.bench import Corner, SimulationError, _subcircuit, read_table, simulate

VIRTUAL_GROUNDS = ("xan", "xap")
PINS = ("inp", "inn")
GATE_PINS = tuple(f"g{k}" for k in range(4)) + tuple(f"g{k}b" for k in range(4))
STEPS = range(4)
FREQ = 10e6


def cut(text):
    """Biquad 1's gain step and what it adds at the virtual grounds, as a subcircuit lpf_vgcut with ports inp inn
    xan xap g0..g3 g0b..g3b vdd vss. From an extracted view: the gain-step MOS (named xgain_...), the resistors on
    their inner nodes and every capacitor from a virtual ground or an inner node to the pins, the gates, the rails,
    each other or the substrate, the virtual grounds' whole wiring to the substrate included. From the schematic:
    lpf_gainstep and the wire loads on the virtual grounds."""
    ports, body = _subcircuit(text, "lpf_biquad1")
    missing = [pin for pin in PINS + GATE_PINS + ("vdd", "vss") if pin not in ports]
    if missing:
        raise SimulationError(f"biquad 1 has no port {' '.join(missing)}")
    lines = []
    instance = [line for line in body if line.split()[-1] == "lpf_gainstep"]
    if instance:
        lines += instance
        lines += [line for line in body if line.startswith("cw") and set(line.split()[1:3]) & set(VIRTUAL_GROUNDS)]
    else:
        gates = [line for line in body if line.split()[0].startswith("xgain_")]
        if not gates:
            raise SimulationError("biquad 1 holds no gain-step device")
        inner = {net for line in gates for net in line.split()[1:5]} - set(VIRTUAL_GROUNDS + PINS + GATE_PINS)
        inner -= {"vdd", "vss"}
        allowed = inner | set(VIRTUAL_GROUNDS + PINS + GATE_PINS) | {"vdd", "vss"}
        lines += gates
        for line in body:
            words = line.split()
            if len(words) > 4 and words[4] == "rppd" and set(words[1:3]) & inner:
                lines.append(line)
            elif words[0].startswith("c") and len(words) >= 4:
                ends = set(words[1:3])
                if ends & (inner | set(VIRTUAL_GROUNDS)) and ends <= allowed:
                    lines.append(line)
    used = {net for line in lines for net in line.split()[1:] if "=" not in net}
    if not set(VIRTUAL_GROUNDS) <= used:
        raise SimulationError("the cut reaches no virtual ground")
    header = ".subckt lpf_vgcut inp inn xan xap " + " ".join(GATE_PINS) + " vdd vss"
    return "\n".join([header, *lines, ".ends lpf_vgcut"])


def control(side):
    return f"""
set wr_singlescale
set wr_vecnames
ac lin 3 {FREQ} {3 * FREQ}
let y = -i(vvg{side})
wrdata vg.txt y
"""


def capacitance(table):
    """Capacitance from the first row of an ac table of the virtual ground's admittance (f, re, im)."""
    freq, imag = table[0, 0], table[0, 2]
    if freq != FREQ:
        raise SimulationError(f"the admittance was read at {freq:g} Hz, not {FREQ:g} Hz")
    return imag / (2 * np.pi * freq)


def main():
    corner = Corner.from_environment()
    subcircuit = cut(corner.netlist.read_text())
    worst = 0.0
    for step in STEPS:
        on = [int(k == step) for k in range(4)]
        gates = " ".join(f"{bit}*vdd" for bit in on) + " " + " ".join(f"{1 - bit}*vdd" for bit in on)
        for side, node in (("p", "xan"), ("n", "xap")):
            lines = [f"virtual-ground capacitance at {corner.name}, step {step}, {node}",
                     f".include {corner.header}", f".include {corner.netlist}",
                     subcircuit, "xbias iref vbn vcm vdd 0 lpf_bias", "iiref iref 0 50u",
                     "vdd vdd 0 {vdd}", "emix mix 0 vcm 0 1", "rsp mix inp 200", "rsn mix inn 200",
                     f"vvgp xan_dc xan dc 0 ac {int(side == 'p')}", f"vvgn xap_dc xap dc 0 ac {int(side == 'n')}",
                     "exan xan_dc 0 vcm 0 1", "exap xap_dc 0 vcm 0 1"]
            lines += [f"v{pin} {pin} 0 {{{level}}}" for pin, level in zip(GATE_PINS, gates.split())]
            lines.append("xcut inp inn xan xap " + " ".join(GATE_PINS) + " vdd 0 lpf_vgcut")
            lines += [".control", "set num_threads=1", control(side).strip(), ".endc", ".end", ""]
            text = "\n".join(lines)
            simulate(text, f"vgcap_{step}{side}", corner.folder)
            farads = capacitance(read_table(corner.folder / "vg.txt", 3))
            print(f"vg_{node}_step{step}_ff = {farads * 1e15:.1f}")
            worst = max(worst, farads)
    print(f"added_ff_max = {worst * 1e15:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
