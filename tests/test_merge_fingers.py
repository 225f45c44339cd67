import re
import sys
from collections import defaultdict
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import merge_fingers  # noqa: E402
from merge_fingers import MergeError  # noqa: E402

CASES = ROOT / "tests/cases/merge"
EXTRACTED = (CASES / "extracted.spice").read_text()
SCHEMATIC = (CASES / "schematic.spice").read_text()


def devices(text=EXTRACTED, schematic=SCHEMATIC):
    _, _, merged, kept = merge_fingers.merge(text, schematic)
    found = {}
    for line in merged:
        fields = line.split()
        params = dict(field.split("=") for field in fields[6:])
        found[fields[0]] = (fields[1:6], params)
    return found, kept


def number(params, key):
    return merge_fingers.value(params[key], key)


def capacitance_per_net(lines):
    total = defaultdict(float)
    for line in lines:
        fields = line.split()
        if fields and fields[0].upper().startswith("C"):
            for net in fields[1:3]:
                total[net] += merge_fingers.value(fields[3], "C")
    return total


# MERGE

def test_flipped_fingers_join_their_schematic_device():
    found, _ = devices()
    nodes, params = found["xopa_xinp"]
    assert nodes == ["xopa_s1p", "xap", "xopa_tail", "vss", "sg13_lv_nmos"]
    assert params["ng"] == "4"
    assert number(params, "w") == pytest.approx(12.8e-6)


def test_areas_and_perimeters_add_up_per_node():
    found, _ = devices()
    _, pair = found["xopa_xinp"]
    assert number(pair, "ad") == pytest.approx((1.088 + 3 * 0.608) * 1e-12)  # the outer finger's drain
    assert number(pair, "as") == pytest.approx(4 * 0.608e-12)
    assert number(pair, "pd") == pytest.approx((7.08 + 3 * 3.58) * 1e-6)
    # Both tail fingers are flipped: the large outer diffusion lies on vss, the source.
    nodes, tail = found["xopa_xtail"]
    assert nodes[0] == "xopa_tail" and nodes[2] == "vss"
    assert number(tail, "as") == pytest.approx((4.08 + 2.28) * 1e-12)
    assert number(tail, "ad") == pytest.approx(2 * 2.28e-12)
    assert number(tail, "ps") == pytest.approx((24.68 + 12.38) * 1e-6)
    assert number(tail, "pd") == pytest.approx(2 * 12.38e-6)


def test_parallel_instances_become_one_device():
    found, _ = devices()
    assert "xc1p_xs1b_xmp" not in found
    nodes, switch = found["xc1p_xs1a_xmp"]
    assert nodes[:4] == ["xc1p_x1", "xc1p_tb1", "xan", "xan"]
    assert switch["ng"] == "2" and number(switch, "w") == pytest.approx(4e-6)


def test_unmatched_fingers_merge_under_their_own_name():
    found, _ = devices()
    dummies = [params for name, (nodes, params) in found.items() if name.startswith("xmerged")]
    assert len(dummies) == 1
    assert dummies[0]["ng"] == "2"
    assert number(dummies[0], "as") == pytest.approx(538.49e-12)


def test_every_mos_keeps_pre_layout_off():
    stripped = EXTRACTED.replace(" pre_layout=0", "")
    for text in (EXTRACTED, stripped):
        found, _ = devices(text)
        assert all(params.get("pre_layout") == "0" for _, params in found.values())


def test_capacitance_and_other_devices_are_kept():
    found, kept = devices()
    before = [line for line in EXTRACTED.splitlines() if line[:1] in "CRX" and "sg13_lv" not in line]
    assert kept == before
    assert capacitance_per_net(kept) == capacitance_per_net(EXTRACTED.splitlines())
    assert sum(int(params["ng"]) for _, params in found.values()) == 12


@pytest.mark.parametrize("change", [
    ("X35 xopa_tail xap xopa_s1p vss sg13_lv_nmos", "X35 xopa_tail xan xopa_s1p vss sg13_lv_nmos"),
    ("w=3.2u l=0.3u pre_layout=0\nX35", "w=3.2u l=0.5u pre_layout=0\nX35"),
    ("w=3.2u l=0.3u pre_layout=0\nX35", "w=2.4u l=0.3u pre_layout=0\nX35"),
])
def test_fingers_that_differ_stay_apart(change):
    assert change[0] in EXTRACTED
    found, _ = devices(EXTRACTED.replace(*change, 1))
    pair = found["xopa_xinp"][1]
    assert pair["ng"] == "3"
    assert len(found) == 6


# BAD INPUT

@pytest.mark.parametrize("spoil", [
    lambda text: "",
    lambda text: text.replace(".ends lpf_biquad1", ""),
    lambda text: text.replace("w=12u l=0.5u", "w=12x l=0.5u", 1),
    lambda text: text.replace(" ad=4.08p", "", 1),
    lambda text: text.replace("X17 vss vbn xopa_tail vss", "X17 vss vbn xopa_tail", 1),
    lambda text: re.sub(r"^X.*sg13_lv.*$", "", text, flags=re.M),
])
def test_bad_netlist_fails(spoil):
    with pytest.raises(MergeError):
        merge_fingers.merge(spoil(EXTRACTED), SCHEMATIC)


def test_missing_schematic_cell_fails():
    with pytest.raises(MergeError, match="no subcircuit"):
        merge_fingers.merge(EXTRACTED, SCHEMATIC.replace("lpf_biquad1", "lpf_biquad9"))


def test_command_writes_the_view_and_fails_on_a_missing_file(tmp_path, capsys):
    output = tmp_path / "merged.spice"
    assert merge_fingers.main([str(CASES / "extracted.spice"), str(CASES / "schematic.spice"), str(output)]) == 0
    text = output.read_text()
    assert text.startswith("* lpf_biquad1, extracted by Magic, fingers merged")
    assert text.rstrip().endswith(".ends lpf_biquad1")
    assert merge_fingers.main([str(tmp_path / "none.spice"), str(CASES / "schematic.spice"), str(output)]) == 1
    assert "does not exist" in capsys.readouterr().err


# GAIN STEP
# Biquad 1's gain step: series gates from the virtual grounds to the child's inner nodes, and a shunt with both
# ends on inner nodes, each drawn as fingers of alternating orientation.
GAIN_SCHEMATIC = """
.subckt lpf_gainstep inp inn vgp vgn g0 g0b vdd vss
xs0p vgp g0b i0p vdd sg13_lv_pmos w=2.4u l=0.13u ng=2 as=0.66p ad=0.48p ps=4.4u pd=3.4u
xs0n vgn g0b i0n vdd sg13_lv_pmos w=2.4u l=0.13u ng=2 as=0.66p ad=0.48p ps=4.4u pd=3.4u
xh0 i0p g0 i0n vdd sg13_lv_pmos w=2.4u l=0.13u ng=2 as=0.66p ad=0.48p ps=4.4u pd=3.4u
.ends lpf_gainstep
.subckt lpf_biquad1 inp inn xan xap g0 g0b vdd vss
xgain inp inn xan xap g0 g0b vdd vss lpf_gainstep
.ends lpf_biquad1
"""
GAIN_EXTRACTED = """* lpf_biquad1, extracted by Magic
.subckt lpf_biquad1 inp inn xan xap g0 g0b vdd vss
X0 xgain_i0p g0b xan vdd sg13_lv_pmos ad=0.24p pd=1.7u as=0.33p ps=2.2u w=1.2u l=0.13u pre_layout=0
X1 xan g0b xgain_i0p vdd sg13_lv_pmos ad=0.24p pd=1.7u as=0.33p ps=2.2u w=1.2u l=0.13u pre_layout=0
X2 xap g0b xgain_i0n vdd sg13_lv_pmos ad=0.24p pd=1.7u as=0.33p ps=2.2u w=1.2u l=0.13u pre_layout=0
X3 xgain_i0n g0b xap vdd sg13_lv_pmos ad=0.24p pd=1.7u as=0.33p ps=2.2u w=1.2u l=0.13u pre_layout=0
X4 xgain_i0n g0 xgain_i0p vdd sg13_lv_pmos ad=0.24p pd=1.7u as=0.33p ps=2.2u w=1.2u l=0.13u pre_layout=0
X5 xgain_i0p g0 xgain_i0n vdd sg13_lv_pmos ad=0.24p pd=1.7u as=0.33p ps=2.2u w=1.2u l=0.13u pre_layout=0
C0 xan vss 1.5f
.ends lpf_biquad1
"""


def test_gain_step_fingers_join_their_schematic_devices():
    found, kept = devices(GAIN_EXTRACTED, GAIN_SCHEMATIC)
    assert sorted(found) == ["xgain_xh0", "xgain_xs0n", "xgain_xs0p"]
    assert found["xgain_xs0p"][0] == ["xan", "g0b", "xgain_i0p", "vdd", "sg13_lv_pmos"]
    assert found["xgain_xs0n"][0] == ["xap", "g0b", "xgain_i0n", "vdd", "sg13_lv_pmos"]
    nodes, shunt = found["xgain_xh0"]
    assert nodes == ["xgain_i0p", "g0", "xgain_i0n", "vdd", "sg13_lv_pmos"]
    assert shunt["ng"] == "2" and number(shunt, "w") == pytest.approx(2.4e-6)
    # one finger of each pair is flipped, so each node collects one drain side and one source side
    assert number(shunt, "ad") == number(shunt, "as") == pytest.approx(0.57e-12)
    assert kept == ["C0 xan vss 1.5f"]
