import math
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "tests"))
import predistort  # noqa: E402
from predistort import PredistortError  # noqa: E402
from test_model import plain_parameters  # noqa: E402

from lpf import model  # noqa: E402


def plain_filter():
    return model.Filter(plain_parameters())


def design(parameters, k):
    r1, r2, r3, r4 = (parameters.resistors[model.BIQUADS[k][n]] for n in predistort.NAMES)
    return r2 / math.sqrt(r3 * r4), 1 / math.sqrt(r3 * r4)  # Q and f0 in units of 1/C


# KNOWN ANSWER
# With ideal op-amps a Tow-Thomas biquad has Q = R2 / sqrt(R3 R4) and f0 = 1 / (2 pi C sqrt(R3 R4)), so the
# multipliers follow in closed form from the plain resistors.

def test_ideal_biquads_predistort_in_closed_form():
    parameters = plain_parameters()
    multipliers, fits = predistort.predistort(model.Filter(parameters), 4)
    f0_bq1 = design(parameters, 0)[1]
    for k in (1, 2):
        q, f0 = design(parameters, k)
        scale = f0 / f0_bq1
        assert multipliers[k, 0] == pytest.approx(scale, rel=2e-3)
        assert multipliers[k, 2] == pytest.approx(scale, rel=2e-3)
        assert multipliers[k, 1] == pytest.approx(predistort.Q_DESIGN[k] / q * scale, rel=2e-3)
        assert fits[k][1] == pytest.approx(predistort.Q_DESIGN[k], rel=1e-3)
    q_bq1 = design(parameters, 0)[0]
    assert multipliers[0, 1] == pytest.approx(predistort.Q_DESIGN[0] / q_bq1, rel=2e-3)
    assert fits[0][1] == pytest.approx(predistort.Q_DESIGN[0], rel=1e-3)
    assert np.all(multipliers[0, [0, 2, 3]] == 1)


def test_stagger_moves_f0_and_keeps_q():
    multipliers, fits = predistort.predistort(plain_filter(), 4, stagger=(0.9, 1.2))
    assert fits[1][0] / fits[0][0] == pytest.approx(0.9, rel=1e-3)
    assert fits[2][0] / fits[0][0] == pytest.approx(1.2, rel=1e-3)
    assert fits[2][1] == pytest.approx(predistort.Q_DESIGN[2], rel=1e-3)
    equal, _ = predistort.predistort(plain_filter(), 4)
    assert multipliers[2, 0] == pytest.approx(equal[2, 0] / 1.2, rel=2e-3)  # higher f0, smaller resistors


def test_lengths_follow_the_kit_line():
    parameters = replace(plain_parameters(), resistors={length: 130 * length + 35 for length in model.RPPD_LENGTHS_UM})
    multipliers = np.ones((3, 4))
    multipliers[2] = 1.1
    lengths = predistort.rppd_lengths(parameters, multipliers)
    assert lengths[1] == model.BIQUADS[1]
    expected = (1.1 * (130 * model.BIQUADS[2]["r3"] + 35) - 35) / 130
    assert lengths[2]["r3"] == pytest.approx(round(expected, 2))


# IDEAL CASCADE

def test_equal_f0_is_butterworth():
    # Sixth order at f-3dB = 250 MHz: 10 log10(1 + (499.2 / 250)^12) = 36.03 dB
    assert predistort.ideal_rejection((1.0, 1.0)) == pytest.approx(36.03, abs=0.02)


def test_best_stagger_beats_equal_f0_a_little():
    stagger, rejection = predistort.best_stagger()
    assert 0.95 <= stagger[0] <= 1.0 and 1.08 <= stagger[1] <= 1.16
    assert 0 < rejection - predistort.ideal_rejection((1.0, 1.0)) < 0.3


# BAD INPUT

@pytest.mark.parametrize("stagger", [(1.0,), (1.0, -1.0), (1.0, float("nan"))])
def test_bad_stagger_fails(stagger):
    with pytest.raises(PredistortError, match="stagger"):
        predistort.predistort(plain_filter(), 4, stagger=stagger)


def test_search_edge_fails():
    with pytest.raises(PredistortError, match="edge"):
        predistort.best_stagger(spans=((0.9, 0.95), (1.0, 1.3)))


def test_garbled_parameters_fail(tmp_path):
    path = tmp_path / "model_parameters.json"
    path.write_text('{"corner": "tt", "tester": {}}')
    with pytest.raises((PredistortError, model.ModelError)):
        predistort.load(path)
