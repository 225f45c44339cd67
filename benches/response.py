import sys

import numpy as np

from lpf import measure, trim
from lpf.bench import (Corner, SimulationError, code_bits, deck, read_response, read_table, simulate, tester_reading,
                       tester_trim)

OPAMPS = {
    "a1": ("xdut.a1p", "xdut.a1n", "xdut.xcore.xbq1.xap", "xdut.xcore.xbq1.xan"),
    "b1": ("xdut.b1p", "xdut.b1n", "xdut.xcore.xbq1.xbp", "xdut.xcore.xbq1.xbn"),
    "a2": ("xdut.a2p", "xdut.a2n", "xdut.xcore.xbq2.xap", "xdut.xcore.xbq2.xan"),
    "b2": ("xdut.b2p", "xdut.b2n", "xdut.xcore.xbq2.xbp", "xdut.xcore.xbq2.xbn"),
    "a3": ("xdut.a3p", "xdut.a3n", "xdut.xcore.xbq3.xap", "xdut.xcore.xbq3.xan"),
    "b3": ("outp", "outn", "xdut.xcore.xbq3.xbp", "xdut.xcore.xbq3.xbn"),
}

GAIN_LINES = "\n".join(
    f"let a_{name} = (v({op})-v({on}))/(v({ip})-v({in_}))" for name, (op, on, ip, in_) in OPAMPS.items())
GAIN_VECTORS = " ".join(f"a_{name}" for name in OPAMPS)

SAVED = " ".join(sorted({node for nodes in OPAMPS.values() for node in nodes}))

CONTROL = f"""
set wr_singlescale
set wr_vecnames
noise v(outp,outn) vs1p dec 50 5e6 300e6
setplot noise1
wrdata noise.txt onoise_spectrum
save {SAVED}
ac dec 100 1e6 2e9
let h = v(outp)-v(outn)
wrdata response.txt h
ac lin 250 1e6 250e6
{GAIN_LINES}
wrdata opamps.txt {GAIN_VECTORS}
"""


def main():
    corner = Corner.from_environment()
    result = tester_trim(corner)
    # The tester's target rule (scripts/trim_target.py) replays the walk on the readings of both neighbours of the
    # kept code, so the ones the walk did not read are read here too; the code's neighbours also give the die's
    # place in the bank.
    readings = dict(result.readings)
    for code in (result.code - 1, result.code + 1):
        if code in trim.CODES and code not in readings:
            readings[code] = tester_reading(corner, code)
    f0_read = {code: trim.estimate_f0(reading) for code, reading in readings.items()}
    text = deck(corner, f"response at {corner.name}, code {result.code}", CONTROL, params=code_bits(result.code))
    simulate(text, "response", corner.folder)

    freq, h, noise_freq, output_density, gain_at_noise = read_response(corner.folder)

    opamps = read_table(corner.folder / "opamps.txt", 1 + 2 * len(OPAMPS))
    gains = np.abs(opamps[:, 1::2] + 1j * opamps[:, 2::2])
    if opamps[0, 0] != 1e6 or opamps[-1, 0] != 250e6:
        raise SimulationError("op-amp gains were not swept from 1 to 250 MHz")
    dc_gain_db = 20 * np.log10(gains[0])
    gbw_ghz = gains[-1] * 0.25

    print(f"trim_code = {result.code}")
    print(f"bq1_f0_read_mhz = {result.f0 / 1e6:.2f}")
    print(f"trim_position = {measure.code_position(f0_read, result.code, trim.TARGET_F0):.2f}")
    print(f"trim_spare_steps = {measure.trim_spare_steps(f0_read, result.code, trim.TARGET_F0):.2f}")
    print(f"f3db_mhz = {measure.f3db(freq, np.abs(h)) / 1e6:.2f}")
    print(f"rejection_db = {measure.rejection_db(freq, np.abs(h)):.2f}")
    print(f"ripple_db = {measure.ripple_db(freq, np.abs(h)):.3f}")
    print(f"noise_uvrms = {measure.input_noise_vrms(noise_freq, output_density, gain_at_noise) * 1e6:.1f}")
    print(f"gbw_min_ghz = {gbw_ghz.min():.3f}")
    print(f"gbw_max_ghz = {gbw_ghz.max():.3f}")
    print(f"dc_gain_min_db = {dc_gain_db.min():.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
