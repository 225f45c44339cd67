import importlib.util
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
logic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic)

GOOD = """inputs unknown: enables=xxxx complement=xxxx gsel=xxxx gsel_b=xxxx
FAIL reset to tsel 2 gain 0: tsel=2 gain=0 enables=1100 complement=0011 gsel=0001 gsel_b=1110 expected 1010 0001
FAIL 0->0->3 at 3, gain 1: tsel=3 gain=1 enables=1010 complement=0101 gsel=0010 gsel_b=1101 expected 1100 0010
checks = 336
failures = 2
unknown_outputs = 3
lpf_ctrl_tb end
tb/lpf_ctrl_tb.sv:138: $finish called at 176000 (10ps)
"""


# SUMMARY

def test_summary_known_answer():
    assert logic.read_summary(GOOD) == {"checks": 336, "failures": 2, "unknown_outputs": 3}


@pytest.mark.parametrize("log", [
    GOOD.replace("lpf_ctrl_tb end\n", ""),
    GOOD.replace("failures = 2", "failures = two"),
    GOOD.replace("unknown_outputs = 3", "unknown_outputs = -3"),
    GOOD.replace("unknown_outputs = 3\n", ""),
    GOOD.replace("checks = 336", "checks = 0"),
    GOOD.replace("failures = 2", "failures = 1"),
    GOOD.replace("failures = 2\n", "failures = 2\nfailures = 2\n"),
    "lpf_ctrl_tb end\n" + GOOD.replace("lpf_ctrl_tb end\n", ""),
    "",
])
def test_summary_rejects_bad_log(log):
    with pytest.raises(logic.BenchError):
        logic.read_summary(log)


def fake_project(tmp_path, monkeypatch):
    models = tmp_path / "pdk" / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
    models.mkdir(parents=True)
    (tmp_path / "build").mkdir()
    for path in (models / "sg13g2_stdcell.v", models / "sg13g2_udp.v", tmp_path / "build" / "lpf_ctrl.v"):
        path.write_text("")
    monkeypatch.setattr(logic, "ROOT", tmp_path)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))


@pytest.mark.parametrize("order", [1, -1])
def test_runs_are_summed(tmp_path, monkeypatch, capsys, order):
    fake_project(tmp_path, monkeypatch)
    counts = iter([{"checks": 52, "failures": 1, "unknown_outputs": 4},
                   {"checks": 52, "failures": 6, "unknown_outputs": 0}][::order])
    monkeypatch.setattr(logic, "simulate", lambda name, sources, run: next(counts))
    assert logic.main() == 0
    assert capsys.readouterr().out == "failures = 7\nunknown_outputs = 4\n"


def test_missing_netlist_fails(tmp_path, monkeypatch):
    fake_project(tmp_path, monkeypatch)
    (tmp_path / "build" / "lpf_ctrl.v").unlink()
    monkeypatch.setattr(logic, "simulate", lambda name, sources, run: {"failures": 0, "unknown_outputs": 0})
    with pytest.raises(logic.BenchError):
        logic.main()


def test_missing_simulator_fails(tmp_path, monkeypatch):
    fake_project(tmp_path, monkeypatch)
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(logic.BenchError):
        logic.main()


# SIMULATION


def test_clean_decoder_passes(tmp_path):
    counts = logic.simulate("rtl", [ROOT / "rtl" / "lpf_ctrl.sv"], tmp_path)
    assert counts == {"checks": 336, "failures": 0, "unknown_outputs": 0}


def test_swapped_taps_fail(tmp_path):
    (tmp_path / "rtl").mkdir()
    shutil.copy(ROOT / "rtl" / "lpf_ctrl.sv", tmp_path / "rtl")
    patch = (ROOT / "tests" / "faults" / "swapped_taps.patch").read_text()
    subprocess.run(["patch", "-p1", "-s"], input=patch, text=True, cwd=tmp_path, check=True)
    counts = logic.simulate("rtl", [tmp_path / "rtl" / "lpf_ctrl.sv"], tmp_path)
    # tsel 2 and 3 are wrong at every visit: 8 in the reset test, 64 in the sequence, 64 in the gain steps
    assert counts["failures"] == 136
    assert counts["unknown_outputs"] == 0


# Each slip is an edit of a scratch copy, with the failures and unknown output bits it must give.
SLIPS = {
    "undriven tap complement": ("assign fol_en_b  = ~fol_en;", "", 336, 336),
    "undriven gain complements": ("assign gsel_b    = ~gsel;", "", 336, 1344),
    "swapped gain bits": ("gsel[gain] = 1'b1;", "gsel[{gain[0], gain[1]}] = 1'b1;", 168, 0),
    "rotated gain complements": ("assign gsel_b    = ~gsel;", "assign gsel_b    = ~{gsel[2:0], gsel[3]};", 336, 0),
    "tap follows gain": ("assign fol_en = tsel != 2'd0;", "assign fol_en = tsel != 2'd0 || gain == 2'd3;", 33, 0),
}


@pytest.mark.parametrize("slip", SLIPS)
def test_slip_fails(tmp_path, slip):
    old, new, failures, unknown = SLIPS[slip]
    source = (ROOT / "rtl" / "lpf_ctrl.sv").read_text()
    assert source.count(old) == 1
    (tmp_path / "lpf_ctrl.sv").write_text(source.replace(old, new))
    counts = logic.simulate("rtl", [tmp_path / "lpf_ctrl.sv"], tmp_path)
    assert (counts["failures"], counts["unknown_outputs"]) == (failures, unknown)


def test_compile_error_fails(tmp_path):
    (tmp_path / "lpf_ctrl.sv").write_text("module lpf_ctrl (input logic [1:0] tsel\n")
    with pytest.raises(logic.BenchError):
        logic.simulate("rtl", [tmp_path / "lpf_ctrl.sv"], tmp_path)
