import importlib.util
import json
import math
import re
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from bench_module import load
from lpf import model, trim
from lpf.model import Gain, ModelError

CASES = Path(__file__).parent / "cases"
IDEAL = Gain((1e9,), (1.0,))  # a gain no filter figure can tell from infinite


# PARAMETERS
# A plain Tow-Thomas cascade: ideal passives, no bank resistance and no parasitics, so T(s) is known in closed form.

def plain_parameters(gain=IDEAL, names=model.OPAMPS, bank_c=1.386e-12):
    return model.Parameters(
        temp=27.0, vdd=1.2,
        resistors=plain_resistors(),
        mim={"fixed": 600e-15, "unit": 70e-15},
        bank_freq=np.array([1e4, 1e10]), bank_r=np.zeros((8, 2)), bank_c=bank_c * np.outer(model_bank_ratio(), [1, 1]),
        bank_shunt_g=np.zeros((8, 2)), bank_shunt_c=np.zeros((8, 2)),
        input_freq=np.array([1e4, 1e10]), input_g=np.zeros(2), input_c=-model.WIRE_C * np.ones(2), tap_g=0.0, tap_c=-model.PIN_C, tap_on_g=0.0, tap_on_c=-model.PIN_C,
        noise_freq=np.array([1e6, 2e9]), noise_density=np.array([2.5e-9, 2.5e-9]),
        gains={0: {name: gain for name in names}, 7: {name: gain for name in names}}, gates=ideal_gates())


def ideal_gates(series_on=(), shunt_on=(), dummy_on=()):
    """On gates of the given resistance (a micro-ohm when none is given, dummies from step 1), off gates open, no
    capacitance."""
    gates = {}
    for device, ohms, indices in (("series", series_on, model.STEPS), ("shunt", shunt_on, model.STEPS),
                                  ("dummy", dummy_on, model.DUMMIES)):
        for n, k in enumerate(indices):
            gates[f"{device}{k}_on"] = (1 / ohms[n] if ohms else 1e6, 0.0, 0.0, 0.0)
            gates[f"{device}{k}_off"] = (0.0, 0.0, 0.0, 0.0)
    return gates


def plain_resistors():
    """100 ohm a micron, with BQ1's R2 at its design Q times R3."""
    resistors = {length: 100.0 * length for length in model.RPPD_LENGTHS_UM}
    resistors[model.BIQUADS[0]["r2"]] = trim.Q_DESIGN * resistors[model.BIQUADS[0]["r3"]]
    return resistors


def model_bank_ratio():
    return np.array([trim.bank_ratio(code) for code in range(8)])


def closed_form(parameters, k, freq, code=4):
    """T(s) of biquad k from its R1..R4 and C1 = C2, and its f0, Q and DC gain."""
    r1, r2, r3, r4 = (parameters.resistors[model.BIQUADS[k][n]] for n in ("r1", "r2", "r3", "r4"))
    c = parameters.bank_c[code, 0]
    s = 2j * np.pi * freq
    h = -(1 / (r1 * r3 * c * c)) / (s**2 + s / (r2 * c) + 1 / (r3 * r4 * c * c))
    w0 = 1 / (c * math.sqrt(r3 * r4))
    return h, w0 / (2 * math.pi), r2 * c * w0, r4 / r1


def biquad_response(filter_, k, freq, code=4):
    """Response of biquad k alone, from the node voltages of the cascade (BQ1 from its pin)."""
    v = filter_.voltages(freq, code)
    source = v[:, model.PIN] if k == 0 else v[:, model.node(k - 1, "b")]
    return v[:, model.node(k, "b")] / source


def f0_and_q(freq, h):
    """f0 where the phase crosses -270 degrees (an inverting biquad at -90), and Q = |H(f0)| / |H(0)|."""
    phase = np.unwrap(np.angle(h))
    target = round(phase[0] / math.pi) * math.pi - math.pi / 2
    k = np.nonzero(phase < target)[0][0]
    share = (phase[k - 1] - target) / (phase[k - 1] - phase[k])
    f0 = freq[k - 1] * (freq[k] / freq[k - 1]) ** share
    magnitude = np.exp(np.interp(np.log(f0), np.log(freq), np.log(np.abs(h))))
    return f0, magnitude / abs(h[0])


FREQ = np.geomspace(1e6, 2e9, 4001)


# BIQUAD

@pytest.mark.parametrize("k", [0, 1, 2])
def test_ideal_biquad_matches_tow_thomas(k):
    parameters = plain_parameters()
    h = biquad_response(model.Filter(parameters), k, FREQ)
    expected, f0, q, dc = closed_form(parameters, k, FREQ)
    assert np.max(np.abs(h / expected - 1)) < 1e-3
    f0_read, q_read = f0_and_q(FREQ, h)
    assert f0_read == pytest.approx(f0, rel=1e-3)
    assert q_read == pytest.approx(q, rel=1e-3)
    assert abs(h[0]) == pytest.approx(dc, rel=1e-3)


def test_gain_bandwidth_raises_q_the_known_way():
    # Two integrators on single-pole op-amps: 1/Qa ~ 1/Q - 2 w0 / wt, so Q rises. The lossy integrator's three
    # resistors raise its noise gain above that of an ideal integrator, the more so with the gain step's 0 dB
    # branch as R1 at less than a third of R2, so the rise comes out about half as large again.
    gbw = 20e9
    gain = Gain.from_poles(1e6, [gbw / 1e6])
    parameters = plain_parameters()
    _, f0, q, _ = closed_form(parameters, 0, FREQ)
    h = biquad_response(model.Filter(plain_parameters(gain)), 0, FREQ)
    _, q_read = f0_and_q(FREQ, h)
    expected = 1 / (1 / q - 2 * f0 / gbw)
    assert q_read > q
    assert (q_read - q) == pytest.approx(1.5 * (expected - q), rel=0.1)


def test_finite_dc_gain_lowers_the_biquad_gain():
    # At DC, with C2 open, op-amp B's input follows -a, so H = -(R4/R1) / (1 + R4/(A R2) + R4 (1/R1 + 1/R2 + 1/R4)/A^2).
    a = 100.0
    parameters = plain_parameters()
    _, _, _, dc = closed_form(parameters, 1, FREQ)
    h = biquad_response(model.Filter(plain_parameters(Gain((a,), (1.0,)))), 1, FREQ)
    loss = 1 - abs(h[0]) / dc
    r1, r2, r4 = (parameters.resistors[model.BIQUADS[1][n]] for n in ("r1", "r2", "r4"))
    expected = 1 - 1 / (1 + r4 / (a * r2) + r4 * (1 / r1 + 1 / r2 + 1 / r4) / a**2)
    assert loss > 0
    assert loss == pytest.approx(expected, rel=1e-3)


def test_cascade_scales_with_the_bank():
    # With ideal op-amps and no parasitics, every C follows the code, so the response scales as 1/C.
    filter_ = model.Filter(plain_parameters())
    freq = np.geomspace(10e6, 600e6, 50)
    low = filter_.transfer(freq / trim.bank_ratio(0), 0)
    high = filter_.transfer(freq / trim.bank_ratio(7), 7)
    assert np.max(np.abs(low / high - 1)) < 1e-6
    assert filter_.f3db(0) > 1.6 * filter_.f3db(7)


# GAIN FIT

def test_fit_recovers_two_poles_and_dc_gain():
    truth = Gain.from_poles(40.0, [80e6, 3e9])
    freq = np.geomspace(1e6, 1.3e9, 60)
    fitted = model.fit_gain(freq, truth(freq), zeros=0, poles=2)
    assert fitted.dc_gain == pytest.approx(40.0, rel=1e-4)
    poles = sorted(p.real for p in fitted.poles_hz)
    assert poles[0] == pytest.approx(80e6, rel=1e-3)
    assert poles[1] == pytest.approx(3e9, rel=1e-3)
    assert model.fit_error(fitted, freq, truth(freq)) < 1e-4


def test_fit_with_the_product_order_matches_a_two_pole_table():
    truth = Gain.from_poles(30.0, [100e6, 2.5e9])
    freq = np.geomspace(1e6, 1.3e9, 60)
    fitted = model.fit_gain(freq, truth(freq))
    assert fitted.dc_gain == pytest.approx(30.0, rel=1e-3)
    assert model.fit_error(fitted, freq, truth(freq)) < 1e-3


def b3_at_ss_cold_code7():
    table = np.loadtxt(CASES / "insitu/b3_ss_cold_code7.txt", skiprows=1)
    return table[:, 0], table[:, 1] + 1j * table[:, 2]


def test_unstable_fit_falls_back_to_a_stable_order():
    # Op-amp B3's in-situ gain at code 7 at ss_cold, merged extracted views: four zeros and five poles put a
    # doublet in the right half-plane.
    freq, gain = b3_at_ss_cold_code7()
    with pytest.raises(ModelError, match="right-half-plane"):
        model.fit_gain(freq, gain)
    fitted, error = model.fit_gain_stable(freq, gain)
    assert error < 0.01
    assert all(p.real > 0 for p in fitted.poles_hz if abs(p) < freq[-1])
    assert fitted.dc_gain == pytest.approx(abs(gain[0]), rel=0.01)


def test_no_stable_order_fails():
    freq, gain = b3_at_ss_cold_code7()
    with pytest.raises(ModelError, match="no gain fit holds: 4/5 unstable, 1/1 misses"):
        model.fit_gain_stable(freq, gain, orders=((4, 5), (1, 1)))


@pytest.mark.parametrize("spoil", ["nan", "short", "zero"])
def test_fit_rejects_garbled_gain(spoil):
    freq = np.geomspace(1e6, 1e9, 40)
    gain = Gain.from_poles(30.0, [100e6])(freq)
    if spoil == "nan":
        gain[5] = np.nan
    elif spoil == "short":
        freq, gain = freq[:4], gain[:4]
    else:
        gain[3] = 0
    with pytest.raises(ModelError):
        model.fit_gain(freq, gain)


# BLOCK DATA

def block_tables():
    freq = np.geomspace(1e6, 2e9, 40)
    bank = []
    for f in (200e6, 250e6, 300e6):
        row = [f]
        for c in 1e-12 * model_bank_ratio():
            through = 1 / (5 + 1 / (2j * np.pi * f * c))
            driven = through + 2j * np.pi * f * 300e-15
            row += [through.real, through.imag, driven.real, driven.imag]
        bank.append(row)
    bank = np.array(bank)
    passive_row = [1e6]
    for length in model.RPPD_LENGTHS_UM:
        passive_row += [1 / (130.0 * length), 0.0]
    for c in (600e-15, 70e-15):
        passive_row += [0.0, 2 * np.pi * 1e6 * c]
    passives = np.array([passive_row, [2e6] + passive_row[1:], [3e6] + passive_row[1:]])
    gain = Gain.from_poles(40.0, [80e6, 3e9])(freq)
    opened = np.column_stack([freq, gain.real, gain.imag, np.zeros_like(freq), 2 * np.pi * freq * 350e-15,
                              np.zeros_like(freq), 2 * np.pi * freq * 10e-15,
                              np.zeros_like(freq), 2 * np.pi * freq * 100e-15])
    noise = np.column_stack([freq, 2.5e-9 * np.abs(gain)])
    insitu_freq = np.geomspace(1e6, 1.3e9, 60)
    column = Gain.from_poles(30.0, [90e6, 2.5e9])(insitu_freq)
    insitu = np.column_stack([insitu_freq] + [part for _ in model.OPAMPS for part in (column.real, column.imag)])
    gate_freq = np.geomspace(10e6, 1e9, 21)
    gate_columns = [gate_freq]
    for k, name in enumerate(model.GATES):
        on = name.endswith("_on")
        through = (1 / (50.0 + 10 * k) if on else 1e-9) + 2j * np.pi * gate_freq * (30e-15 if on else 8e-15)
        side = 2j * np.pi * gate_freq * 20e-15 * (k + 1)
        gate_columns += [through.real, through.imag, side.real, side.imag]
    blocks = {"bank": bank, "passives": passives, "opamp_noise": noise, "opamp_open": opened,
              "gates": np.column_stack(gate_columns)}
    return blocks, {0: insitu, 7: insitu.copy()}


def test_tables_give_known_parameters():
    blocks, insitu = block_tables()
    parameters = model.parameters_from_tables(blocks, insitu, model.OPAMPS, 27, 1.2)
    assert parameters.resistors[4.33] == pytest.approx(130 * 4.33)
    r, c, g, shunt_c = parameters.bank(7, 270e6)
    assert c == pytest.approx(1e-12 * trim.bank_ratio(7), rel=1e-9)
    assert r == pytest.approx(5.0, rel=1e-9)
    assert shunt_c == pytest.approx(300e-15, rel=1e-9)
    assert g == pytest.approx(0, abs=1e-12)
    assert parameters.opamp_input(250e6)[1] == pytest.approx(350e-15, rel=1e-6)
    assert parameters.tap_on_c == pytest.approx(100e-15, rel=1e-6)
    assert parameters.mim["unit"] == pytest.approx(70e-15)
    assert parameters.noise_density[10] == pytest.approx(2.5e-9, rel=1e-6)
    assert parameters.gains[0]["a1"].dc_gain == pytest.approx(30.0, rel=1e-3)
    assert model.GATES.index("shunt1_on") == 6
    g, c, side_g, side_c = parameters.gates["shunt1_on"]
    assert 1 / g == pytest.approx(110.0, rel=1e-9)
    assert c == pytest.approx(30e-15, rel=1e-9)
    assert side_g == pytest.approx(0, abs=1e-12)
    assert side_c == pytest.approx(140e-15, rel=1e-9)
    assert parameters.gates["series3_off"][1] == pytest.approx(8e-15, rel=1e-9)
    assert model.GATES.index("dummy3_off") == 21
    assert parameters.gates["dummy3_off"][3] == pytest.approx(440e-15, rel=1e-9)


@pytest.mark.parametrize("spoil", ["nan", "short", "columns", "missing", "gate columns", "gate off", "dummy off"])
def test_tables_reject_garbled_or_missing_data(spoil):
    blocks, insitu = block_tables()
    if spoil == "gate columns":
        blocks["gates"] = blocks["gates"][:, :-4]
    elif spoil == "gate off":
        blocks["gates"][:, 1] = 0  # series0_on conducts nothing
    elif spoil == "dummy off":
        blocks["gates"][:, 1 + 4 * model.GATES.index("dummy2_on")] = 0
    elif spoil == "nan":
        blocks["bank"][1, 3] = np.nan
    elif spoil == "short":
        blocks["opamp_open"] = blocks["opamp_open"][:1]
    elif spoil == "columns":
        insitu[7] = insitu[7][:, :-2]
    else:
        del blocks["passives"]
    with pytest.raises((ModelError, KeyError)):
        model.parameters_from_tables(blocks, insitu, model.OPAMPS, 27, 1.2)


def test_saved_parameters_round_trip_and_reject_garbling():
    blocks, insitu = block_tables()
    parameters = model.parameters_from_tables(blocks, insitu, model.OPAMPS, 27, 1.2)
    data = json.loads(json.dumps(parameters.to_json()))
    again = model.Parameters.from_json(data)
    assert model.Filter(again).f3db(3) == pytest.approx(model.Filter(parameters).f3db(3), rel=1e-9)
    del data["bank_c_f"]
    with pytest.raises(ModelError):
        model.Parameters.from_json(data)
    data = json.loads(json.dumps(parameters.to_json()))
    data["input_c_f"][3] = float("nan")
    with pytest.raises(ModelError):
        model.Parameters.from_json(data)
    data = json.loads(json.dumps(parameters.to_json()))
    del data["gates"]["shunt2_off"]
    with pytest.raises(ModelError):
        model.Parameters.from_json(data)


# NOISE

def test_resistor_noise_known_answer_near_dc():
    # Ideal op-amps and no op-amp noise. Near DC a current into x reaches the biquad's output through R4, and one
    # into y through R4 R3 / R2. BQ1's R1 is the on branch of the gain step, whose off branches end on ground
    # through their shunts. A current into the pin reaches x in the share G1 / G of the pin's conductance G, so
    # only 1 - G1 / G of R1's own current reaches x. Each pair counts twice, and later biquads scale it by their
    # DC gain R4 / R1.
    parameters = replace(plain_parameters(), noise_density=np.array([1e-30, 1e-30]))
    density = model.Filter(parameters).output_noise(np.array([1e5]), 4)[0]
    kt4 = 4 * model.BOLTZMANN * (27 + 273.15)
    branches = [1 / parameters.resistors[branch["r"]] for branch in model.GAIN_STEP]
    pin = 1 / model.SOURCE_R + sum(branches)
    expected, gain = 0.0, 1.0
    for k in (2, 1, 0):
        r1, r2, r3, r4 = (parameters.resistors[model.BIQUADS[k][n]] for n in ("r1", "r2", "r3", "r4"))
        share = 1 - branches[0] / pin if k == 0 else 1.0
        stage = (r4 * share) ** 2 / r1 + r4**2 / r2 + r4**2 / r4 + (r4 * r3 / r2) ** 2 / r3
        if k == 0:
            stage += sum(branch * (r4 * branches[0] / pin) ** 2 for branch in branches[1:])
        expected += 2 * kt4 * stage * gain**2
        gain *= r4 / r1
    assert density**2 == pytest.approx(expected, rel=1e-3)


def test_opamp_noise_scales_the_output_noise():
    quiet = model.Filter(replace(plain_parameters(), noise_density=np.array([1e-30, 1e-30])))
    loud = model.Filter(plain_parameters())
    freq = np.array([50e6])
    assert loud.output_noise(freq, 4)[0] > 1.3 * quiet.output_noise(freq, 4)[0]


# TRIM AND RESIDUAL

@pytest.fixture
def plain_step(monkeypatch):
    """The plain cascade's own 0 dB ratio of BQ1 to its pin at 20 MHz, for the tester's step check."""
    reading = model.Filter(plain_parameters(names=model.BQ1_OPAMPS)).reading(4)
    monkeypatch.setattr(trim, "BQ1_RATIO_0DB", reading.bq1_lo / reading.input_lo)


def test_residual_of_identical_draws_is_zero(plain_step):
    filter_ = model.Filter(plain_parameters())
    values = model.trimmed_f3db(filter_, filter_, [model.NO_MISMATCH] * 5)
    assert model.residual_sigma_pct(values) == pytest.approx(0, abs=1e-9)


def test_residual_sigma_known_answer_in_both_orders():
    values = [245e6, 255e6]
    sigma = 100 * np.std([245 / 250 - 1, 255 / 250 - 1], ddof=1)
    assert model.residual_sigma_pct(values) == pytest.approx(sigma)
    assert model.residual_sigma_pct(values[::-1]) == pytest.approx(sigma)
    assert sigma == pytest.approx(2.828427, rel=1e-6)


@pytest.mark.parametrize("values", [[], [250e6], [250e6, float("nan")], [250e6, -1.0]])
def test_residual_rejects_missing_or_garbled_values(values):
    with pytest.raises(ModelError):
        model.residual_sigma_pct(values)


def test_mismatch_draws_follow_the_kit_figures():
    rng = np.random.default_rng(7)
    parameters = plain_parameters()
    draws = [model.draw_mismatch(rng, parameters) for _ in range(4000)]
    spread = np.std([d.resistors[0, 2] for d in draws])
    assert spread == pytest.approx(model.rppd_sigma(model.BIQUADS[0]["r3"]) / math.sqrt(2), rel=0.05)
    assert model.rppd_sigma(3.05) == pytest.approx(0.00710, rel=0.01)
    assert model.cmim_sigma(6.71, 6.71) == pytest.approx(0.00149, rel=0.01)


def test_tester_on_the_model_picks_the_code_nearest_the_target(plain_step):
    filter_ = model.Filter(plain_parameters(names=model.BQ1_OPAMPS))
    result = trim.trim(filter_.reading, trim.TARGET_F0)
    f0 = {code: trim.estimate_f0(filter_.reading(code)) for code in range(8)}
    assert result.code == min(f0, key=lambda k: abs(f0[k] - trim.TARGET_F0))
    with pytest.raises(ModelError):
        filter_.f3db(result.code)


# DRAWN BIQUAD 1

EXTRACTED = """* cells
.subckt lpf_capbank out vg t0 t1 t2 vdd vss
Cwvgout vg out 8f
.ends lpf_capbank
.subckt lpf_biquad1 inp inn aop aon anp ann bop bon outp outn t0 t1 t2 vcm vbn vdd vss
X1 xan anp cap_cmim l=19.47u w=20.48u
Cw0 anp xan 1.2e-14
Cw1 xap ann 10f
Cw2 anp xan 2f
Cw3 xbn outp 9.0e-15
Cw4 outn xbp 11f
Cw5 xan vss 30f
.ends lpf_biquad1
"""


def test_extracted_coupling_known_answer():
    c1, c2 = model.bq1_coupling(EXTRACTED)
    assert c1 == pytest.approx(12e-15 - 8e-15, rel=1e-9)  # (14 + 10) / 2 less the bank's 8 fF
    assert c2 == pytest.approx(10e-15 - 8e-15, rel=1e-9)


def test_schematic_biquad_adds_no_coupling():
    schematic = EXTRACTED.replace("X1 xan anp cap_cmim l=19.47u w=20.48u", "xc1p anp xan t0 t1 t2 vdd vss lpf_capbank")
    assert model.bq1_coupling(schematic) == (0.0, 0.0)


@pytest.mark.parametrize("spoil", ["value", "bank", "biquad"])
def test_coupling_rejects_garbled_netlists(spoil):
    text = {"value": EXTRACTED.replace("1.2e-14", "twelve"),
            "bank": EXTRACTED.replace("Cwvgout vg out 8f", ""),
            "biquad": EXTRACTED.replace(".subckt lpf_biquad1", ".subckt lpf_other")}[spoil]
    with pytest.raises(ModelError):
        model.bq1_coupling(text)


def test_spice_numbers():
    assert model.spice_number("8f") == pytest.approx(8e-15)
    assert model.spice_number("1.5meg") == pytest.approx(1.5e6)
    assert model.spice_number("3.1e-16") == pytest.approx(3.1e-16)
    with pytest.raises(ModelError):
        model.spice_number("f8")


# RECORDS

def records_script():
    path = Path(__file__).parent.parent / "scripts" / "model_records.py"
    spec = importlib.util.spec_from_file_location("model_records", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_records_read_saved_parameters_and_reject_missing_or_wrong_ones(tmp_path):
    records = records_script()
    blocks, insitu = block_tables()
    parameters = model.parameters_from_tables(blocks, insitu, model.OPAMPS, 27, 1.2).to_json()
    (tmp_path / "tt").mkdir()
    (tmp_path / "tt" / "model_parameters.json").write_text(
        json.dumps({"corner": "tt", "tester": parameters, "corner_run": parameters}))
    at_tester, at_corner = records.load(tmp_path, "tt")
    assert at_corner.bank_c[3, 0] == pytest.approx(1e-12 * trim.bank_ratio(3), rel=1e-9)
    with pytest.raises(ModelError):
        records.load(tmp_path, "ss_hot")
    (tmp_path / "tt" / "model_parameters.json").write_text(json.dumps({"corner": "ff_cold"}))
    with pytest.raises(ModelError):
        records.load(tmp_path, "tt")
    (tmp_path / "tt" / "model_parameters.json").write_text("{garbled")
    with pytest.raises(ModelError):
        records.load(tmp_path, "tt")


# SCHEMATICS

def test_model_sizes_follow_the_schematics():
    root = Path(__file__).parent.parent
    for k, biquad in enumerate(model.BIQUADS):
        text = (root / "spice" / f"lpf_biquad{k + 1}.spice").read_text()
        for name, length in biquad.items():
            if k == 0 and name == "r1":
                assert length == model.GAIN_STEP[0]["r"]
                continue
            for side in "pn":
                found = re.search(rf"^x{name}{side} .* rppd w=(\S+)u l=(\S+)u", text, re.M)
                assert found, f"x{name}{side} in lpf_biquad{k + 1}"
                assert float(found.group(1)) == model.RPPD_WIDTH_UM
                assert float(found.group(2)) == length
    bank = (root / "spice" / "lpf_capbank.spice").read_text()
    fixed = re.search(r"^xcfix .* cap_cmim w=(\S+)u l=(\S+)u", bank, re.M)
    assert (float(fixed.group(1)), float(fixed.group(2))) == model.MIM_UNITS["fixed"]
    for bit, units in enumerate(model.UNITS_PER_BIT):
        sizes = re.findall(rf"^xc{bit}\w* x{bit} out cap_cmim w=(\S+)u l=(\S+)u", bank, re.M)
        assert [(float(w), float(l)) for w, l in sizes] == [model.MIM_UNITS["unit"]] * units


def gain_step_device(text, name, nodes):
    """Sizes of one gain-step MOS of the schematic, with its nodes and model checked."""
    found = re.search(rf"^{name} {nodes} (sg13_lv_[np]mos) (.*?)\s*(;.*)?$", text, re.M)
    assert found, f"{name} on {nodes} in lpf_gainstep"
    return found.group(1), found.group(2)


def test_model_gain_step_follows_its_schematic():
    text = (Path(__file__).parent.parent / "spice" / "lpf_gainstep.spice").read_text()
    assert len(re.findall(r"^xr\d[pn] ", text, re.M)) == 2 * len(model.GAIN_STEP)
    assert len(re.findall(r"^xd\d[pn] ", text, re.M)) == 2 * len(model.DUMMIES)
    mos = re.findall(r"^x\w+ .* sg13_lv_[np]mos ", text, re.M)
    assert len(mos) == 6 * len(model.GAIN_STEP) + 2 * len(model.DUMMIES)
    for k, branch in enumerate(model.GAIN_STEP):
        for side in "pn":
            found = re.search(rf"^xr{k}{side} inp? i{k}{side} vss rppd w=(\S+)u l=(\S+)u", text.replace("inn", "inp"), re.M)
            assert found, f"xr{k}{side} in lpf_gainstep"
            assert (float(found.group(1)), float(found.group(2))) == (model.RPPD_WIDTH_UM, branch["r"])
            pmos, nmos = branch["series"]
            assert gain_step_device(text, f"xs{k}{side}", f"vg{side} g{k}b i{k}{side} vdd") == ("sg13_lv_pmos", pmos)
            assert gain_step_device(text, f"xs{k}{side}_n", f"vg{side} g{k} i{k}{side} vss") == ("sg13_lv_nmos", nmos)
        pmos, nmos = branch["shunt"]
        assert gain_step_device(text, f"xh{k}", f"i{k}p g{k} i{k}n vdd") == ("sg13_lv_pmos", pmos)
        assert gain_step_device(text, f"xh{k}_n", f"i{k}p g{k}b i{k}n vss") == ("sg13_lv_nmos", nmos)
        wire = re.findall(rf"^Cwi{k}[pn] i{k}[pn] vss (\S+)$", text, re.M)
        assert [model.spice_number(c) for c in wire] == pytest.approx([model.BRANCH_WIRE_C[k]] * 2, rel=1e-9)
    for k, dummy in model.DUMMIES.items():
        for side in "pn":
            found = re.search(rf"^xd{k}{side} vg{side} d{k}{side} vss rppd w=(\S+)u l=(\S+)u", text, re.M)
            assert found, f"xd{k}{side} in lpf_gainstep"
            assert (float(found.group(1)), float(found.group(2))) == (model.RPPD_WIDTH_UM, dummy["r"])
        pmos, nmos = dummy["gate"]
        assert gain_step_device(text, f"xd{k}", f"d{k}p g{k}b d{k}n vdd") == ("sg13_lv_pmos", pmos)
        assert gain_step_device(text, f"xd{k}_n", f"d{k}p g{k} d{k}n vss") == ("sg13_lv_nmos", nmos)


def model_bench():
    return load("benches/model.py", "model_bench")


def test_block_run_drives_each_gate_as_a_pair():
    # Both devices of a gate share its drain and source, and both conduct or neither does.
    deck = model_bench().block_circuit(1.2)
    for name in model.GATES:
        pmos, nmos = model.gate_sizes(name.split("_")[0])
        on = name.endswith("_on")
        assert f"xg{name} gd{name} {0 if on else 'vdd'} gs{name} vdd sg13_lv_pmos {pmos}" in deck.splitlines()
        assert f"xg{name}_n gd{name} {'vdd' if on else 0} gs{name} 0 sg13_lv_nmos {nmos}" in deck.splitlines()
    assert len(re.findall(r"^xg\w+ ", deck, re.M)) == 2 * len(model.GATES)
    assert model.gate_sizes("dummy2") == model.DUMMIES[2]["gate"]
    assert model.gate_sizes("shunt3") == model.GAIN_STEP[3]["shunt"]
    for wrong in ("dummy0", "series4", "shunt"):
        with pytest.raises(ModelError):
            model.gate_sizes(wrong)


def test_step_sweeps_set_both_gain_pins_for_every_operating_point():
    lines = model_bench().step_control(1.08).splitlines()
    for step in model.STEPS:
        sweep = lines.index(f"wrdata step{step}.txt h")
        before = lines[sweep - 4:sweep - 2]
        levels = [1.08 * (step & 1), 1.08 * (step >> 1)]
        assert before == [f"alter vgain{pin} dc={level}" for pin, level in enumerate(levels)]
        assert lines[sweep - 2] == "ac lin 3 10000000.0 30000000.0"


def test_gain_bits_hold_a_dc_alter_under_a_transient_op():
    # Where Newton fails (ss_cold) the operating point comes from a transient op, which takes every source at
    # time zero: the bits' own sources carry no time function, so their altered dc values hold.
    fixture = (Path(__file__).parent.parent / "benches" / "lpf_fixture.spice").read_text().splitlines()
    for pin in (0, 1):
        source = [line for line in fixture if line.split()[:1] == [f"vgain{pin}"]]
        assert source == [f"vgain{pin} dgain{pin} 0 dc {{k{pin}*vdd}}"]


# GAIN STEP

def pin_share(series, shunts, on):
    """Current into x for a unit current into the pin: every branch loads the pin, the on one through its series
    gate to x and the off ones through half their shunt."""
    resistors = plain_resistors()
    loads = [1 / (resistors[branch["r"]] + (series[k] if k == on else shunts[k] / 2))
             for k, branch in enumerate(model.GAIN_STEP)]
    return loads[on] / (1 / model.SOURCE_R + sum(loads))


def test_ideal_gain_step_known_answer():
    # With ideal op-amps x is a virtual ground, so each step scales the whole response by its branch's share of
    # the pin's current. Gates of a micro-ohm leave the branches' plain resistor ratios.
    filter_ = model.Filter(plain_parameters())
    lengths = [branch["r"] for branch in model.GAIN_STEP]
    expected = [20 * math.log10(lengths[0] / length) + 4 * k for k, length in enumerate(lengths)][1:]
    assert filter_.step_errors_db(4) == pytest.approx(expected, abs=1e-4)
    assert expected[2] == pytest.approx(-0.986, abs=1e-3)


def test_gain_step_gates_known_answer():
    series = [60.0, 90.0, 150.0, 240.0]
    shunts = [30.0, 50.0, 80.0, 120.0]
    parameters = replace(plain_parameters(), gates=ideal_gates(series, shunts))
    errors = model.Filter(parameters).step_errors_db(2, f=50e6)
    shares = [pin_share(series, shunts, k) for k in model.STEPS]
    expected = [20 * math.log10(shares[k] / shares[0]) + 4 * k for k in model.STEPS][1:]
    assert errors == pytest.approx(expected, abs=1e-4)
    # the shunt reaches ground at twice its conductance, so counting it once moves every step
    once = [pin_share(series, [2 * s for s in shunts], k) for k in model.STEPS]
    assert max(abs(20 * math.log10(once[k] / once[0]) + 4 * k - e) for k, e in zip(range(1, 4), expected)) > 0.01


def test_model_rejects_an_unknown_step():
    filter_ = model.Filter(plain_parameters())
    with pytest.raises(ModelError):
        filter_.transfer(np.array([20e6]), 4, step=4)
    with pytest.raises(ModelError):
        filter_.voltages(np.array([20e6]), 4, step=-1)


def test_dummies_hold_the_source_resistance_of_op_amp_a1(monkeypatch):
    # Dummy k is sized here to give x at step k the conductance that the source network gives it at 0 dB. x then
    # sees the same admittance in every step, so on a slow op-amp each step is its branch's resistor ratio at every
    # frequency. Dummies that miss (too weak, or their gates at half the resistance) let the step shape BQ1. The
    # branches' wire loads differ, so they are taken out here.
    monkeypatch.setattr(model, "BRANCH_WIRE_C", (0.0,) * len(model.GAIN_STEP))
    resistors = plain_resistors()
    branches = [resistors[branch["r"]] for branch in model.GAIN_STEP]

    def source_g(step):
        pin = 1 / model.SOURCE_R + sum(1 / r for k, r in enumerate(branches) if k != step)
        return 1 / (branches[step] + 1 / pin)

    gates = [2 * (1 / (source_g(0) - source_g(k)) - resistors[dummy["r"]]) for k, dummy in model.DUMMIES.items()]
    assert min(gates) > 10
    freq = np.geomspace(10e6, 600e6, 40)
    expected = [branches[0] / r for r in branches[1:]]
    spreads = []
    for dummy_on in (gates, [1e3] * 3, [g / 2 for g in gates]):
        parameters = replace(plain_parameters(Gain.from_poles(1e4, [5e5]), names=model.BQ1_OPAMPS),
                             gates=ideal_gates(dummy_on=dummy_on))
        filter_ = model.Filter(parameters)
        bq1 = [filter_.voltages(freq, 4, step=step)[:, model.node(0, "b")] for step in model.STEPS]
        spreads.append(max(np.max(np.abs(h / bq1[0] / share - 1)) for h, share in zip(bq1[1:], expected)))
    assert spreads[0] < 1e-7
    assert min(spreads[1:]) > 1e-3
