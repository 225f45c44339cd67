import re
import subprocess
from pathlib import Path

import pytest
from test_decks import figure

ROOT = Path(__file__).resolve().parent.parent
PINS = "inp inn aop aon anp ann bop bon outp outn t0 t1 t2 vcm vbn vdd vss"
GAIN_PINS = PINS.replace("t2 ", "t2 g0 g1 g2 g3 g0b g1b g2b g3b ")
TESTBUS_PINS = ("inp inn bq1p bq1n outp outn sel_in sel_in_b sel_bq1 sel_bq1_b sel_out sel_out_b fol_en fol_en_b "
                "vbn tbus vdd vss")


def light(pins):
    return "\n".join(f"r{pin} {pin} vss 1g" for pin in pins.split() if pin != "vss")


def source(name):
    """A biquad that drives its output through 100 ohm, a half gain each side."""
    pins = GAIN_PINS if name == "lpf_biquad1" else PINS
    return f"""
.subckt {name} {pins}
esp sp vss inp inn 0.5
esn sn vss inn inp 0.5
rsp sp outp 100
rsn sn outn 100
{light(pins.replace("outp outn ", ""))}
.ends {name}
"""


def block(name, gain):
    """The block under test: 1 kohm into each input, a differential gain of 2 * gain."""
    return f"""
.subckt {name} {PINS}
rinp inp vss 1k
rinn inn vss 1k
eoutp outp vss inp inn {gain}
eoutn outn vss inn inp {gain}
{light(PINS.replace("inp inn ", "").replace("outp outn ", ""))}
.ends {name}
"""


def load(name):
    return f"\n.subckt {name} {PINS}\n{light(PINS)}\n.ends {name}\n"


BIAS = """
.subckt lpf_bias iref vbn vcm vdd vss
vstubcm vcm vss dc 0.65
vstubbn vbn vss dc 0.5
riref iref vss 1k
.ends lpf_bias
"""

# Each deck with stand-ins for its source biquad, the block itself and its load.
DECKS = {
    "biquad2": lambda gain: source("lpf_biquad1") + block("lpf_biquad2", gain) + load("lpf_biquad3") + BIAS,
    "biquad3": lambda gain: (source("lpf_biquad2") + block("lpf_biquad3", gain) + BIAS
                             + f"\n.subckt lpf_testbus {TESTBUS_PINS}\n{light(TESTBUS_PINS)}\n.ends lpf_testbus\n"),
}


def run_deck(tmp_path, name, stubs, edit=lambda deck: deck):
    deck = edit((ROOT / "benches" / f"{name}.sp").read_text())
    deck = re.sub(r"^\.include .*\n", "", deck, flags=re.M)
    title, body = deck.split("\n", 1)
    (tmp_path / "stubs.spice").write_text(stubs)
    (tmp_path / "deck.sp").write_text(f"{title}\n.temp 27\n.param vdd=1.2\n.include stubs.spice\n{body}")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    return done.stdout + done.stderr


@pytest.mark.parametrize("name", DECKS)
def test_gain_is_the_block_own_from_its_input_nodes(tmp_path, name):
    # The source's 100 ohm into the block's 1 kohm would read 0.83 dB low if the gain were taken from the source.
    log = run_deck(tmp_path, name, DECKS[name](0.25))
    assert figure(log, "gain20_db") == pytest.approx(-6.0206, abs=0.01)
    assert figure(log, "gain500_db") == pytest.approx(-6.0206, abs=0.01)


@pytest.mark.parametrize("name", DECKS)
def test_gain_follows_the_block(tmp_path, name):
    log = run_deck(tmp_path, name, DECKS[name](1.0))
    assert figure(log, "gain20_db") == pytest.approx(6.0206, abs=0.01)


@pytest.mark.parametrize("name", DECKS)
def test_deck_fails_on_a_block_without_its_pins(tmp_path, name):
    stubs = DECKS[name](0.25).replace(f".subckt lpf_{name} {PINS}", f".subckt lpf_{name} inp inn aop aon")
    assert re.search(r"^Error", run_deck(tmp_path, name, stubs), re.M | re.I)


@pytest.mark.parametrize("name", DECKS)
def test_measure_fails_off_the_sweep(tmp_path, name):
    log = run_deck(tmp_path, name, DECKS[name](0.25), edit=lambda deck: deck.replace("10meg 1g", "10meg 400meg"))
    # ngspice reports the failed measurement, and signoff voids a run that shows one
    assert re.search(r"gain500.*fail|fail.*gain500", log, re.I)
