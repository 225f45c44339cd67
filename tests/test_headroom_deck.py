import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice"
LEVELS = ".include benches/lpf_levels.spice"
VCM = 0.65
FOLLOW = 0.4  # the stub's A1 inputs follow the source's common mode by this share


def kit_deck(tmp_path, body):
    """Runs a deck at tt, 27 C and 1.2 V with the kit's lv MOS models."""
    osdi = "".join(f"osdi {KIT}/osdi/{model}.osdi\n" for model in ("psp103", "psp103_nqs"))
    (tmp_path / ".spiceinit").write_text("set ng_nomodcheck\n" + osdi)
    header = f".lib {KIT}/models/cornerMOSlv.lib mos_tt\n.temp 27\n.param vdd=1.2\n"
    title, rest = body.split("\n", 1)
    (tmp_path / "deck.sp").write_text(f"{title}\n{header}{rest}")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    return done.stdout + done.stderr


def stub_top(pair_vds=(0.30, 0.25), tail_vds=0.20, devices=("xopa_xtail", "xopa_xinp", "xopa_xinn")):
    """lpf_top holding op-amp A1 of biquad 1 at set voltages: the tail's V_DS follows the source's common-mode
    offset one for one, each pair device's V_DS is fixed, and A1's inputs follow the offset by FOLLOW."""
    offset = f"((v(inp)+v(inn))/2 - {VCM})"
    lines = [
        ".subckt lpf_top vdd vss inp inn outp outn vcm iref trim0 trim1 trim2 tsel0 tsel1 gain0 gain1 tbus",
        f"vstubcm vcm 0 dc {VCM}", "xcore inp inn stub_core", ".ends lpf_top",
        ".subckt stub_core inp inn", "xbq1 inp inn stub_bq1", ".ends stub_core",
        ".subckt stub_bq1 inp inn",
        f"bxap xap 0 v = {VCM} + {FOLLOW}*{offset}", f"bxan xan 0 v = {VCM} + {FOLLOW}*{offset}",
        f"btail xopa_tail 0 v = {tail_vds} + {offset}",
        f"vs1p xopa_s1p xopa_tail dc {pair_vds[0]}", f"vs1n xopa_s1n xopa_tail dc {pair_vds[1]}",
        "vgt gt 0 dc 0.6", "vgp gp xopa_tail dc 0.5",
    ]
    wiring = {"xopa_xtail": "xopa_tail gt 0 0", "xopa_xinp": "xopa_s1p gp xopa_tail 0",
              "xopa_xinn": "xopa_s1n gp xopa_tail 0"}
    lines += [f"{name} {wiring[name]} sg13_lv_nmos w=2u l=0.3u" for name in devices]
    return "\n".join(lines + [".ends stub_bq1"])


def headroom(tmp_path, stub):
    deck = (ROOT / "benches/headroom.sp").read_text()
    assert LEVELS in deck
    (tmp_path / "stub.spice").write_text(stub)
    return kit_deck(tmp_path, deck.replace(LEVELS, f".include stub.spice\n.include {ROOT / 'benches/lpf_fixture.spice'}"))


def vdsat(tmp_path, vgs, vds, vsb=0.0):
    """V_DSAT of the stub's device at one bias, from its own one-device deck."""
    folder = tmp_path / f"vdsat_{vgs}_{vds}_{vsb}"
    folder.mkdir()
    log = kit_deck(folder, "\n".join([
        "one device", f"vs s 0 dc {vsb}", f"vg g s dc {vgs}", f"vd d s dc {vds}", "xm d g s 0 sg13_lv_nmos w=2u l=0.3u",
        ".control", "op", "let v = @n.xm.nsg13_lv_nmos[vdss]", 'echo "vdsat = $&v"', ".endc", ".end", ""]))
    return figure(log, "vdsat")


def figure(log, name):
    values = re.findall(rf"^{name} = (\S+)$", log, re.M)
    assert len(values) == 1, log[-2000:]
    return float(values[0])


def test_margins_at_each_offset(tmp_path):
    log = headroom(tmp_path, stub_top())
    for key, offset in (("lo_", -0.05), ("", 0.0), ("hi_", 0.05)):
        tail = 0.20 + offset
        assert figure(log, f"a1_tail_margin_{key}mv") == pytest.approx(
            1e3 * (tail - vdsat(tmp_path, 0.6, tail)), abs=0.05)
        # the pair's source sits on the tail, so its threshold rises with the tail's V_DS
        assert figure(log, f"a1_pair_margin_{key}mv") == pytest.approx(
            1e3 * (0.25 - vdsat(tmp_path, 0.5, 0.25, tail)), abs=0.05)
    assert figure(log, "a1_input_cm_lo_mv") == pytest.approx(-1e3 * FOLLOW * 0.05, abs=0.01)
    assert figure(log, "a1_input_cm_hi_mv") == pytest.approx(1e3 * FOLLOW * 0.05, abs=0.01)


@pytest.mark.parametrize("pair_vds", [(0.30, 0.22), (0.22, 0.30)])
def test_pair_takes_the_lower_side_in_either_order(tmp_path, pair_vds):
    log = headroom(tmp_path, stub_top(pair_vds=pair_vds))
    assert figure(log, "a1_pair_margin_mv") == pytest.approx(1e3 * (0.22 - vdsat(tmp_path, 0.5, 0.22, 0.20)), abs=0.05)


def test_missing_device_fails(tmp_path):
    log = headroom(tmp_path, stub_top(devices=("xopa_xtail", "xopa_xinp")))
    # ngspice reports the error, and signoff voids a run that shows one
    assert re.search(r"^Error: .*xopa_xinn", log, re.M), log[-2000:]
