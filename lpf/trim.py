import math
from dataclasses import dataclass
from numbers import Real

import numpy as np

# TESTER SETUP
F_LO = 20e6
F_HI = 500e6
Q_DESIGN = 1.932  # BQ1
CODE_READ = 4
CODES = range(8)
# BQ1 f0 at 27 C and 1.2 V: scripts/trim_target.py, replaying the walk on the merged extracted views, accepts
# 248.6 to 259.3 MHz and takes the lowest that holds.
TARGET_F0 = 249.0e6
MAX_STEPS = 3

# GAIN STEP
# At 20 MHz the BQ1 tap reads R4 over the 0 dB branch times the input tap, 825 / 399 ohm at tt. Each step below
# reads 4 dB less, so a reading more than half a step away is taken at another step.
BQ1_RATIO_0DB = 825 / 399
STEP_TOLERANCE_DB = 2.0


class TrimError(Exception):
    pass


class ReadingError(TrimError):
    pass


class RangeError(TrimError):
    pass


class StepError(ReadingError):
    pass


@dataclass(frozen=True)
class Readings:
    input_lo: float  # tbus magnitudes, tap on the filter input
    input_hi: float
    bq1_lo: float  # tap on BQ1
    bq1_hi: float


@dataclass(frozen=True)
class CodeChoice:
    code: int
    clipped: bool


@dataclass(frozen=True)
class TrimResult:
    code: int
    f0: float
    clipped: bool
    readings: dict  # code -> Readings


# BANK
# The procedure's law: C(k) over C at mid code. The bank's own unit is 1/13.6 of it; the walk reads the
# neighbours, so the law only makes the first guess and the range check.
def bank_ratio(code):
    return 1 + (code - 3.5) / 14


def predict_f0(f0, code, new_code):
    # C1 and C2 scale together, so f0 goes as 1/C rather than 1/sqrt(C).
    return f0 * bank_ratio(code) / bank_ratio(new_code)


# READING
def _checked(readings):
    if not isinstance(readings, Readings):
        raise ReadingError(f"missing readings: {readings!r}")
    values = {}
    for name in ("input_lo", "input_hi", "bq1_lo", "bq1_hi"):
        value = getattr(readings, name)
        if value is None:
            raise ReadingError(f"{name} is missing")
        if isinstance(value, bool) or not isinstance(value, Real) or not math.isfinite(value):
            raise ReadingError(f"{name} is not a number: {value!r}")
        if value <= 0:
            raise ReadingError(f"{name} is not positive: {value!r}")
        values[name] = float(value)
    return values


def estimate_f0(readings, q=Q_DESIGN, f_lo=F_LO, f_hi=F_HI):
    """BQ1 f0 in Hz from the readings at one code."""
    r = _checked(readings)
    gain_lo = r["bq1_lo"] / r["input_lo"]
    gain_hi = r["bq1_hi"] / r["input_hi"]
    rho = gain_hi / gain_lo

    # |H| = H0 / D(x) with D^2 = 1 - a x^2 + x^4, so rho = D(x_lo) / D(x_hi).
    # In s = 1/f0^2 this is a quadratic.
    a = 2 - 1 / q**2
    roots = np.roots([
        f_lo**4 - rho**2 * f_hi**4,
        -a * (f_lo**2 - rho**2 * f_hi**2),
        1 - rho**2,
    ])

    # Only x_hi past the peak and x_lo below it give a unique answer.
    s_min = a / 2 / f_hi**2
    s_max = a / 2 / f_lo**2
    valid = [s.real for s in roots if abs(s.imag) <= 1e-9 * abs(s) and s_min <= s.real <= s_max]
    if len(valid) != 1:
        raise ReadingError(f"readings fit no BQ1 response (ratio hi/lo {rho:.4g})")
    return 1 / math.sqrt(valid[0])


def check_step(readings, ratio=None, tolerance_db=STEP_TOLERANCE_DB):
    """The readings unchanged when their 20 MHz BQ1-to-input ratio is the 0 dB step's (BQ1_RATIO_0DB unless
    given), StepError otherwise."""
    r = _checked(readings)
    off_db = 20 * math.log10(r["bq1_lo"] / r["input_lo"] / (BQ1_RATIO_0DB if ratio is None else ratio))
    if abs(off_db) > tolerance_db:
        raise StepError(f"BQ1 reads {off_db:+.1f} dB against the 0 dB step at {F_LO / 1e6:g} MHz: "
                        "the filter is not at its 0 dB step")
    return readings


# CODE
def _range_check(f0, code, target):
    """True when the target lies beyond the end codes, error beyond one more step."""
    below = predict_f0(f0, code, CODES[0] - 1)
    above = predict_f0(f0, code, CODES[-1] + 1)
    if not above <= target <= below:
        raise RangeError(
            f"target {target / 1e6:.1f} MHz is more than one step beyond the bank "
            f"({f0 / 1e6:.1f} MHz read at code {code})")
    return not predict_f0(f0, code, CODES[-1]) <= target <= predict_f0(f0, code, CODES[0])


def choose_code(f0, code, target=TARGET_F0):
    """Code whose f0, predicted from f0 read at code, is nearest the target."""
    clipped = _range_check(f0, code, target)
    best = min(CODES, key=lambda k: abs(predict_f0(f0, code, k) - target))
    return CodeChoice(best, clipped)


def trim(read, target=TARGET_F0, max_steps=MAX_STEPS):
    """read(code) -> Readings at tbus, tsel on the input and on BQ1, gain at 0 dB."""
    readings = {}
    f0_at = {}

    # The trim holds only at the 0 dB step, so a reading at any other step stops it.
    def measure(code):
        readings[code] = check_step(read(code))
        f0_at[code] = estimate_f0(readings[code])
        return f0_at[code]

    # FIRST GUESS
    code = choose_code(measure(CODE_READ), CODE_READ, target).code

    # WALK
    # The 1/C law misses the op-amp loss, which depends on the code, so it gives only the first guess. From there
    # the tester reads the neighbour towards the target until two neighbouring codes read on either side of it,
    # or the bank ends. A code is never read twice: a neighbour read before lies across the target, since the walk
    # turns back only when it crosses it.
    for _ in range(max_steps + 1):
        f0 = f0_at[code] if code in f0_at else measure(code)
        neighbour = code - 1 if f0 < target else code + 1
        if f0 == target or neighbour not in CODES or neighbour in f0_at:
            break
        code = neighbour

    # Keep the nearer of the codes read.
    best = min(f0_at, key=lambda k: abs(f0_at[k] - target))
    return TrimResult(best, f0_at[best], _range_check(f0_at[best], best, target), readings)
