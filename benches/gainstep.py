import argparse
import sys
import time

import numpy as np

from lpf import measure
from lpf.bench import (Corner, SimulationError, code_bits, deck, read_response, read_table, simulate, step_bits,
                       tester_trim)

STEPS = range(4)
STEP_DB = -4.0
CODES = (0, 7)  # the bank's ends, besides the tester's own
GAIN_AT = 20e6
SHAPE_AT = (100e6, 200e6)
STOPBAND_AT = 499.2e6
SWEEP = "ac dec 100 1e6 2e9"  # the response bench's


# DECKS
# The noise run needs a deck of its own at each step: ngspice names every later noise plot apart, so one
# setplot cannot find them. The AC sweeps of a code share a deck and step the gain pins by alter.

def noise_control():
    return f"""
set wr_singlescale
set wr_vecnames
noise v(outp,outn) vs1p dec 50 5e6 300e6
setplot noise1
wrdata noise.txt onoise_spectrum
{SWEEP}
let h = v(outp)-v(outn)
wrdata response.txt h
"""


def sweep_control(vdd):
    lines = ["set wr_singlescale", "set wr_vecnames"]
    for step in STEPS:
        bits = step_bits(step)
        lines += [f"alter vgain0 dc={bits['k0'] * vdd}", f"alter vgain1 dc={bits['k1'] * vdd}", SWEEP,
                  "let h = v(outp)-v(outn)", f"wrdata response_step{step}.txt h"]
    return "\n".join(lines)


def run_noise(corner, code):
    """Input-referred noise of each step at the tester's code."""
    noise = []
    for step in STEPS:
        folder = corner.folder / f"code{code}_step{step}"
        folder.mkdir(exist_ok=True)
        text = deck(corner, f"gain step {step} at {corner.name}, code {code}", noise_control(),
                    params={**code_bits(code), **step_bits(step)})
        simulate(text, "gainstep", folder)
        _, _, noise_freq, output_density, gain_at_noise = read_response(folder)
        noise.append(measure.input_noise_vrms(noise_freq, output_density, gain_at_noise))
    return noise


def run_code(corner, code):
    folder = corner.folder / f"code{code}"
    folder.mkdir(exist_ok=True)
    text = deck(corner, f"gain steps at {corner.name}, code {code}", sweep_control(corner.vdd),
                params=code_bits(code))
    simulate(text, "gainstep", folder)
    responses = []
    for step in STEPS:
        table = read_table(folder / f"response_step{step}.txt", 3)
        responses.append((table[:, 0], table[:, 1] + 1j * table[:, 2]))
    return same_sweep(responses)


def same_sweep(responses):
    freq = responses[0][0]
    for other, _ in responses[1:]:
        if other.shape != freq.shape or np.any(np.abs(other / freq - 1) > 1e-9):
            raise SimulationError("the steps were not swept at the same frequencies")
    return freq, [np.abs(h) for _, h in responses]


# FIGURES

def write_table(path, freq, steps):
    header = "frequency_hz " + " ".join(f"h_step{step}" for step in STEPS)
    np.savetxt(path, np.column_stack([freq, *steps]), fmt="%.6e", header=header, comments="")


def write_figures(path, figures):
    """Every step's figures at every code, for the record."""
    lines = ["code step step_error_db shape_100mhz_db shape_200mhz_db stopband_db f3db_deviation_pct"]
    for code, rows in figures.items():
        for step, row in enumerate(rows, start=1):
            lines.append(f"{code} {step} " + " ".join(f"{value:.4f}" for value in row))
    path.write_text("\n".join(lines) + "\n")


def noise(corner):
    trimmed = tester_trim(corner).code
    print(f"trim_code = {trimmed}")
    for step, value in zip(STEPS, run_noise(corner, trimmed)):
        print(f"noise_step{step}_uvrms = {value * 1e6:.1f}")


def step_figures(sweeps):
    """Step errors, shape deviations at 100 and 200 MHz and at 499.2 MHz, and f-3dB deviations of every code's
    steps, each a flat list over the codes, and the table of each code's rows."""
    errors, shapes, stopband, f3db, figures = [], [], [], [], {}
    for code, (freq_code, steps_code) in sweeps.items():
        columns = [measure.step_errors_db(freq_code, steps_code, GAIN_AT, STEP_DB)]
        columns += [measure.shape_deviations_db(freq_code, steps_code, f, GAIN_AT) for f in SHAPE_AT]
        columns.append(measure.shape_deviations_db(freq_code, steps_code, STOPBAND_AT, GAIN_AT))
        columns.append(measure.f3db_deviations_pct(freq_code, steps_code))
        errors += columns[0]
        shapes += columns[1] + columns[2]
        stopband += columns[3]
        f3db += columns[4]
        figures[code] = list(zip(*columns))
    return errors, shapes, stopband, f3db, figures


def print_steps(errors, shapes, stopband, f3db):
    print(f"step_error_db = {measure.largest(errors):.3f}")
    print(f"shape_deviation_db = {measure.largest(shapes):.3f}")
    print(f"stopband_deviation_db = {measure.largest(stopband):.3f}")
    print(f"f3db_deviation_pct = {measure.largest(f3db):.2f}")


def steps(corner):
    """Every step at the tester's code, after its trim at 0 dB."""
    start = time.monotonic()
    trimmed = tester_trim(corner).code
    freq, magnitudes = run_code(corner, trimmed)
    write_table(corner.folder / "gainstep_response.txt", freq, magnitudes)
    *found, figures = step_figures({trimmed: (freq, magnitudes)})
    write_figures(corner.folder / "gainstep_figures.txt", figures)
    rejection = [measure.rejection_db(freq, magnitude) for magnitude in magnitudes]
    ripple = [measure.ripple_db(freq, magnitude) for magnitude in magnitudes]

    print(f"trim_code = {trimmed}")
    print_steps(*found)
    print(f"rejection_min_db = {min(rejection):.2f}")
    for step in STEPS:
        print(f"rejection_step{step}_db = {rejection[step]:.2f}")
    print(f"ripple_max_db = {max(ripple):.3f}")
    print(f"gain_0db_db = {measure.level_db(freq, magnitudes[0], GAIN_AT):.3f}")
    print(f"bench_minutes = {(time.monotonic() - start) / 60:.1f}")


def codes(corner):
    """Every step at the bank's end codes, which need no trim."""
    *found, figures = step_figures({code: run_code(corner, code) for code in CODES})
    write_figures(corner.folder / "gainstep_figures.txt", figures)
    print_steps(*found)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("test", choices=("steps", "codes", "noise"))
    args = parser.parse_args(argv)
    {"steps": steps, "codes": codes, "noise": noise}[args.test](Corner.from_environment())
    return 0


if __name__ == "__main__":
    sys.exit(main())
