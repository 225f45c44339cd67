import argparse
import sys

import numpy as np

from lpf import measure
from lpf.bench import (Corner, SimulationError, code_bits, deck, gain_gates, read_table, simulate, step_bits,
                       tester_trim)

TONE_VPP = 0.15

# GAIN STEP
# The -12 dB step takes the largest input, two tones of 600 mVpp each. The step change goes from 0 to -4 dB,
# where the two widest branches switch, in the middle of a 100 MHz tone.
STEP_TONE_VPP = 0.6
STEP_LOWEST = 3
CHANGE_AT = 60e-9
CHANGE_SPAN = 110e-9
CHANGE_TONE_HZ = 100e6
CM_TOLERANCE = 0.01
TONE_TOLERANCE = 0.01

# TIME STEPS
# The step bounds the transient's cost with biquad 1 extracted, where 10 ps ran past the bench's time-out.
# At tt, 80 ps and 40 ps read the same IM3 at 90 and 100 MHz within 0.01 dB, and 40 ps read the 499.2 MHz
# rejection 0.26 dB above 10 ps, so the function bench keeps 20 ps.
STEP_IM3 = "80p"
STEP_EDGE = "40p"
STEP_FUNCTION = "20p"
SETTLE = 20e-9

# MIXER COMMON MODE
# The pins allow the mixer's common mode at vcm +- 50 mV. Each bench takes the side that harms its row: a high
# common mode takes the V_DS margin of op-amp A1's input pair (linearity), a low one the tail's (function).
MIXCM_HIGH = 0.05
MIXCM_LOW = -0.05

CONTROL = """
set wr_singlescale
set wr_vecnames
save outp outn
tran {step} {stop} 0 {step}
let vo = v(outp)-v(outn)
wrdata tones.txt vo
"""


def run(corner, f1, f2, start, stop, name, step, mixcm_offset, vpp=TONE_VPP, vpp2=None, extra=None,
        control=CONTROL):
    """Trim, then a two-tone transient that runs 1 ns past the window, so that rounding never cuts it short. The
    tester trims with the source at vcm, at the 0 dB step; the transient has its common mode at vcm +
    mixcm_offset."""
    result = tester_trim(corner)
    params = dict(code_bits(result.code), tone1_vpp=vpp, tone1_hz=f1, tone2_vpp=vpp if vpp2 is None else vpp2,
                  tone2_hz=f2, mixcm_offset=mixcm_offset, **(extra or {}))
    text = deck(corner, f"{name} at {corner.name}, code {result.code}",
                control.format(stop=f"{stop + 1e-9:.6g}", step=step), params=params)
    simulate(text, name, corner.folder)
    return result


def im3(corner):
    start, stop = SETTLE, SETTLE + 100e-9
    result = run(corner, 90e6, 100e6, start, stop, "im3", STEP_IM3, MIXCM_HIGH)
    time, vo = read_table(corner.folder / "tones.txt", 2).T
    print(f"trim_code = {result.code}")
    print(f"im3_dbc = {measure.im3_dbc(time, vo, 90e6, 100e6, start, stop):.2f}")


def im3_edge(corner):
    start, stop = SETTLE, SETTLE + 100e-9
    result = run(corner, 230e6, 240e6, start, stop, "im3_edge", STEP_EDGE, MIXCM_HIGH)
    time, vo = read_table(corner.folder / "tones.txt", 2).T
    print(f"trim_code = {result.code}")
    print(f"im3_dbc = {measure.im3_dbc(time, vo, 230e6, 240e6, start, stop):.2f}")


def function(corner):
    low, high = 62.4e6, 499.2e6
    start, stop = 1 / low, 3 / low
    result = run(corner, low, high, start, stop, "function", STEP_FUNCTION, MIXCM_LOW)
    time, vo = read_table(corner.folder / "tones.txt", 2).T
    wanted = measure.tone_amplitude(time, vo, low, start, stop)
    adjacent = measure.tone_amplitude(time, vo, high, start, stop)
    print(f"trim_code = {result.code}")
    print(f"passband_vpp = {2 * wanted:.4f}")
    print(f"rejection_db = {measure.db(wanted / adjacent):.2f}")


def off_gate_extremes(gates, volts):
    """Over a transient, the largest turn-on voltage of any gate that is off (V_SG of a PMOS whose gate sits
    nearer its well than its source, V_GS of an NMOS likewise) and the largest forward bias of any source or drain
    junction to its well or substrate, each in volts. volts maps every node to its samples."""
    turn_on, forward, off = -np.inf, -np.inf, 0
    for _, drain, gate, source, bulk, kind in gates:
        sign = 1 if kind.endswith("pmos") else -1
        outer = np.maximum(sign * volts[drain], sign * volts[source])
        forward = max(forward, float(np.max(outer - sign * volts[bulk])))
        if abs(np.mean(volts[gate] - volts[bulk])) < abs(np.mean(volts[source] - volts[bulk])):
            off += 1
            turn_on = max(turn_on, float(np.max(outer - sign * volts[gate])))
    if not off:
        raise SimulationError("no gain-step gate is off")
    return turn_on, forward


def im3_step(corner):
    """IM3 at the lowest step with the largest tones, and how far the gain-step gates are pushed meanwhile: the
    largest V_SG of a gate that is off, and the largest forward bias of any gate's junction to its well."""
    gates = gain_gates(corner.netlist.read_text())
    nodes = sorted({node for gate in gates for node in gate[1:5] if node != "0"})
    control = CONTROL.replace("save outp outn", "save outp outn " + " ".join(nodes)).replace(
        "wrdata tones.txt vo", "wrdata tones.txt vo\nwrdata gates.txt " + " ".join(f"v({node})" for node in nodes))
    start, stop = SETTLE, SETTLE + 100e-9
    result = run(corner, 90e6, 100e6, start, stop, "im3_step", STEP_IM3, MIXCM_HIGH, vpp=STEP_TONE_VPP,
                 extra=step_bits(STEP_LOWEST), control=control)
    time, vo = read_table(corner.folder / "tones.txt", 2).T
    table = read_table(corner.folder / "gates.txt", 1 + len(nodes))
    volts = {node: table[:, 1 + k] for k, node in enumerate(nodes)}
    volts["0"] = np.zeros_like(table[:, 0])
    turn_on, forward = off_gate_extremes(gates, volts)
    print(f"trim_code = {result.code}")
    print(f"im3_dbc = {measure.im3_dbc(time, vo, 90e6, 100e6, start, stop):.2f}")
    print(f"off_gate_vsg_max_mv = {turn_on * 1e3:.1f}")
    print(f"junction_forward_max_mv = {forward * 1e3:.1f}")


def gain_change(corner):
    """A step from 0 to -4 dB in the middle of a tone: how long the output's common mode and the tone take to
    settle, each from the change."""
    control = CONTROL.replace("wrdata tones.txt vo", "let cm = (v(outp)+v(outn))/2\nwrdata tones.txt vo cm")
    stop = CHANGE_AT + CHANGE_SPAN
    next_bits = {f"{bit}_next": value for bit, value in step_bits(1).items()}
    extra = dict(step_bits(0), **next_bits, gain_change=CHANGE_AT)
    result = run(corner, CHANGE_TONE_HZ, CHANGE_TONE_HZ, 0, stop, "gain_change", STEP_IM3, 0.0, vpp2=0,
                 extra=extra, control=control)
    time, vo, cm = read_table(corner.folder / "tones.txt", 3).T
    final_cm = float(np.mean(cm[time >= stop - 30e-9]))
    before = measure.tone_amplitude(time, vo, CHANGE_TONE_HZ, CHANGE_AT - 30e-9, CHANGE_AT)
    cm_settle = measure.settle_time(time, cm, final_cm, CM_TOLERANCE, CHANGE_AT)
    tone_settle, after = measure.tone_settle_time(time, vo, CHANGE_TONE_HZ, CHANGE_AT, stop, TONE_TOLERANCE)
    print(f"trim_code = {result.code}")
    print(f"cm_settle_ns = {cm_settle * 1e9:.2f}")
    print(f"tone_settle_ns = {tone_settle * 1e9:.2f}")
    print(f"cm_upset_mv = {float(np.max(np.abs(cm[time >= CHANGE_AT] - final_cm))) * 1e3:.2f}")
    print(f"step_change_db = {measure.db(after / before):.3f}")


TESTS = {"im3": im3, "im3_edge": im3_edge, "function": function, "im3_step": im3_step, "gain_change": gain_change}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("test", choices=tuple(TESTS))
    args = parser.parse_args()
    TESTS[args.test](Corner.from_environment())
    return 0


if __name__ == "__main__":
    sys.exit(main())
