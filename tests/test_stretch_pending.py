import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import stretch_pending  # noqa: E402

CASES = ROOT / "tests/cases/stretch"
CONFIG = "tests/cases/stretch/filter.toml"


@pytest.fixture(autouse=True)
def at_root(monkeypatch):
    monkeypatch.chdir(ROOT)


def report_with(tmp_path, notes):
    data = json.loads((CASES / "report.json").read_text())
    data["checks"]["spec"]["notes"] = notes
    path = tmp_path / "report.json"
    path.write_text(json.dumps(data))
    return path


def pending_with(tmp_path, text):
    path = tmp_path / "pending"
    path.write_text(text)
    return path


def test_rows_of_the_config_and_its_include():
    assert stretch_pending.stretch_rows(CONFIG) == {
        "gbw_in_filter": True, "gbw_top": False, "swing_block": True, "rejection_stretch": True}


def test_complete_list_passes(capsys):
    assert stretch_pending.main(CASES / "report.json", CONFIG, CASES / "pending") == 0
    assert "2 missed, each with its pending row: rejection_stretch swing_block" in capsys.readouterr().out


def test_missed_row_without_pending_row(tmp_path):
    pending = pending_with(tmp_path, "swing_block  102 mV\n")
    assert stretch_pending.problems(CASES / "report.json", CONFIG, pending) == [
        "rejection_stretch: missed, and no pending row"]


def test_met_row_with_a_pending_row(tmp_path):
    pending = pending_with(tmp_path, (CASES / "pending").read_text() + "gbw_in_filter  2.02 GHz\n")
    assert stretch_pending.problems(CASES / "report.json", CONFIG, pending) == [
        "gbw_in_filter: met, yet a pending row stands"]


def test_row_without_bound_may_hold_a_project_row(tmp_path):
    pending = pending_with(tmp_path, (CASES / "pending").read_text() + "gbw_top  spread of 1.36 against 1.3\n")
    assert stretch_pending.problems(CASES / "report.json", CONFIG, pending) == []


def test_unmeasured_row_needs_a_pending_row(tmp_path):
    notes = json.loads((CASES / "report.json").read_text())["checks"]["spec"]["notes"]
    notes[1] = "stretch row gbw_in_filter, not measured: 4 of 4 runs gave no value"
    report = report_with(tmp_path, notes)
    assert stretch_pending.problems(report, CONFIG, CASES / "pending") == [
        "gbw_in_filter: not measured, and no pending row"]


def test_row_absent_from_the_report(tmp_path):
    notes = json.loads((CASES / "report.json").read_text())["checks"]["spec"]["notes"]
    report = report_with(tmp_path, [note for note in notes if "gbw_top" not in note])
    assert stretch_pending.problems(report, CONFIG, CASES / "pending") == ["gbw_top: no state in the report"]


def test_garbled_note_fails(tmp_path):
    report = report_with(tmp_path, ["stretch row rejection_stretch missed 32.2"])
    with pytest.raises(ValueError, match="garbled"):
        stretch_pending.problems(report, CONFIG, CASES / "pending")


def test_report_without_spec_section_fails(tmp_path):
    path = tmp_path / "report.json"
    path.write_text(json.dumps({"verdict": "FAIL", "checks": {"lvs": {}}}))
    with pytest.raises(ValueError, match="no spec section"):
        stretch_pending.problems(path, CONFIG, CASES / "pending")


def test_missing_report_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        stretch_pending.problems(tmp_path / "report.json", CONFIG, CASES / "pending")


def test_truncated_report_fails(tmp_path):
    path = tmp_path / "report.json"
    path.write_text((CASES / "report.json").read_text()[:80])
    with pytest.raises(json.JSONDecodeError):
        stretch_pending.problems(path, CONFIG, CASES / "pending")
