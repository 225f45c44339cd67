import numpy as np
import pytest

from bench_module import load
from lpf.bench import SimulationError


def gainstep():
    return load("benches/gainstep.py", "gainstep")


def test_step_bits_follow_the_gain_pins():
    from lpf import bench
    assert [bench.step_bits(step) for step in range(4)] == [
        {"k0": 0, "k1": 0}, {"k0": 1, "k1": 0}, {"k0": 0, "k1": 1}, {"k0": 1, "k1": 1}]
    for step in (4, -1, "1"):
        with pytest.raises(SimulationError):
            bench.step_bits(step)


def test_sweeps_step_the_pins_at_the_corner_supply():
    control = gainstep().sweep_control(1.08)
    assert control.count("ac dec 100 1e6 2e9") == 4
    assert "alter vgain0 dc=1.08\nalter vgain1 dc=1.08" in control
    assert control.index("wrdata response_step2.txt") < control.index("alter vgain0 dc=1.08\nalter vgain1 dc=1.08")


def test_steps_on_different_sweeps_fail():
    bench = gainstep()
    freq = np.geomspace(1e6, 2e9, 10)
    h = np.ones(10, dtype=complex)
    freq_out, steps = bench.same_sweep([(freq, h), (freq.copy(), 2 * h)])
    assert steps[1].tolist() == [2.0] * 10
    with pytest.raises(SimulationError):
        bench.same_sweep([(freq, h), (freq * 1.01, h)])
    with pytest.raises(SimulationError):
        bench.same_sweep([(freq, h), (freq[:-1], h[:-1])])


def test_response_table_round_trip(tmp_path):
    bench = gainstep()
    freq = np.geomspace(1e6, 2e9, 5)
    steps = [np.full(5, 10 ** (-step / 5)) for step in range(4)]
    bench.write_table(tmp_path / "table.txt", freq, steps)
    lines = (tmp_path / "table.txt").read_text().splitlines()
    assert lines[0].split() == ["frequency_hz", "h_step0", "h_step1", "h_step2", "h_step3"]
    table = np.loadtxt(tmp_path / "table.txt", skiprows=1)
    assert table[:, 0] == pytest.approx(freq, rel=1e-6)
    assert table[2, 1:] == pytest.approx([1, 0.6310, 0.3981, 0.2512], rel=1e-3)
