import math

import numpy as np
import pytest

from lpf import measure
from lpf.measure import MeasureError


def butterworth6(freq, fc=250e6):
    return 1 / np.sqrt(1 + (np.asarray(freq) / fc) ** 12)


FREQ = np.logspace(6, 9.3, 800)


# FREQUENCY RESPONSE

def test_f3db_of_butterworth():
    assert measure.f3db(FREQ, butterworth6(FREQ)) == pytest.approx(250e6, rel=2e-3)
    assert measure.f3db(FREQ, 3.0 * butterworth6(FREQ, 125e6)) == pytest.approx(125e6, rel=2e-3)


def test_rejection_and_ripple_of_butterworth():
    expected = 10 * math.log10(1 + (499.2 / 250) ** 12)
    assert measure.rejection_db(FREQ, butterworth6(FREQ)) == pytest.approx(expected, abs=0.05)
    assert measure.ripple_db(FREQ, butterworth6(FREQ)) == pytest.approx(10 * math.log10(1 + 0.8 ** 12), abs=0.01)


def test_ripple_picks_peak_to_peak_in_either_order():
    peak = 1 + 0.4 * np.exp(-((np.log10(FREQ) - 7.5) / 0.05) ** 2)
    dip = 1 - 0.3 * np.exp(-((np.log10(FREQ) - 8.0) / 0.05) ** 2)
    expected = 20 * math.log10(1.4 / 0.7)
    assert measure.ripple_db(FREQ, peak * dip) == pytest.approx(expected, abs=0.05)
    flipped = 1 + 0.4 * np.exp(-((np.log10(FREQ) - 8.0) / 0.05) ** 2)
    flipped *= 1 - 0.3 * np.exp(-((np.log10(FREQ) - 7.5) / 0.05) ** 2)
    assert measure.ripple_db(FREQ, flipped) == pytest.approx(expected, abs=0.05)


@pytest.mark.parametrize("freq, magnitude", [
    ([], []),
    ([1e6, 1e9], [1.0]),
    ([1e9, 1e6], [1.0, 1.0]),
    ([1e6, 1e9], [1.0, float("nan")]),
])
def test_response_rejects_garbled_sweeps(freq, magnitude):
    with pytest.raises(MeasureError):
        measure.f3db(freq, magnitude, ref=1e6)


def test_response_rejects_missing_band_or_edge():
    flat = np.ones_like(FREQ)
    with pytest.raises(MeasureError):
        measure.f3db(FREQ, flat)
    with pytest.raises(MeasureError):
        measure.rejection_db(FREQ[FREQ < 400e6], butterworth6(FREQ[FREQ < 400e6]))
    with pytest.raises(MeasureError):
        measure.level_db(FREQ, np.zeros_like(FREQ), 10e6)


# NOISE

def test_white_noise_integrates_over_the_band():
    density = np.full_like(FREQ, 10e-9)
    gain = np.full_like(FREQ, 2.0)
    assert measure.input_noise_vrms(FREQ, density, gain) == pytest.approx(5e-9 * math.sqrt(240e6), rel=1e-3)


def test_noise_rejects_negative_density_and_short_sweep():
    with pytest.raises(MeasureError):
        measure.input_noise_vrms(FREQ, -np.ones_like(FREQ), np.ones_like(FREQ))
    short = FREQ[FREQ < 100e6]
    with pytest.raises(MeasureError):
        measure.input_noise_vrms(short, np.ones_like(short), np.ones_like(short))


# TONES

TIME = np.linspace(0, 200e-9, 20001)


def test_tone_amplitude_known_answer():
    wave = 0.3 * np.sin(2 * np.pi * 62.4e6 * TIME) + 0.01 * np.cos(2 * np.pi * 499.2e6 * TIME)
    window = (32.05e-9, 32.05e-9 + 2 / 62.4e6)
    assert measure.tone_amplitude(TIME, wave, 62.4e6, *window) == pytest.approx(0.3, rel=1e-3)
    assert measure.tone_amplitude(TIME, wave, 499.2e6, *window) == pytest.approx(0.01, rel=1e-2)


def test_tone_window_must_hold_whole_periods():
    with pytest.raises(MeasureError):
        measure.tone_amplitude(TIME, np.sin(TIME), 62.4e6, 10e-9, 30e-9)
    with pytest.raises(MeasureError):
        measure.tone_amplitude(TIME, np.sin(TIME), 10e6, 150e-9, 250e-9)


@pytest.mark.parametrize("lower, upper", [(10 ** (-45 / 20), 10 ** (-60 / 20)), (10 ** (-60 / 20), 10 ** (-45 / 20))])
def test_im3_picks_the_worse_product_in_either_order(lower, upper):
    time = np.linspace(0, 200e-9, 40001)
    wave = (np.sin(2 * np.pi * 90e6 * time) + np.sin(2 * np.pi * 100e6 * time)
            + lower * np.sin(2 * np.pi * 80e6 * time) + upper * np.sin(2 * np.pi * 110e6 * time))
    assert measure.im3_dbc(time, wave, 90e6, 100e6, 100e-9, 200e-9) == pytest.approx(-45, abs=0.05)
    assert measure.im3_dbc(time, wave, 100e6, 90e6, 100e-9, 200e-9) == pytest.approx(-45, abs=0.05)


def test_im3_rejects_missing_tones():
    with pytest.raises(MeasureError):
        measure.im3_dbc(TIME, np.zeros_like(TIME), 90e6, 100e6, 100e-9, 200e-9)
    with pytest.raises(MeasureError):
        measure.im3_dbc(TIME, np.sin(TIME), 90e6, 90e6, 100e-9, 200e-9)


# LOOP GAIN

def probe_runs(gm, r_out, r_net):
    """Two probe runs on a loop of a transconductor into r_out that senses the network node across r_net."""
    v_net1 = 1 / (-1 - r_net * (gm + 1 / r_out))
    v_out1 = 1 + v_net1
    i_net2 = (1 / r_net) / (1 / r_net + 1 / r_out + gm)
    return v_out1, v_net1, i_net2


def test_return_ratio_known_answer():
    # A transconductance of 10 mS into 1 kohm || 1 kohm gives T = 5; the sign of T marks negative feedback.
    assert measure.return_ratio(*probe_runs(10e-3, 1e3, 1e3)) == pytest.approx(5.0)
    assert measure.return_ratio(*probe_runs(-10e-3, 1e3, 1e3)) == pytest.approx(-5.0)
    assert measure.return_ratio(0.9166667, -0.0833333, 0.0833336) == pytest.approx(5.0, rel=1e-4)


def two_pole_loop(freq, dc, p1, p2):
    s = 2j * np.pi * freq
    return dc / ((1 + s / (2 * np.pi * p1)) * (1 + s / (2 * np.pi * p2)))


def analytic_margin(dc, p1, p2):
    f = np.logspace(3, 12, 200001)
    t = two_pole_loop(f, dc, p1, p2)
    k = np.argmin(np.abs(np.abs(t) - 1))
    return 180 + math.degrees(np.angle(t[k]))


@pytest.mark.parametrize("p2", [1e9, 3e9])
def test_phase_margin_of_two_pole_loop(p2):
    f = np.logspace(5, 11, 1200)
    t = two_pole_loop(f, 100, 10e6, p2)
    assert measure.phase_margin_deg(f, t) == pytest.approx(analytic_margin(100, 10e6, p2), abs=0.3)


def test_phase_margin_of_positive_feedback_is_negative():
    f = np.logspace(5, 11, 1200)
    assert measure.phase_margin_deg(f, -two_pole_loop(f, 100, 10e6, 3e9)) == pytest.approx(
        analytic_margin(100, 10e6, 3e9) - 180, abs=0.3)


@pytest.mark.parametrize("order", [1, -1])
def test_phase_margin_takes_the_worst_crossing_in_either_order(order):
    # |T| falls through unity at 100 MHz with 80 degrees of margin and at 1 GHz with 30, or the other way round.
    f = np.logspace(6, 10, 4001)
    x = np.log10(f)
    level = np.interp(x, [6, 8, 8.25, 8.75, 9, 10], [40, 0, -5, 5, 0, -20])
    margin = np.interp(x, [6, 8.5, 8.9, 10], [80, 80, 30, 30] if order == 1 else [30, 30, 80, 80])
    t = 10 ** (level / 20) * np.exp(1j * np.radians(margin - 180))
    assert measure.phase_margin_deg(f, t) == pytest.approx(30, abs=0.5)


def test_phase_margin_rejects_loops_without_a_crossing():
    f = np.logspace(5, 11, 600)
    with pytest.raises(MeasureError):
        measure.phase_margin_deg(f, two_pole_loop(f, 0.5, 10e6, 1e9))
    with pytest.raises(MeasureError):
        measure.phase_margin_deg(f[:100], two_pole_loop(f[:100], 100, 10e6, 1e9))


def pair_runs(t_dm, t_cm):
    """Probe readings of a pair whose differential loop is a gm-loop with T = t_dm and common loop t_cm."""
    dm = probe_runs(t_dm * 2e-3, 1e3, 1e3)
    cm = probe_runs(t_cm * 2e-3, 1e3, 1e3)
    return dm, cm


@pytest.mark.parametrize("t_dm, t_cm", [(5.0, 40.0), (40.0, 5.0)])
def test_pair_return_ratio_separates_the_modes(t_dm, t_cm):
    dm, cm = pair_runs(t_dm, t_cm)
    # antiphase drive: the positive side reads the differential mode, the negative side its mirror image
    assert measure.pair_return_ratio(dm[0], -dm[0], dm[2], -dm[2], common_mode=False) == pytest.approx(t_dm)
    assert measure.pair_return_ratio(cm[0], cm[0], cm[2], cm[2], common_mode=True) == pytest.approx(t_cm)
    with pytest.raises(MeasureError):
        measure.pair_return_ratio(dm[0], -dm[0], dm[2], -dm[2], common_mode=True)


# OUTPUT SWING

def swing_case(rise_p=0.2, rise_n=0.25, fall=0.3, offset=0.0, points=181):
    """Outputs driven apart linearly about a 0.6 V common mode; each side's pull-up runs out when its output
    rises past rise_*, and each side's sink when it falls past fall."""
    sweep = np.linspace(-0.45, 0.45, points)
    vcm = 0.6
    out_p = vcm + offset - sweep
    out_n = vcm + offset + sweep
    margins = np.stack([rise_p - (out_p - vcm), rise_n - (out_n - vcm),
                        fall + (out_p - vcm), fall + (out_n - vcm), np.full(points, 0.5)], axis=1)
    return sweep, out_p, out_n, vcm, margins


def test_swing_known_answer():
    rise, fall, limits = measure.output_swing(*swing_case())
    # the rising side stops the sweep each way, and the other side has fallen as far
    assert rise == pytest.approx(0.2, abs=1e-9)
    assert fall == pytest.approx(0.2, abs=1e-9)
    assert limits == (1, 0)


@pytest.mark.parametrize("rise_p, rise_n, limits", [(0.2, 0.25, (1, 0)), (0.25, 0.2, (1, 0))])
def test_swing_takes_the_weaker_side_in_either_order(rise_p, rise_n, limits):
    rise, fall, found = measure.output_swing(*swing_case(rise_p=rise_p, rise_n=rise_n))
    assert min(rise, fall) == pytest.approx(0.2, abs=1e-9)
    assert found == limits


@pytest.mark.parametrize("fall, expected", [(0.15, 0.15), (0.4, 0.2)])
def test_swing_takes_the_sink_when_it_runs_out_first(fall, expected):
    rise, falling, _ = measure.output_swing(*swing_case(fall=fall))
    assert min(rise, falling) == pytest.approx(expected, abs=1e-9)


def test_swing_counts_from_vcm_not_from_the_resting_output():
    # a resting common mode 20 mV low leaves 20 mV more to rise and 20 mV less to fall
    rise, fall, _ = measure.output_swing(*swing_case(rise_p=0.3, rise_n=0.3, fall=0.25, offset=-0.02))
    assert fall == pytest.approx(0.25, abs=1e-9)
    assert rise == pytest.approx(0.21, abs=1e-9)


def test_swing_interpolates_between_coarse_points():
    rise, fall, _ = measure.output_swing(*swing_case(points=10))
    assert min(rise, fall) == pytest.approx(0.2, abs=1e-9)


def test_swing_rejects_bad_data():
    sweep, out_p, out_n, vcm, margins = swing_case()
    with pytest.raises(MeasureError, match="end of the sweep"):
        measure.output_swing(sweep, out_p, out_n, vcm, margins + 1)
    with pytest.raises(MeasureError, match="at rest"):
        measure.output_swing(sweep, out_p, out_n, vcm, margins - 0.6)
    with pytest.raises(MeasureError):
        measure.output_swing(sweep, out_p, out_n[:-1], vcm, margins)
    with pytest.raises(MeasureError):
        measure.output_swing(sweep, out_p, out_n, vcm, margins[:, :0])
    with pytest.raises(MeasureError):
        measure.output_swing(sweep, out_p, out_n, np.full(3, vcm), margins)
    with pytest.raises(MeasureError):
        measure.output_swing(sweep[::-1], out_p, out_n, vcm, margins)
    garbled = margins.copy()
    garbled[40, 2] = float("nan")
    with pytest.raises(MeasureError):
        measure.output_swing(sweep, out_p, out_n, vcm, garbled)


# BIQUAD FIT

def biquad(freq, f0, q, gain=1.0):
    x = freq / f0
    return gain / np.abs(1 - x**2 + 1j * x / q)


def test_biquad_fit_known_answer():
    freq = np.geomspace(10e6, 600e6, 80)
    gain, f0, q = measure.biquad_fit(freq, biquad(freq, 250e6, 1.932, 0.8))
    assert gain == pytest.approx(0.8, rel=1e-6)
    assert f0 == pytest.approx(250e6, rel=1e-6)
    assert q == pytest.approx(1.932, rel=1e-6)


def test_biquad_fit_tells_low_q_from_high_q():
    freq = np.geomspace(10e6, 600e6, 80)
    assert measure.biquad_fit(freq, biquad(freq, 300e6, 0.52))[2] == pytest.approx(0.52, rel=1e-6)
    assert measure.biquad_fit(freq, biquad(freq, 200e6, 3.9))[1] == pytest.approx(200e6, rel=1e-6)


@pytest.mark.parametrize("magnitude", [
    np.full(40, np.nan),
    -np.ones(40),
    np.ones(39),
])
def test_biquad_fit_rejects_garbled_input(magnitude):
    with pytest.raises(MeasureError):
        measure.biquad_fit(np.geomspace(10e6, 600e6, 40), magnitude)


def test_biquad_fit_rejects_a_rising_response():
    freq = np.geomspace(10e6, 600e6, 40)
    with pytest.raises(MeasureError):
        measure.biquad_fit(freq, (freq / 10e6) ** 2)


# SETTLING
def decay(sign=1.0, tau=10e-9, start=50e-9):
    time = np.linspace(0, 200e-9, 20001)
    signal = 0.7 + sign * 0.05 * np.exp(-np.clip(time - start, 0, None) / tau) * (time >= start)
    return time, signal


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_settle_time_of_an_exponential(sign):
    time, signal = decay(sign)
    assert measure.settle_time(time, signal, 0.7, 0.01, 50e-9) == pytest.approx(10e-9 * math.log(5), rel=1e-3)


def test_settle_time_takes_the_last_excursion_in_either_order():
    time = np.linspace(0, 200e-9, 20001)
    early = 0.7 + 0.1 * ((time > 60e-9) & (time < 70e-9))
    late = 0.7 + 0.02 * ((time > 110e-9) & (time < 120e-9))
    both = early + late - 0.7
    assert measure.settle_time(time, both, 0.7, 0.01, 50e-9) == pytest.approx(70e-9, abs=0.05e-9)
    swapped = 0.7 + 0.02 * ((time > 60e-9) & (time < 70e-9)) + 0.1 * ((time > 110e-9) & (time < 120e-9))
    assert measure.settle_time(time, swapped, 0.7, 0.01, 50e-9) == pytest.approx(70e-9, abs=0.05e-9)


def test_settle_time_of_a_signal_never_back_reads_the_whole_span():
    time = np.linspace(0, 200e-9, 2001)
    assert measure.settle_time(time, np.full_like(time, 0.75), 0.7, 0.01, 50e-9) == pytest.approx(150e-9)
    assert measure.settle_time(time, np.full_like(time, 0.705), 0.7, 0.01, 50e-9) == 0.0


def test_settle_time_of_garbled_input_fails():
    time, signal = decay()
    with pytest.raises(MeasureError):
        measure.settle_time(time, np.where(time > 1e-7, np.nan, signal), 0.7, 0.01, 50e-9)
    with pytest.raises(MeasureError):
        measure.settle_time(time, signal, 0.7, 0.0, 50e-9)
    with pytest.raises(MeasureError):
        measure.settle_time(time, signal, 0.7, 0.01, 300e-9)
    with pytest.raises(MeasureError):
        measure.settle_time(time[:-1], signal, 0.7, 0.01, 50e-9)


def test_tone_settle_time_by_periods():
    f = 100e6
    time = np.linspace(0, 150e-9, 30001)
    amplitude = 1 + 0.1 * np.exp(-time / 10e-9)
    signal = amplitude * np.sin(2 * np.pi * f * time)
    settled, final = measure.tone_settle_time(time, signal, f, 0.0, 150e-9, 0.01)
    # Over [10, 20] ns the excess averages 2.3%, over [20, 30] ns 0.86%.
    assert settled == pytest.approx(20e-9)
    assert final == pytest.approx(1.0, rel=1e-3)
    settled, final = measure.tone_settle_time(time, 0.5 * signal, f, 0.0, 150e-9, 0.01)
    assert settled == pytest.approx(20e-9) and final == pytest.approx(0.5, rel=1e-3)


def test_tone_settle_time_needs_whole_periods_and_a_tone():
    f = 100e6
    time = np.linspace(0, 150e-9, 30001)
    with pytest.raises(MeasureError):
        measure.tone_settle_time(time, np.sin(2 * np.pi * f * time), f, 0.0, 145e-9, 0.01)
    with pytest.raises(MeasureError):
        measure.tone_settle_time(time, np.zeros_like(time), f, 0.0, 150e-9, 0.01)

# GAIN STEP

def stepped(offsets_db=(0, 0, 0, 0), corners=(250e6,) * 4):
    return [10 ** ((-4 * k + offset) / 20) * butterworth6(FREQ, fc) for k, (offset, fc) in
            enumerate(zip(offsets_db, corners))]


def butterworth6_db(f, fc):
    return -10 * math.log10(1 + (f / fc) ** 12)


def test_step_errors_known_answer():
    errors = measure.step_errors_db(FREQ, stepped((0, 0, 0.2, -0.3)))
    assert errors == pytest.approx([0, 0.2, -0.3], abs=1e-6)
    assert measure.step_errors_db(FREQ, stepped(), step_db=-2) == pytest.approx([-2, -4, -6], abs=1e-6)


def test_step_errors_follow_the_first_step():
    # A first step 0.5 dB high puts every later step 0.5 dB low.
    assert measure.step_errors_db(FREQ, stepped((0.5, 0, 0, 0))) == pytest.approx([-0.5] * 3, abs=1e-6)


def test_shape_deviation_known_answer():
    steps = stepped(corners=(250e6, 250e6, 230e6, 260e6))
    expected = [0.0] + [butterworth6_db(200e6, fc) - butterworth6_db(20e6, fc) - butterworth6_db(200e6, 250e6)
                        + butterworth6_db(20e6, 250e6) for fc in (230e6, 260e6)]
    deviations = measure.shape_deviations_db(FREQ, steps, 200e6)
    assert deviations == pytest.approx(expected, abs=0.01)
    assert deviations[1] < -0.4 and deviations[2] > 0.1


def test_f3db_deviation_known_answer():
    deviations = measure.f3db_deviations_pct(FREQ, stepped(corners=(250e6, 255e6, 245e6, 250e6)))
    assert deviations == pytest.approx([2.0, -2.0, 0.0], abs=0.05)


@pytest.mark.parametrize("values, expected", [
    ([0.1, -0.4, 0.3], -0.4),
    ([0.3, -0.4, 0.1], -0.4),
    ([-0.1, 0.4], 0.4),
    ([0.4, -0.1], 0.4),
])
def test_largest_keeps_the_sign_in_either_order(values, expected):
    assert measure.largest(values) == expected


@pytest.mark.parametrize("values", [[], [0.1, float("nan")], ["a", 1.0]])
def test_largest_rejects_missing_or_garbled_values(values):
    with pytest.raises(MeasureError):
        measure.largest(values)


@pytest.mark.parametrize("spoil", ["one step", "short step", "nan", "outside"])
def test_gain_step_rejects_missing_or_garbled_steps(spoil):
    steps = stepped()
    freq = FREQ
    if spoil == "one step":
        steps = steps[:1]
    elif spoil == "short step":
        steps[2] = steps[2][:-1]
    elif spoil == "nan":
        steps[1] = steps[1].copy()
        steps[1][100] = np.nan
    else:
        freq, steps = FREQ[FREQ > 30e6], [s[FREQ > 30e6] for s in steps]
    for call in (lambda: measure.step_errors_db(freq, steps), lambda: measure.shape_deviations_db(freq, steps, 200e6),
                 lambda: measure.f3db_deviations_pct(freq, steps)):
        with pytest.raises(MeasureError):
            call()


# TRIM RANGE

def test_code_position_known_answers():
    # An ss die of the earlier bank: 250.09 MHz read at code 1 and 230 MHz at code 2 against a 245.5 MHz target.
    below = {0: 272.6e6, 1: 250.09e6, 2: 230.0e6}
    assert measure.code_position(below, 1, 245.5e6) == pytest.approx(1.2212, abs=1e-3)
    # From code 2, read under the target, the same die lies 0.78 of a step below it.
    assert measure.code_position(below, 2, 245.5e6) == pytest.approx(1.2212, abs=1e-3)
    # An ff die of the earlier bank, past the last code: the step from code 6 carries on beyond code 7.
    above = {6: 265.7e6, 7: 251.12e6}
    assert measure.code_position(above, 7, 245.5e6) == pytest.approx(7.4010, abs=1e-3)
    assert measure.trim_spare_steps(above, 7, 245.5e6) == pytest.approx(-0.4010, abs=1e-3)


def test_code_position_below_code_0_uses_the_step_to_code_1():
    f0 = {0: 240e6, 1: 220e6}
    expected = math.log(240 / 245.5) / math.log(240 / 220)
    assert measure.code_position(f0, 0, 245.5e6) == pytest.approx(expected, rel=1e-9)
    assert expected < 0


@pytest.mark.parametrize("f0, code, expected", [
    ({0: 260e6, 1: 240e6}, 0, math.log(260 / 245.5) / math.log(260 / 240)),          # near code 0: its distance
    ({6: 250e6, 7: 235e6}, 6, 1 - math.log(250 / 245.5) / math.log(250 / 235)),      # near code 7: 7 less it
])
def test_trim_spare_takes_the_nearer_end_at_either_end(f0, code, expected):
    assert measure.trim_spare_steps(f0, code, 245.5e6) == pytest.approx(expected, rel=1e-9)
    assert 0 < expected < 1


@pytest.mark.parametrize("f0, code, target", [
    ({1: 250e6}, 1, 245.5e6),                         # no neighbour towards the target
    ({1: 250e6, 2: 230e6}, 3, 245.5e6),                # the kept code was not read
    ({1: 250e6, 2: 260e6}, 1, 245.5e6),                # f0 rises with the code
    ({1: 250e6, 2: float("nan")}, 1, 245.5e6),
    ({1: 250e6, 2: -230e6}, 1, 245.5e6),
    ({1: 250e6, 2: "230"}, 1, 245.5e6),
    ({1: 250e6, 2: 230e6}, 1, 0.0),
])
def test_code_position_rejects_missing_or_garbled_readings(f0, code, target):
    with pytest.raises(MeasureError):
        measure.code_position(f0, code, target)
