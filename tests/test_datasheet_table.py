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
