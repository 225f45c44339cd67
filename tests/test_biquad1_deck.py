import math
import re
import subprocess
from pathlib import Path

import pytest
from test_decks import figure

ROOT = Path(__file__).resolve().parent.parent
PINS = "inp inn aop aon anp ann bop bon outp outn t0 t1 t2 vcm vbn vdd vss"
GAIN_PINS = PINS.replace("t2 ", "t2 g0 g1 g2 g3 g0b g1b g2b g3b ")

# Ideal stand-ins for the cells the deck includes: biquad 1 as a differential gain of one half, biquad 2 and
# the bias block as light loads and sources.
STUBS = f"""
.subckt lpf_biquad1 {GAIN_PINS}
eoutp outp vss inp inn 0.25
eoutn outn vss inn inp 0.25
{chr(10).join(f"r{pin} {pin} vss 1g" for pin in GAIN_PINS.split() if pin not in ("outp", "outn", "vss"))}
.ends lpf_biquad1
.subckt lpf_biquad2 {PINS}
{chr(10).join(f"r{pin} {pin} vss 1g" for pin in PINS.split() if pin != "vss")}
.ends lpf_biquad2
.subckt lpf_bias iref vbn vcm vdd vss
vstubcm vcm vss dc 0.65
vstubbn vbn vss dc 0.5
riref iref vss 1k
.ends lpf_bias
"""


def run_deck(tmp_path, stubs, edit=lambda deck: deck):
    deck = edit((ROOT / "benches" / "biquad1.sp").read_text())
    assert ".include spice/lpf_biquad2.spice" in deck
    deck = re.sub(r"^\.include .*\n", "", deck, flags=re.M)
    title, body = deck.split("\n", 1)
    (tmp_path / "stubs.spice").write_text(stubs)
    (tmp_path / "deck.sp").write_text(f"{title}\n.temp 27\n.param vdd=1.2\n.include stubs.spice\n{body}")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    return done.stdout + done.stderr


def source_pole_db(hz):
    """The mixer's 200 ohm and 200 fF on each side, into an open input."""
    x = 2 * math.pi * hz * 200 * 200e-15
    return -10 * math.log10(1 + x * x)


def test_gain_reads_half_the_source_with_its_pole(tmp_path):
    log = run_deck(tmp_path, STUBS)
    assert figure(log, "gain20_db") == pytest.approx(20 * math.log10(0.5) + source_pole_db(20e6), abs=0.01)
    assert figure(log, "gain500_db") == pytest.approx(20 * math.log10(0.5) + source_pole_db(500e6), abs=0.01)


def test_gain_follows_the_stub_both_ways(tmp_path):
    double = STUBS.replace("inp inn 0.25", "inp inn 1.0").replace("inn inp 0.25", "inn inp 1.0")
    log = run_deck(tmp_path, double)
    assert figure(log, "gain20_db") == pytest.approx(20 * math.log10(2.0) + source_pole_db(20e6), abs=0.01)


def test_deck_fails_on_a_cell_without_its_pins(tmp_path):
    log = run_deck(tmp_path, STUBS.replace(f".subckt lpf_biquad1 {GAIN_PINS}", ".subckt lpf_biquad1 inp inn aop aon"))
    assert re.search(r"^Error", log, re.M | re.I)


def test_measure_fails_off_the_sweep(tmp_path):
    log = run_deck(tmp_path, STUBS, edit=lambda deck: deck.replace("ac dec 40 10meg 1g", "ac dec 40 10meg 400meg"))
    # ngspice reports the failed measurement, and signoff voids a run that shows one
    assert re.search(r"gain500.*fail|fail.*gain500", log, re.I)
