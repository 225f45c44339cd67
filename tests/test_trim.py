import csv
import math
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from lpf import trim as tr

CASES = Path(__file__).parent / "cases"
MHZ = 1e6
TARGET = 250 * MHZ  # the tests fix their own target, apart from the product's
F0_TOLERANCE = 0.025  # reading error allowed for a plant Q 30% off the design Q


# PLANT
def magnitude(f, f0, q, h0=1.0):
    x = f / f0
    return h0 / math.sqrt((1 - x**2) ** 2 + (x / q) ** 2)


def capacitor_ratio(code):
    return 1 + (code - 3.5) / 14


class Plant:
    """BQ1 behind the test path: f0 follows 1/C, less an op-amp loss if gbw is given."""

    def __init__(self, f0_code4, q=tr.Q_DESIGN, gbw=None, h0=0.98 * tr.BQ1_RATIO_0DB, path_lo=0.5, path_hi=0.5):
        self.q = q
        self.gbw = gbw
        self.h0 = h0
        self.path_lo = path_lo  # source level times test-path response
        self.path_hi = path_hi
        self.passive_code4 = f0_code4 if gbw is None else f0_code4 / (1 - 2.2 * f0_code4 / gbw)
        self.codes_read = []

    def f0(self, code):
        passive = self.passive_code4 * capacitor_ratio(4) / capacitor_ratio(code)
        if self.gbw is None:
            return passive
        return passive / (1 + 2.2 * passive / self.gbw)  # loss 1 - 2.2 f0 / GBW

    def readings(self, code):
        f0 = self.f0(code)
        return tr.Readings(
            input_lo=self.path_lo,
            input_hi=self.path_hi,
            bq1_lo=self.path_lo * magnitude(tr.F_LO, f0, self.q, self.h0),
            bq1_hi=self.path_hi * magnitude(tr.F_HI, f0, self.q, self.h0),
        )

    def read(self, code):
        self.codes_read.append(code)
        return self.readings(code)

    def best_code(self, target):
        return min(range(8), key=lambda k: abs(self.f0(k) - target))


def known_answers():
    rows = []
    with open(CASES / "known_answers.csv") as table:
        for row in csv.DictReader(table):
            rows.append(pytest.param(
                float(row["f0_mhz"]) * MHZ, float(row["plant_q"]), float(row["target_mhz"]) * MHZ,
                int(row["code"]), bool(int(row["clipped"])),
                id=f"f0_{row['f0_mhz']}-q_{row['plant_q']}",
            ))
    return rows


# KNOWN ANSWERS
@pytest.mark.parametrize("f0, q, target, code, clipped", known_answers())
def test_known_answer(f0, q, target, code, clipped, record_property):
    plant = Plant(f0, q)
    assert plant.best_code(target) == code

    read_error = tr.estimate_f0(plant.readings(tr.CODE_READ)) / f0 - 1
    result = tr.trim(plant.read, target)
    final_error = result.f0 / plant.f0(result.code) - 1
    report = (f"code {result.code} (known {code}), f0 error {read_error:+.2%} at code 4, "
              f"{final_error:+.2%} at code {result.code}, clipped {result.clipped}")
    record_property("result", report)
    print(report)

    assert result.code == code, report
    assert result.clipped == clipped, report
    assert abs(read_error) < F0_TOLERANCE, report
    assert abs(final_error) < F0_TOLERANCE, report


@pytest.mark.parametrize("f0", [200 * MHZ, 250 * MHZ, 310 * MHZ])
def test_design_q_is_exact(f0):
    assert tr.estimate_f0(Plant(f0).readings(4)) == pytest.approx(f0, rel=1e-9)


def test_source_level_and_gain_cancel():
    f0 = 250 * MHZ
    base = tr.estimate_f0(Plant(f0).readings(4))
    scaled = tr.estimate_f0(Plant(f0, h0=2.7, path_lo=0.01, path_hi=0.01).readings(4))
    assert scaled == pytest.approx(base, rel=1e-9)


# TEST PATH AND SWAPS
PATHS = [pytest.param(0.5, 0.3, id="path_falls"), pytest.param(0.3, 0.5, id="path_rises")]
SWAPS = {
    "frequencies": lambda r: tr.Readings(r.input_hi, r.input_lo, r.bq1_hi, r.bq1_lo),
    "bq1_frequencies": lambda r: replace(r, bq1_lo=r.bq1_hi, bq1_hi=r.bq1_lo),
    "taps": lambda r: tr.Readings(r.bq1_lo, r.bq1_hi, r.input_lo, r.input_hi),
}


@pytest.mark.parametrize("path_lo, path_hi", PATHS)
@pytest.mark.parametrize("f0", [200 * MHZ, 250 * MHZ, 310 * MHZ])
def test_unequal_path_cancels(f0, path_lo, path_hi):
    plant = Plant(f0, path_lo=path_lo, path_hi=path_hi)
    assert tr.estimate_f0(plant.readings(4)) == pytest.approx(f0, rel=1e-9)
    assert tr.trim(plant.read, TARGET).code == plant.best_code(TARGET)


@pytest.mark.parametrize("swap", sorted(SWAPS))
@pytest.mark.parametrize("path_lo, path_hi", PATHS)
@pytest.mark.parametrize("f0", [200 * MHZ, 250 * MHZ, 310 * MHZ])
def test_swapped_readings_fail(f0, path_lo, path_hi, swap):
    plant = Plant(f0, path_lo=path_lo, path_hi=path_hi)
    with pytest.raises(tr.TrimError):
        tr.trim(lambda code: SWAPS[swap](plant.readings(code)), TARGET)


# OP-AMP LOSS
def test_walk_corrects_opamp_loss():
    plant = Plant(204 * MHZ, gbw=2.2e9)
    target = 259 * MHZ
    assert plant.f0(1) == pytest.approx(245 * MHZ, rel=0.01)
    assert plant.f0(0) == pytest.approx(263 * MHZ, rel=0.01)

    f0 = tr.estimate_f0(plant.readings(4))
    assert tr.predict_f0(f0, 4, 1) == pytest.approx(257 * MHZ, rel=0.005)
    assert tr.predict_f0(f0, 4, 0) == pytest.approx(281 * MHZ, rel=0.005)
    assert tr.choose_code(f0, 4, target).code == 1

    result = tr.trim(plant.read, target)
    assert result.code == 0 == plant.best_code(target)
    assert not result.clipped
    assert result.f0 == pytest.approx(plant.f0(0), rel=1e-6)
    assert sorted(result.readings) == [0, 1, 4]


@pytest.mark.parametrize("gbw", [1.5e9, 2.2e9, 3.1e9])
@pytest.mark.parametrize("f0", [200 * MHZ, 230 * MHZ, 270 * MHZ])
def test_walk_is_bounded(f0, gbw):
    plant = Plant(f0, gbw=gbw)
    result = tr.trim(plant.read, TARGET, max_steps=2)
    assert len(plant.codes_read) == len(set(plant.codes_read)) <= 4
    assert result.code in plant.codes_read


class ReadPlant:
    """BQ1 with the f0 of each code given, in MHz, as a die read them; codes not given follow 1/C from code 4."""

    def __init__(self, f0_mhz):
        self.f0_mhz = dict(f0_mhz)
        self.codes_read = []

    def f0(self, code):
        if code in self.f0_mhz:
            return self.f0_mhz[code] * MHZ
        return self.f0_mhz[4] * MHZ * capacitor_ratio(4) / capacitor_ratio(code)

    def read(self, code):
        self.codes_read.append(code)
        f0 = self.f0(code)
        h0 = tr.BQ1_RATIO_0DB
        return tr.Readings(input_lo=0.5, input_hi=0.5, bq1_lo=0.5 * magnitude(tr.F_LO, f0, tr.Q_DESIGN, h0),
                           bq1_hi=0.5 * magnitude(tr.F_HI, f0, tr.Q_DESIGN, h0))


def test_walk_reads_the_neighbour_towards_the_target():
    # An ss die at a 245 MHz target: code 2 reads 235.3 MHz, and the 1/C law puts code 1 at 255.8 MHz, no nearer,
    # yet code 1 reads 251.9 MHz. The walk reads code 1 because code 2 reads below the target, and keeps it.
    plant = ReadPlant({4: 211.0, 2: 235.3, 1: 251.9})
    assert tr.predict_f0(235.3 * MHZ, 2, 1) == pytest.approx(255.8 * MHZ, abs=0.1 * MHZ)
    result = tr.trim(plant.read, 245 * MHZ)
    assert plant.codes_read == [4, 2, 1]
    assert result.code == 1
    assert result.f0 == pytest.approx(251.9 * MHZ, rel=1e-6)


# Two neighbouring codes 7.5 and 7.1 MHz either side of a 250 MHz target: the nearer one is kept, whichever side
# it is on and whichever of the two the walk reads first.
TIES = [
    pytest.param({4: 242.5, 3: 257.1}, [4, 3], 3, id="code3_nearer_read_second"),
    pytest.param({4: 242.9, 3: 257.5}, [4, 3], 4, id="code4_nearer_read_first"),
    pytest.param({4: 257.1, 5: 242.5}, [4, 5], 4, id="code4_nearer_read_first_from_above"),
    pytest.param({4: 257.5, 5: 242.9}, [4, 5], 5, id="code5_nearer_read_second"),
]


@pytest.mark.parametrize("f0_mhz, read, code", TIES)
def test_walk_keeps_the_nearer_of_a_tie(f0_mhz, read, code):
    plant = ReadPlant(f0_mhz)
    result = tr.trim(plant.read, 250 * MHZ)
    assert plant.codes_read == read
    assert result.code == code
    assert abs(result.f0 - 250 * MHZ) == pytest.approx(7.1 * MHZ, rel=1e-6)


def test_broken_bank_stops():
    readings = Plant(250 * MHZ).readings(4)
    codes = []

    def read(code):
        codes.append(code)
        return readings

    result = tr.trim(read, 270 * MHZ)
    assert len(codes) == len(set(codes)) <= tr.MAX_STEPS + 2
    assert result.f0 == pytest.approx(250 * MHZ)


# BAD READINGS
GOOD = Plant(250 * MHZ).readings(4)
BAD = {
    "missing": replace(GOOD, bq1_hi=None),
    "nan": replace(GOOD, input_lo=float("nan")),
    "infinite": replace(GOOD, bq1_lo=float("inf")),
    "garbled": replace(GOOD, input_hi="0.31 V"),
    "complex": replace(GOOD, bq1_hi=0.1 + 0.2j),
    "zero": replace(GOOD, bq1_lo=0.0),
    "negative": replace(GOOD, input_hi=-0.3),
    "flat": replace(GOOD, bq1_hi=GOOD.bq1_lo * GOOD.input_hi / GOOD.input_lo * 3),
}


@pytest.mark.parametrize("name", sorted(BAD))
def test_bad_reading_fails(name):
    with pytest.raises(tr.ReadingError):
        tr.estimate_f0(BAD[name])
    with pytest.raises(tr.ReadingError):
        tr.trim(lambda code: BAD[name], TARGET)


def test_no_readings_fail():
    with pytest.raises(tr.ReadingError):
        tr.trim(lambda code: None, TARGET)


def test_bad_reading_after_first_fails():
    plant = Plant(200 * MHZ)

    def read(code):
        return plant.readings(code) if code == 4 else replace(plant.readings(code), bq1_hi=float("nan"))

    with pytest.raises(tr.ReadingError):
        tr.trim(read, TARGET)


# RANGE
@pytest.mark.parametrize("f0", [150 * MHZ, 420 * MHZ])
def test_beyond_one_step_fails(f0):
    with pytest.raises(tr.RangeError):
        tr.trim(Plant(f0).read, TARGET)


@pytest.mark.parametrize("f0, code", [(175 * MHZ, 0), (310 * MHZ, 7)])
def test_within_one_step_clips(f0, code):
    plant = Plant(f0)
    result = tr.trim(plant.read, TARGET)
    assert (result.code, result.clipped) == (code, True)


def test_clip_edges():
    f0 = 250 * MHZ
    top = tr.predict_f0(f0, 4, 0)
    beyond = tr.predict_f0(f0, 4, -1)
    assert tr.choose_code(f0, 4, top * 0.999) == tr.CodeChoice(0, False)
    assert tr.choose_code(f0, 4, top * 1.001) == tr.CodeChoice(0, True)
    assert tr.choose_code(f0, 4, beyond * 0.999) == tr.CodeChoice(0, True)
    with pytest.raises(tr.RangeError):
        tr.choose_code(f0, 4, beyond * 1.001)

    bottom = tr.predict_f0(f0, 4, 7)
    below = tr.predict_f0(f0, 4, 8)
    assert tr.choose_code(f0, 4, bottom * 1.001) == tr.CodeChoice(7, False)
    assert tr.choose_code(f0, 4, below * 1.001) == tr.CodeChoice(7, True)
    with pytest.raises(tr.RangeError):
        tr.choose_code(f0, 4, below * 0.999)


def test_bank_law():
    assert tr.predict_f0(204 * MHZ, 4, 1) / (204 * MHZ) == pytest.approx(
        capacitor_ratio(4) / capacitor_ratio(1))
    steps = [tr.predict_f0(1.0, k + 1, k) - 1 for k in range(7)]
    assert steps[0] == pytest.approx(0.095, abs=0.001)
    assert steps[-1] == pytest.approx(0.061, abs=0.001)
    assert np.all(np.diff(steps) < 0)


# GAIN STEP
def step_readings(step, f0=247 * MHZ):
    """Readings of a die at gain step 0 to 3, 4 dB apart, at 20 and 500 MHz."""
    h0 = tr.BQ1_RATIO_0DB * 10 ** (-4 * step / 20)
    return tr.Readings(input_lo=0.15, input_hi=0.15, bq1_lo=0.15 * magnitude(tr.F_LO, f0, tr.Q_DESIGN, h0),
                       bq1_hi=0.15 * magnitude(tr.F_HI, f0, tr.Q_DESIGN, h0))


def test_step_known_answers():
    assert tr.check_step(step_readings(0)) == step_readings(0)
    with pytest.raises(tr.StepError, match=r"-4\.0 dB"):
        tr.check_step(step_readings(1))
    with pytest.raises(tr.StepError, match=r"-12\.0 dB"):
        tr.check_step(step_readings(3))


def test_step_bounds_are_half_a_step_either_side():
    nominal = step_readings(0)
    for off_db, refused in ((1.9, False), (-1.9, False), (2.1, True), (-2.1, True)):
        scaled = tr.Readings(nominal.input_lo, nominal.input_hi, nominal.bq1_lo * 10 ** (off_db / 20),
                             nominal.bq1_hi * 10 ** (off_db / 20))
        if refused:
            with pytest.raises(tr.StepError):
                tr.check_step(scaled)
        else:
            tr.check_step(scaled)


@pytest.mark.parametrize("first, then", [(0, 1), (1, 0)])
def test_trim_refuses_a_reading_at_another_step_in_either_order(first, then):
    steps = iter([first, then, then, then])
    with pytest.raises(tr.StepError):
        tr.trim(lambda code: step_readings(next(steps), f0=230 * MHZ))


def test_trim_at_the_0db_step_reads_on():
    assert tr.trim(lambda code: step_readings(0, f0=247 * MHZ * capacitor_ratio(4) / capacitor_ratio(code))).code == 4


@pytest.mark.parametrize("garbled", [
    tr.Readings(0.15, 0.15, None, 0.1),
    tr.Readings(0.15, 0.15, "0.31", 0.1),
    tr.Readings(0.0, 0.15, 0.31, 0.1),
    tr.Readings(0.15, 0.15, float("nan"), 0.1),
    None,
])
def test_step_check_of_garbled_readings_fails(garbled):
    with pytest.raises(tr.ReadingError):
        tr.check_step(garbled)
