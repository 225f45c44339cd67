import math

import numpy as np


class MeasureError(ValueError):
    pass


# INPUT CHECKS

def _sweep(freq, values, start_at_zero=False):
    freq = np.asarray(freq, dtype=float)
    values = np.asarray(values)
    if freq.ndim != 1 or freq.size < 2 or values.shape != freq.shape:
        raise MeasureError(f"sweep needs two or more points with one value each, got {freq.shape} and {values.shape}")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(values))):
        raise MeasureError("sweep holds a value that is not a finite number")
    if np.any(np.diff(freq) <= 0) or freq[0] < 0 or (freq[0] == 0 and not start_at_zero):
        raise MeasureError("sweep points must be positive and rising")
    return freq, values


def _inside(freq, *points):
    for f in points:
        if not freq[0] <= f <= freq[-1]:
            raise MeasureError(f"{f:g} Hz lies outside the sweep, {freq[0]:g} to {freq[-1]:g} Hz")


def db(magnitude):
    magnitude = np.asarray(magnitude, dtype=float)
    if np.any(magnitude <= 0):
        raise MeasureError("a magnitude of zero or less has no level in dB")
    return 20 * np.log10(magnitude)


# FREQUENCY RESPONSE

def level_db(freq, magnitude, f):
    """Level at f, interpolated linearly in dB against log frequency."""
    freq, magnitude = _sweep(freq, np.abs(magnitude))
    _inside(freq, f)
    return float(np.interp(math.log10(f), np.log10(freq), db(magnitude)))


def f3db(freq, magnitude, ref=10e6):
    """First frequency above ref where the level falls 3 dB below the level at ref."""
    freq, magnitude = _sweep(freq, np.abs(magnitude))
    _inside(freq, ref)
    floor = level_db(freq, magnitude, ref) - 3.0
    levels = db(magnitude)
    above = freq > ref
    below = np.nonzero(above & (levels < floor))[0]
    if below.size == 0:
        raise MeasureError("the response never falls 3 dB below its reference level inside the sweep")
    k = below[0]
    x0, x1 = math.log10(freq[k - 1]), math.log10(freq[k])
    y0, y1 = levels[k - 1], levels[k]
    return 10 ** (x0 + (floor - y0) * (x1 - x0) / (y1 - y0))


def rejection_db(freq, magnitude, f=499.2e6, ref=10e6):
    return level_db(freq, magnitude, ref) - level_db(freq, magnitude, f)


def ripple_db(freq, magnitude, lo=10e6, hi=200e6):
    """Peak-to-peak level over the band, band edges included."""
    freq, magnitude = _sweep(freq, np.abs(magnitude))
    _inside(freq, lo, hi)
    inner = (freq > lo) & (freq < hi)
    levels = np.concatenate(([level_db(freq, magnitude, lo), level_db(freq, magnitude, hi)], db(magnitude[inner])))
    return float(levels.max() - levels.min())


BIQUAD_MISFIT = 0.05


def biquad_fit(freq, magnitude):
    """DC gain, f0 and Q of the second-order low-pass whose magnitude fits best.

    1/|H|^2 = (1 + (1/Q^2 - 2) (f/f0)^2 + (f/f0)^4) / H0^2 is linear in 1, f^2 and f^4, so the fit is a
    least-squares solve, weighted so that every point counts by its relative error."""
    freq, magnitude = _sweep(freq, np.abs(magnitude))
    if freq.size < 3 or np.any(magnitude <= 0):
        raise MeasureError("a biquad fit needs three or more points of positive magnitude")
    scale = freq[-1]
    x2 = (freq / scale) ** 2
    inverse = magnitude ** -2.0
    basis = np.stack([np.ones_like(x2), x2, x2 ** 2], axis=1) / inverse[:, None]
    (a0, a1, a2), *_ = np.linalg.lstsq(basis, np.ones_like(x2), rcond=None)
    if a0 <= 0 or a2 <= 0:
        raise MeasureError("the magnitude fits no second-order low-pass")
    f0 = scale * (a0 / a2) ** 0.25
    inverse_q2 = 2 + a1 / a0 * (f0 / scale) ** 2
    if inverse_q2 <= 0:
        raise MeasureError("the magnitude fits no second-order low-pass of real Q")
    gain, q = a0 ** -0.5, inverse_q2 ** -0.5
    x = freq / f0
    misfit = np.max(np.abs(gain / np.abs(1 - x**2 + 1j * x / q) / magnitude - 1))
    if misfit > BIQUAD_MISFIT:
        raise MeasureError(f"the magnitude departs {misfit:.1%} from its best second-order low-pass")
    return float(gain), float(f0), float(q)


# NOISE

def input_noise_vrms(freq, output_density, gain, lo=10e6, hi=250e6):
    """Output noise density divided by the gain's magnitude, integrated in power from lo to hi."""
    freq, output_density = _sweep(freq, output_density)
    _, gain = _sweep(freq, np.abs(gain))
    _inside(freq, lo, hi)
    if np.any(output_density < 0) or np.any(gain <= 0):
        raise MeasureError("noise density must not be negative and gain must be positive")
    grid = np.unique(np.concatenate(([lo, hi], freq[(freq > lo) & (freq < hi)])))
    density = np.interp(grid, freq, output_density ** 2) / np.interp(grid, freq, gain) ** 2
    return float(math.sqrt(np.trapezoid(density, grid)))


# TONES IN A TRANSIENT

def tone_amplitude(time, signal, f, start, stop):
    """Peak amplitude of the tone at f over [start, stop], which must hold whole periods of f."""
    time, signal = _sweep(time, signal, start_at_zero=True)
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasureError("the analysis window lies outside the transient")
    cycles = (stop - start) * f
    if abs(cycles - round(cycles)) > 1e-6 * max(1.0, cycles) or round(cycles) < 1:
        raise MeasureError(f"the window holds {cycles:.6f} periods of {f:g} Hz, not a whole number")
    points = 512 * int(round(cycles))
    grid = start + (stop - start) * np.arange(points) / points
    samples = np.interp(grid, time, signal)
    phase = 2 * np.pi * f * (grid - start)
    return float(2 * abs(np.mean(samples * np.exp(-1j * phase))))


def im3_dbc(time, signal, f1, f2, start, stop):
    """Worse of the two third-order products, each against the tone next to it."""
    if f1 == f2:
        raise MeasureError("two-tone IM3 needs two different tones")
    low, high = sorted((f1, f2))
    lower_product = tone_amplitude(time, signal, 2 * low - high, start, stop)
    upper_product = tone_amplitude(time, signal, 2 * high - low, start, stop)
    a_low = tone_amplitude(time, signal, low, start, stop)
    a_high = tone_amplitude(time, signal, high, start, stop)
    if min(a_low, a_high) <= 0:
        raise MeasureError("a fundamental tone is missing from the output")
    floor = 1e-12
    return float(max(db(max(lower_product, floor) / a_low), db(max(upper_product, floor) / a_high)))


# SETTLING

def settle_time(time, signal, reference, tolerance, start):
    """Time after start at which the signal last lies more than tolerance from reference. A signal still out at
    the end of the transient reads the whole span after start."""
    time, signal = _sweep(time, signal, start_at_zero=True)
    if tolerance <= 0:
        raise MeasureError("the tolerance must be positive")
    if not time[0] <= start < time[-1]:
        raise MeasureError("the start lies outside the transient")
    after = time >= start
    outside = np.abs(signal[after] - reference) > tolerance
    if not outside.any():
        return 0.0
    last = np.flatnonzero(outside)[-1]
    if last == outside.size - 1:
        return float(time[-1] - start)
    # The crossing back into the band, between the last sample out and the next one in.
    t_out, t_in = time[after][last], time[after][last + 1]
    v_out, v_in = signal[after][last] - reference, signal[after][last + 1] - reference
    edge = tolerance if v_out > 0 else -tolerance
    return float(t_out + (t_in - t_out) * (v_out - edge) / (v_out - v_in) - start)


def tone_settle_time(time, signal, f, start, stop, tolerance, final_periods=3):
    """Time after start at which the tone's amplitude, read a period at a time, last lies more than the relative
    tolerance from its amplitude over the last final_periods periods before stop, and that final amplitude."""
    periods = int(round((stop - start) * f))
    if periods <= final_periods or abs((stop - start) * f - periods) > 1e-6 * periods:
        raise MeasureError(f"[start, stop] must hold whole periods of {f:g} Hz, more than {final_periods}")
    final = tone_amplitude(time, signal, f, stop - final_periods / f, stop)
    if final <= 0:
        raise MeasureError("the tone is missing at the end of the transient")
    settled = 0.0
    for k in range(periods - final_periods):
        window = start + k / f
        if abs(tone_amplitude(time, signal, f, window, window + 1 / f) / final - 1) > tolerance:
            settled = (k + 1) / f
    return float(settled), final


# LOOP GAIN

def return_ratio(v_out1, v_net1, i_net2):
    """Loop gain T from a two-run probe at a loop break (Middlebrook's double injection).

    Run 1 drives a unit voltage source between the op-amp output (v_out1) and the network (v_net1).
    Run 2 injects a unit current at the output node, i_net2 being the part that flows into the network.
    """
    v_out1, v_net1, i_net2 = (np.asarray(x, dtype=complex) for x in (v_out1, v_net1, i_net2))
    if np.any(v_net1 == 0) or np.any(i_net2 == 0):
        raise MeasureError("a probe run returned zero where the loop must carry signal")
    t_voltage = -v_out1 / v_net1
    t_current = (1 - i_net2) / i_net2
    return (t_voltage * t_current - 1) / (t_voltage + t_current + 2)


def phase_margin_deg(freq, loop_gain):
    """Worst margin over every fall of |T| through unity: 180 degrees plus the phase of T, wrapped to +-180.

    A Tow-Thomas op-amp's loop gain need not start at 0 degrees, because the other integrator's loop turns
    within the break below f0, so the margin is read at each crossing rather than from the low-frequency phase.
    """
    freq, loop_gain = _sweep(freq, np.asarray(loop_gain, dtype=complex))
    levels = db(np.abs(loop_gain))
    if levels[0] <= 0:
        raise MeasureError("the loop gain is below unity at the lowest frequency, so no margin can be read")
    falls = np.nonzero((levels[:-1] > 0) & (levels[1:] <= 0))[0]
    if falls.size == 0:
        raise MeasureError("the loop gain never falls through unity inside the sweep")
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    margins = []
    for k in falls:
        share = levels[k] / (levels[k] - levels[k + 1])
        at_crossing = phase[k] + share * (phase[k + 1] - phase[k])
        margins.append((180 + at_crossing + 180) % 360 - 180)
    return float(min(margins))


def pair_return_ratio(v_p1, v_n1, i_p2, i_n2, common_mode):
    """Loop gain of one mode from probes on both sides of a differential pair.

    Both sides are driven together, in phase for the common mode and in antiphase for the differential mode,
    with unit sources on the positive side; the mode's half-sum or half-difference is then a single loop.
    """
    sign = 1 if common_mode else -1
    v_out1 = (np.asarray(v_p1) + sign * np.asarray(v_n1)) / 2
    i_net2 = (np.asarray(i_p2) + sign * np.asarray(i_n2)) / 2
    return return_ratio(v_out1, v_out1 - 1, i_net2)


# OUTPUT SWING

def output_swing(sweep, out_p, out_n, vcm, margins):
    """Excursions of the outputs about vcm, up and down, where the first device leaves saturation.

    margins holds vds - vdsat of every device, one row a sweep point. The sweep is walked outwards from the
    point of least differential output, each way, to the first point where a margin falls below zero, and
    the outputs are interpolated there. Returns the smaller rise and the smaller fall over both ways, in volts,
    and the column of the device that ran out first each way.
    """
    sweep = np.asarray(sweep, dtype=float)
    out_p = np.asarray(out_p, dtype=float)
    if sweep.ndim != 1 or sweep.size < 3 or out_p.shape != sweep.shape:
        raise MeasureError(f"swing needs three or more sweep points with one output each, got {sweep.shape} "
                           f"and {out_p.shape}")
    if not (np.all(np.isfinite(sweep)) and np.all(np.isfinite(out_p))) or np.any(np.diff(sweep) <= 0):
        raise MeasureError("swing sweep must be finite and rising")
    out_n = np.asarray(out_n, dtype=float)
    try:
        vcm = np.broadcast_to(np.asarray(vcm, dtype=float), sweep.shape)
    except ValueError as exc:
        raise MeasureError(f"vcm must be one value or one a point: {exc}") from exc
    margins = np.asarray(margins, dtype=float)
    if out_n.shape != sweep.shape or margins.ndim != 2 or margins.shape[0] != sweep.size or margins.shape[1] < 1:
        raise MeasureError(f"swing needs one output pair and one row of margins a point, got {out_n.shape} and "
                           f"{margins.shape} for {sweep.size} points")
    if not (np.all(np.isfinite(out_n)) and np.all(np.isfinite(vcm)) and np.all(np.isfinite(margins))):
        raise MeasureError("swing data hold a value that is not a finite number")

    worst = margins.min(axis=1)
    rest = int(np.argmin(np.abs(out_p - out_n)))
    if worst[rest] < 0:
        raise MeasureError(f"column {int(np.argmin(margins[rest]))} is out of saturation at rest")

    rises, falls, limits = [], [], []
    for step in (1, -1):
        k = rest
        while 0 <= k + step < sweep.size and worst[k + step] >= 0:
            k += step
        if not 0 <= k + step < sweep.size:
            raise MeasureError("every device stays saturated to the end of the sweep")
        j = k + step
        share = worst[k] / (worst[k] - worst[j])
        at = lambda x: x[k] + share * (x[j] - x[k])
        p, n, common = at(out_p), at(out_n), at(vcm)
        rises.append(max(p, n) - common)
        falls.append(common - min(p, n))
        limits.append(int(np.argmin(margins[j])))
    return min(rises), min(falls), tuple(limits)


# GAIN STEP
# steps holds one response a step, step 0 first, all on the same sweep.

def _steps(freq, steps):
    if len(steps) < 2:
        raise MeasureError(f"a gain step needs two steps or more, got {len(steps)}")
    return [_sweep(freq, np.abs(magnitude))[1] for magnitude in steps]


def step_errors_db(freq, steps, f=20e6, step_db=-4.0):
    """Level of each step after the first against the first, less its nominal k step_db."""
    steps = _steps(freq, steps)
    levels = [level_db(freq, magnitude, f) for magnitude in steps]
    return [levels[k] - levels[0] - step_db * k for k in range(1, len(levels))]


def shape_deviations_db(freq, steps, f, ref=20e6):
    """Each later step's level at f relative to its own at ref, less the same for the first step."""
    steps = _steps(freq, steps)
    shapes = [level_db(freq, magnitude, f) - level_db(freq, magnitude, ref) for magnitude in steps]
    return [shape - shapes[0] for shape in shapes[1:]]


def f3db_deviations_pct(freq, steps, ref=10e6):
    steps = _steps(freq, steps)
    corners = [f3db(freq, magnitude, ref) for magnitude in steps]
    return [100 * (corner / corners[0] - 1) for corner in corners[1:]]


def largest(values):
    """The value of largest magnitude, with its sign."""
    try:
        values = np.asarray(values, dtype=float).ravel()
    except (TypeError, ValueError) as exc:
        raise MeasureError(f"values are not numbers: {exc}") from exc
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError("no worst of an empty list or of a value that is not a finite number")
    return float(values[np.argmax(np.abs(values))])


# TRIM RANGE
# f0 maps each code that the tester read to the BQ1 f0 it read there, in Hz; f0 falls as the code rises.

def _falling_pair(f0, low):
    """The step from code low to low + 1, as the log of their f0 ratio."""
    for code in (low, low + 1):
        if code not in f0:
            raise MeasureError(f"no f0 read at code {code}")
        value = f0[code]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise MeasureError(f"f0 at code {code} is not a positive number: {value!r}")
    if f0[low + 1] >= f0[low]:
        raise MeasureError(f"f0 does not fall from code {low} to {low + 1}: {f0[low]:g} and {f0[low + 1]:g} Hz")
    return math.log(f0[low] / f0[low + 1])


def code_position(f0, code, target, last_code=7):
    """The code, with its fraction, at which the die would read the target: log f0 taken as straight between the
    kept code and its neighbour towards the target, and carried past an end code with the step to its neighbour."""
    if not isinstance(target, (int, float)) or not math.isfinite(target) or target <= 0:
        raise MeasureError(f"target is not a positive number: {target!r}")
    if code not in f0:
        raise MeasureError(f"no f0 read at the kept code {code}")
    low = min(max(code if f0[code] >= target else code - 1, 0), last_code - 1)
    return code + math.log(f0[code] / target) / _falling_pair(f0, low)


def trim_spare_steps(f0, code, target, last_code=7):
    """Steps from the die's code_position to the nearer end code (0 or last_code); negative past an end."""
    position = code_position(f0, code, target, last_code)
    return min(position, last_code - position)
