import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from lpf.bench import SimulationError
from lpf.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("stability", ROOT / "benches/stability.py")
stability = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(stability)

FREQ = np.logspace(6, math.log10(30e9), 180)


# DECKS

def subckt_ports(path, name):
    text = (ROOT / path).read_text().replace("\n+", " ")
    line = next(line for line in text.splitlines() if line.startswith(f".subckt {name} "))
    return line.split()[2:]


def test_probed_core_fills_every_port_of_lpf_core():
    instance = stability.probed_core().splitlines()
    words = " ".join([instance[0], instance[1].lstrip("+")]).split()
    ports = subckt_ports("spice/lpf_core.spice", "lpf_core")
    assert words[-1] == "lpf_core" and len(words) - 2 == len(ports)
    # each op-amp output port faces its probe's op-amp side, each network port the probe's other side
    for word, port in zip(words[1:-1], ports):
        if port.startswith(("a", "b")) and "o_" in port:
            assert word.startswith(("op_", "on_"))
        if port.startswith(("a", "b")) and "n_" in port and "o_" not in port:
            assert word.startswith(("np_", "nn_"))


def test_probe_control_drives_only_its_biquad():
    control = stability.probe_control(7, 2)
    for amp in ("a2", "b2"):
        for phase in ("180", "0"):
            assert f"wrdata loop-7-{amp}-{phase}-v.txt" in control
            assert f"wrdata loop-7-{amp}-{phase}-i.txt" in control
    assert "vpp_a1" not in control and "vpp_b3" not in control
    assert control.index("acmag = 1") > control.index("alter vs1n acmag = 0")


# MARGINS

def loop_files(folder, worst=None, worst_margin=30.0):
    """Probe readings of a gm-loop at every code, op-amp and mode, with one pair given a lower margin."""
    s = 2j * np.pi * FREQ
    for code in stability.CODES:
        for amp in stability.AMPS:
            for phase, common_mode in stability.PHASES.items():
                second_pole = 2.0e9 if (code, amp, common_mode) == worst else 20e9
                t = 100 / ((1 + s / (2 * np.pi * 20e6)) * (1 + s / (2 * np.pi * second_pole)))
                gm, r_out, r_net = t * 2e-3, 1e3, 1e3
                v_net1 = 1 / (-1 - r_net * (gm + 1 / r_out))
                v_out1 = 1 + v_net1
                i_net2 = (1 / r_net) / (1 / r_net + 1 / r_out + gm)
                other = 1 if common_mode else -1
                write(folder / f"loop-{code}-{amp}-{phase}-v.txt", v_out1, other * v_out1)
                write(folder / f"loop-{code}-{amp}-{phase}-i.txt", i_net2, other * i_net2)


def write(path, positive, negative):
    rows = [" frequency p p n n"] + [f" {f:.9e} {p.real:.9e} {p.imag:.9e} {n.real:.9e} {n.imag:.9e}"
                                       for f, p, n in zip(FREQ, positive, negative)]
    path.write_text("\n".join(rows) + "\n")


def expected_margin(second_pole):
    f = np.logspace(6, 11, 400001)
    s = 2j * np.pi * f
    t = 100 / ((1 + s / (2 * np.pi * 20e6)) * (1 + s / (2 * np.pi * second_pole)))
    return 180 + math.degrees(np.angle(t[np.argmin(np.abs(np.abs(t) - 1))]))


@pytest.mark.parametrize("worst", [(0, "a1", False), (7, "b3", True), (7, "a2", False), (0, "b2", True)])
def test_margins_take_the_worst_pair_of_each_mode(tmp_path, worst, capsys):
    loop_files(tmp_path, worst)
    found = stability.margins(tmp_path)
    assert len(found) == 2 * 6 * 2
    stability.report(tmp_path, found)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    low, high = expected_margin(2.0e9), expected_margin(20e9)
    assert low < high - 20
    mode, other = ("pm_cm_deg", "pm_diff_deg") if worst[2] else ("pm_diff_deg", "pm_cm_deg")
    assert float(printed[mode]) == pytest.approx(low, abs=1.0)
    assert float(printed[other]) == pytest.approx(high, abs=1.0)
    assert f"code {worst[0]} {worst[1]}" in (tmp_path / "margins.txt").read_text()


def test_margins_fail_on_a_missing_run(tmp_path):
    loop_files(tmp_path)
    (tmp_path / "loop-7-b2-0-i.txt").unlink()
    with pytest.raises(SimulationError):
        stability.margins(tmp_path)


def test_margins_fail_on_unequal_sweeps(tmp_path):
    loop_files(tmp_path)
    path = tmp_path / "loop-0-a3-180-i.txt"
    path.write_text(path.read_text().replace(f"{FREQ[5]:.9e}", f"{FREQ[5] * 1.01:.9e}", 1))
    with pytest.raises(SimulationError):
        stability.margins(tmp_path)


def test_margins_fail_on_a_dead_probe(tmp_path):
    loop_files(tmp_path)
    path = tmp_path / "loop-0-b1-180-v.txt"
    rows = path.read_text().splitlines()
    path.write_text("\n".join(rows[:1] + [" ".join([row.split()[0]] + ["0"] * 4) for row in rows[1:]]) + "\n")
    with pytest.raises(MeasureError):
        stability.margins(tmp_path)
