import argparse
import sys

from lpf import measure
from lpf.bench import Corner, code_bits, deck, read_table, simulate, tester_trim

TONE_VPP = 0.15

CONTROL = """
set wr_singlescale
set wr_vecnames
save outp outn
tran 10p {stop} 0 {step}
let vo = v(outp)-v(outn)
wrdata tones.txt vo
"""


def run(corner, f1, f2, start, stop, name):
    result = tester_trim(corner)
    params = dict(code_bits(result.code), tone1_vpp=TONE_VPP, tone1_hz=f1, tone2_vpp=TONE_VPP, tone2_hz=f2)
    text = deck(corner, f"{name} at {corner.name}, code {result.code}",
                CONTROL.format(stop=f"{stop:.6g}", step="10p"), params=params)
    simulate(text, name, corner.folder)
    table = read_table(corner.folder / "tones.txt", 2)
    return result, table[:, 0], table[:, 1]


def im3(corner):
    result, time, vo = run(corner, 90e6, 100e6, 50e-9, 150e-9, "im3")
    print(f"trim_code = {result.code}")
    print(f"im3_dbc = {measure.im3_dbc(time, vo, 90e6, 100e6, 50e-9, 150e-9):.2f}")


def im3_edge(corner):
    result, time, vo = run(corner, 230e6, 240e6, 50e-9, 150e-9, "im3_edge")
    print(f"trim_code = {result.code}")
    print(f"im3_dbc = {measure.im3_dbc(time, vo, 230e6, 240e6, 50e-9, 150e-9):.2f}")


def function(corner):
    low, high = 62.4e6, 499.2e6
    start, stop = 2 / low, 4 / low
    result, time, vo = run(corner, low, high, start, stop, "function")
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
