import numpy as np
import pytest

from bench_module import load
from lpf.bench import SimulationError


def tones():
    return load("benches/tones.py", "tones")


TIME = np.linspace(0, 10e-9, 101)
SWING = 0.2 * np.sin(2 * np.pi * 1e8 * TIME)


def nodes(**levels):
    volts = {"0": np.zeros_like(TIME), "vdd": np.full_like(TIME, 1.08)}
    volts.update({name: np.asarray(level) + np.zeros_like(TIME) for name, level in levels.items()})
    return volts


def test_off_pmos_known_answer():
    # An off PMOS, gate at its well, a terminal swinging 0.2 V about 0.98 V: 0.1 V of V_SG and of forward bias.
    gates = [("xs", "d", "vdd", "s", "vdd", "sg13_lv_pmos")]
    turn_on, forward = tones().off_gate_extremes(gates, nodes(d=0.98 + SWING, s=0.7))
    assert turn_on == pytest.approx(0.1, abs=2e-3)
    assert forward == pytest.approx(0.1, abs=2e-3)


def test_off_nmos_known_answer_with_the_sign_of_its_type():
    # An off NMOS, gate at ground, a terminal dipping to -0.05 V: 0.05 V of V_GS and of forward bias.
    gates = [("xn", "d", "0", "s", "0", "sg13_lv_nmos")]
    turn_on, forward = tones().off_gate_extremes(gates, nodes(d=0.15 + SWING, s=0.7))
    assert turn_on == pytest.approx(0.05, abs=2e-3)
    assert forward == pytest.approx(0.05, abs=2e-3)


def test_on_gates_count_for_forward_bias_only():
    on_pmos = ("xon", "a", "0", "b", "vdd", "sg13_lv_pmos")
    off_pmos = ("xoff", "c", "vdd", "e", "vdd", "sg13_lv_pmos")
    volts = nodes(a=1.18, b=0.7, c=0.5, e=0.6)
    for gates in ([on_pmos, off_pmos], [off_pmos, on_pmos]):
        turn_on, forward = tones().off_gate_extremes(gates, volts)
        assert turn_on == pytest.approx(0.6 - 1.08)
        assert forward == pytest.approx(0.1)


def test_no_off_gate_or_a_missing_node_fails():
    bench = tones()
    with pytest.raises(SimulationError):
        bench.off_gate_extremes([("xon", "a", "0", "b", "vdd", "sg13_lv_pmos")], nodes(a=0.7, b=0.7))
    with pytest.raises(KeyError):
        bench.off_gate_extremes([("xoff", "a", "vdd", "b", "vdd", "sg13_lv_pmos")], nodes(a=0.7))
