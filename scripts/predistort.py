import argparse
import json
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from lpf import measure, model, trim  # noqa: E402

Q_DESIGN = (1.932, 0.707, 0.518)  # BQ1, BQ2, BQ3
FIT_BAND = (10e6, 400e6)
SWEEP = np.geomspace(5e6, 1e9, 600)
REJECTION_AT = 499.2e6
TOLERANCE = 1e-4
ITERATIONS = 30
LENGTH_GRID_UM = 0.01
NAMES = ("r1", "r2", "r3", "r4")


class PredistortError(ValueError):
    pass


# BIQUAD FITS

def stage_responses(filter_, code, multipliers, freq=SWEEP):
    """Each biquad's response from its node voltages in the cascade, BQ1 from the input pin."""
    capacitors = np.ones((3, 2, 8))
    v = filter_.voltages(freq, code, model.Mismatch(np.asarray(multipliers, dtype=float), capacitors))
    sources = [v[:, model.PIN]] + [v[:, model.node(k, "b")] for k in range(2)]
    return [v[:, model.node(k, "b")] / sources[k] for k in range(3)]


def stage_fits(filter_, code, multipliers):
    """f0 and Q of each biquad, from the best second-order magnitude over FIT_BAND."""
    band = (SWEEP >= FIT_BAND[0]) & (SWEEP <= FIT_BAND[1])
    fits = []
    for h in stage_responses(filter_, code, multipliers):
        _, f0, q = measure.biquad_fit(SWEEP[band], np.abs(h[band]))
        fits.append((f0, q))
    return fits


# PREDISTORTION
# R1, R3 and R4 of a biquad scale together, which moves f0 and keeps the gain; R2 then sets Q. BQ1's f0 is the
# tester's reference and is left alone, and only its R2 moves, to its Q.

def predistort(filter_, code, stagger=(1.0, 1.0), q=Q_DESIGN):
    """Multipliers of R1..R4 of each biquad that put every biquad at its Q, and BQ2 and BQ3 at stagger times
    BQ1's f0."""
    if len(stagger) != 2 or any(not np.isfinite(r) or r <= 0 for r in stagger):
        raise PredistortError(f"stagger needs two positive ratios, got {stagger!r}")
    multipliers = np.ones((3, 4))
    for _ in range(ITERATIONS):
        fits = stage_fits(filter_, code, multipliers)
        multipliers[0, 1] *= q[0] / fits[0][1]
        worst = abs(q[0] / fits[0][1] - 1)
        for k, ratio in zip((1, 2), stagger):
            f0, q_read = fits[k]
            scale = f0 / (ratio * fits[0][0])
            multipliers[k] *= scale
            multipliers[k, 1] *= q[k] / q_read
            worst = max(worst, abs(scale - 1), abs(q[k] / q_read - 1))
        if worst < TOLERANCE:
            return multipliers, stage_fits(filter_, code, multipliers)
    raise PredistortError(f"no convergence in {ITERATIONS} steps (last change {worst:.2e})")


def rppd_lengths(parameters, multipliers):
    """rppd lengths in um for the multiplied resistors, from a straight-line fit of the kit's R over length."""
    lengths = np.array(sorted(parameters.resistors))
    ohms = np.array([parameters.resistors[length] for length in lengths])
    slope, offset = np.polyfit(lengths, ohms, 1)
    result = []
    for k, biquad in enumerate(model.BIQUADS):
        row = {}
        for j, name in enumerate(NAMES):
            ohm = parameters.resistors[biquad[name]] * multipliers[k, j]
            row[name] = round(round((ohm - offset) / slope / LENGTH_GRID_UM) * LENGTH_GRID_UM, 2)
        result.append(row)
    return result


# STAGGER OF THE IDEAL CASCADE

def ideal_response(freq, f0s, q=Q_DESIGN):
    h = np.ones_like(freq, dtype=complex)
    for f0, qk in zip(f0s, q):
        x = freq / f0
        h = h / (1 - x**2 + 1j * x / qk)
    return h


def ideal_rejection(stagger, q=Q_DESIGN, freq=SWEEP):
    """Rejection at 499.2 MHz of ideal biquads with these f0 ratios to BQ1, scaled to f-3dB = 250 MHz."""
    f0s = np.array([1.0, *stagger]) * 250e6
    scale = 250e6 / measure.f3db(freq, np.abs(ideal_response(freq, f0s, q)))
    return measure.rejection_db(freq, np.abs(ideal_response(freq, f0s * scale, q)), REJECTION_AT)


def best_stagger(q=Q_DESIGN, step=0.01, spans=((0.9, 1.1), (1.0, 1.3))):
    """f0 ratios of BQ2 and BQ3 to BQ1 that give the ideal cascade the most rejection at the same f-3dB."""
    grid = [np.arange(lo, hi + step / 2, step) for lo, hi in spans]
    found = max(((ideal_rejection((a, b), q), a, b) for a in grid[0] for b in grid[1]))
    if any(np.isclose(value, edge) for value, span in zip(found[1:], spans) for edge in span):
        raise PredistortError(f"best stagger {found[1:]} lies on the edge of the search")
    return (round(found[1], 2), round(found[2], 2)), found[0]


# REPORT

def load(path):
    data = json.loads(Path(path).read_text())
    try:
        return data["corner"], model.Parameters.from_json(data["tester"]), model.Parameters.from_json(data["corner_run"])
    except (KeyError, TypeError) as exc:
        raise PredistortError(f"{path}: not the model bench's saved parameters") from exc


def main(argv=None):
    parser = argparse.ArgumentParser(description="Predistortion of BQ2 and BQ3 from the model bench's parameters")
    parser.add_argument("parameters", type=Path, help="model_parameters.json of the model bench at one corner")
    parser.add_argument("--stagger", nargs=2, type=float, help="f0 of BQ2 and BQ3 over BQ1's (default: the ideal best)")
    args = parser.parse_args(argv)

    if args.stagger:
        stagger = tuple(args.stagger)
    else:
        stagger, rejection = best_stagger()
        print(f"ideal_stagger = {stagger[0]:.2f} {stagger[1]:.2f}")
        print(f"ideal_rejection_db = {rejection:.2f}")
        print(f"ideal_equal_f0_rejection_db = {ideal_rejection((1.0, 1.0)):.2f}")
    corner, at_tester, at_corner = load(args.parameters)
    code = trim.trim(model.Filter(at_tester).reading, trim.TARGET_F0).code
    filter_ = model.Filter(at_corner)
    before = stage_fits(filter_, code, np.ones((3, 4)))
    multipliers, after = predistort(filter_, code, stagger)

    print(f"corner = {corner}, code {code}")
    for k in range(3):
        print(f"bq{k + 1}: f0 {before[k][0] / 1e6:.1f} MHz, Q {before[k][1]:.3f} -> "
              f"f0 {after[k][0] / 1e6:.1f} MHz, Q {after[k][1]:.3f}, R multipliers "
              + " ".join(f"{m:.4f}" for m in multipliers[k]))
    for k, row in enumerate(rppd_lengths(at_corner, multipliers)):
        print(f"bq{k + 1}_lengths_um = " + " ".join(f"{name}={row[name]:.2f}" for name in NAMES))
    return 0


if __name__ == "__main__":
    sys.exit(main())
