import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import datasheet_table  # noqa: E402

CASES = ROOT / "tests/cases/datasheet"
CONFIG = ROOT / "signoff/lpf.toml"


@pytest.fixture(autouse=True)
def at_root(monkeypatch):
    monkeypatch.chdir(ROOT)


def test_rows_carry_their_source():
    rows = datasheet_table.table(CASES, CONFIG)[2:]
    assert rows[0] == ("| f-3dB after trim, biquad 1 extracted | at least 225, at most 275 MHz | 265.43 MHz | ff_cold "
                       "| 236.31 to 265.43 MHz | transistors, three biquads extracted | met |")
    assert "| 37.358 mA | tt |  | transistors, three biquads extracted | met |" in rows[1]
    assert rows[2].endswith("| at most 0 | 0 | none |  | RTL and gate netlist in Icarus | met |")


def test_garbled_row_fails(tmp_path):
    text = (CASES / "table.md").read_text().replace("| 265.43 | MHz |", "| 265.43 |")
    (tmp_path / "table.md").write_text(text)
    with pytest.raises(ValueError, match="garbled"):
        datasheet_table.table(tmp_path, CONFIG)


def test_unknown_row_fails(tmp_path):
    text = (CASES / "table.md").read_text().replace("Supply current at 1.2 V", "Supply current at 9 V")
    (tmp_path / "table.md").write_text(text)
    with pytest.raises(ValueError, match="no bench"):
        datasheet_table.table(tmp_path, CONFIG)


def test_missing_table_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        datasheet_table.table(tmp_path, CONFIG)


# CODE WINDOWS

def test_corners_come_from_the_locked_limits():
    assert datasheet_table.corners(CONFIG) == ["tt", "ss_hot", "ss_cold", "ff_cold"]


def test_windows_of_every_corner():
    lines = datasheet_table.windows(ROOT / "tests/cases/trim_target_walk", ["tt", "ff_cold"])
    assert lines[2].startswith("| tt | 4 | 244.98 MHz | 242.49 MHz | ")
    assert lines[3].startswith("| ff_cold | 7 | 253.51 MHz | 255.43 MHz | ")
    assert len(lines) == 4


def test_windows_of_a_missing_corner_fail(tmp_path):
    with pytest.raises(ValueError, match="no command.log"):
        datasheet_table.windows(tmp_path, ["tt"])
    with pytest.raises(ValueError, match="no corners"):
        datasheet_table.windows(tmp_path, [])
