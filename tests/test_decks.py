import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
NODES = ("a1p", "a1n", "b1p", "b1n", "a2p", "a2n", "b2p", "b2n", "a3p", "a3n")

def stub_top(levels, supply_ma=0.0, vcm=0.65):
    """An lpf_top of ideal sources that holds each named op-amp output at a set voltage."""
    lines = [".subckt lpf_top vdd vss inp inn outp outn vcm iref trim0 trim1 trim2 tsel0 tsel1 gain0 gain1 tbus",
             f"vstubcm vcm 0 dc {vcm}", f"istub vdd 0 dc {supply_ma}m"]
    for node in NODES + ("outp", "outn"):
        lines.append(f"vstub{node} {node} 0 dc {levels.get(node, vcm)}")
    lines.append(".ends lpf_top")
    return "\n".join(lines)


def run_deck(tmp_path, name, stub):
    deck = (ROOT / "benches" / f"{name}.sp").read_text()
    levels = ".include benches/lpf_levels.spice"
    assert levels in deck
    (tmp_path / "stub.spice").write_text(stub)
    deck = deck.replace(levels, f".temp 27\n.param vdd=1.2\n.include {tmp_path / 'stub.spice'}\n"
                                f".include {ROOT / 'benches/lpf_fixture.spice'}")
    (tmp_path / "deck.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    return done.stdout + done.stderr


def figure(log, name):
    values = re.findall(rf"^{name} = (\S+)$", log, re.M)
    assert len(values) == 1, log[-2000:]
    return float(values[0])


def test_supply_reads_the_drawn_current(tmp_path):
    assert figure(run_deck(tmp_path, "supply", stub_top({}, supply_ma=36.0)), "idd_ma") == pytest.approx(36.0, rel=1e-3)


@pytest.mark.parametrize("worst, other", [("a1p", "b3"), ("outp", "a1")])
def test_startup_takes_the_worst_op_amp_in_either_order(tmp_path, worst, other):
    levels = {worst: 0.65 + 0.060}
    levels.update({f"{other}p": 0.65 + 0.010} if other != "b3" else {"outp": 0.65 + 0.010})
    log = run_deck(tmp_path, "startup", stub_top(levels))
    # one side 60 mV high: 30 mV of common-mode error and 60 mV of differential output
    assert figure(log, "cm_error_mv") == pytest.approx(30.0, rel=1e-3)
    assert figure(log, "out_diff_mv") == pytest.approx(60.0, rel=1e-3)


def test_startup_fails_on_a_missing_node(tmp_path):
    log = run_deck(tmp_path, "startup", stub_top({}).replace("vstuba2p a2p 0", "vstuba2p a2q 0"))
    # ngspice reports the error, and signoff voids a run that shows one
    assert re.search(r"^Error: .*xdut\.a2p", log, re.M)


def test_offset_reads_the_output_difference(tmp_path):
    log = run_deck(tmp_path, "offset", stub_top({"outp": 0.65 - 0.004}))
    assert figure(log, "out_offset_mv") == pytest.approx(4.0, rel=1e-3)
