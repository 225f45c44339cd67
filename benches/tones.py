import argparse
import sys

from lpf import measure
from lpf.bench import Corner, code_bits, deck, read_table, simulate, tester_trim

TONE_VPP = 0.15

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


def run(corner, f1, f2, start, stop, name, step, mixcm_offset):
    """Trim, then a two-tone transient that runs 1 ns past the window, so that rounding never cuts it short. The
    tester trims with the source at vcm; the transient has its common mode at vcm + mixcm_offset."""
    result = tester_trim(corner)
    params = dict(code_bits(result.code), tone1_vpp=TONE_VPP, tone1_hz=f1, tone2_vpp=TONE_VPP, tone2_hz=f2,
                  mixcm_offset=mixcm_offset)
    text = deck(corner, f"{name} at {corner.name}, code {result.code}",
                CONTROL.format(stop=f"{stop + 1e-9:.6g}", step=step), params=params)
    simulate(text, name, corner.folder)
    table = read_table(corner.folder / "tones.txt", 2)
    return result, table[:, 0], table[:, 1]


def im3(corner):
    start, stop = SETTLE, SETTLE + 100e-9
    result, time, vo = run(corner, 90e6, 100e6, start, stop, "im3", STEP_IM3, MIXCM_HIGH)
    print(f"trim_code = {result.code}")
    print(f"im3_dbc = {measure.im3_dbc(time, vo, 90e6, 100e6, start, stop):.2f}")


def im3_edge(corner):
    start, stop = SETTLE, SETTLE + 100e-9
    result, time, vo = run(corner, 230e6, 240e6, start, stop, "im3_edge", STEP_EDGE, MIXCM_HIGH)
    print(f"trim_code = {result.code}")
    print(f"im3_dbc = {measure.im3_dbc(time, vo, 230e6, 240e6, start, stop):.2f}")


def function(corner):
    low, high = 62.4e6, 499.2e6
    start, stop = 1 / low, 3 / low
    result, time, vo = run(corner, low, high, start, stop, "function", STEP_FUNCTION, MIXCM_LOW)
    wanted = measure.tone_amplitude(time, vo, low, start, stop)
    adjacent = measure.tone_amplitude(time, vo, high, start, stop)
    print(f"trim_code = {result.code}")
    print(f"passband_vpp = {2 * wanted:.4f}")
    print(f"rejection_db = {measure.db(wanted / adjacent):.2f}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("test", choices=("im3", "im3_edge", "function"))
    args = parser.parse_args()
    {"im3": im3, "im3_edge": im3_edge, "function": function}[args.test](Corner.from_environment())
    return 0


if __name__ == "__main__":
    sys.exit(main())
