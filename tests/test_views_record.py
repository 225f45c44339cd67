import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import views_record  # noqa: E402
from views_record import RecordError  # noqa: E402


def make_run(folder, shift=0.0, skip=None, garble=None):
    for name, figures in views_record.FIGURES.items():
        for k, corner in enumerate(views_record.CORNERS):
            if (name, corner) == skip:
                continue
            log = folder / name / corner / "command.log"
            log.parent.mkdir(parents=True)
            lines = [f"{figure} = {10 * k + j + shift:g}" for j, (figure, _) in enumerate(figures)]
            if (name, corner) == garble:
                lines[0] = lines[0].replace("=", "= about")
            log.write_text("ngspice banner\n" + "\n".join(lines) + "\n")
    return folder


def test_figures_read_per_bench_and_corner(tmp_path):
    found = views_record.read_figures(make_run(tmp_path))
    assert found[("response", "ss_cold", "f3db_mhz")] == 22
    assert found[("stability", "ff_cold", "pm_cm_deg")] == 31
    assert found[("function", "tt", "rejection_db")] == 0


def test_difference_is_per_finger_less_merged(tmp_path):
    merged = views_record.read_figures(make_run(tmp_path / "merged"))
    fingers = views_record.read_figures(make_run(tmp_path / "fingers", shift=-2.5))
    lines = views_record.table(merged, fingers)
    row = next(line for line in lines if line.startswith("| response | f3db | ss_hot |"))
    assert row == "| response | f3db | ss_hot | 12 MHz | 9.5 MHz | -2.5 MHz |"
    reverse = views_record.table(fingers, merged)
    assert "| +2.5 MHz |" in next(line for line in reverse if line.startswith("| response | f3db | ss_hot |"))


def test_record_replaces_only_its_block(tmp_path):
    record = tmp_path / "record.md"
    record.write_text(f"# Views\n\nText.\n\n{views_record.BEGIN}\nold\n{views_record.END}\n\nAfter.\n")
    views_record.write(record, ["| a |"], "a run")
    assert record.read_text() == (f"# Views\n\nText.\n\n{views_record.BEGIN}\nFrom a run.\n\n| a |\n"
                                  f"{views_record.END}\n\nAfter.\n")


@pytest.mark.parametrize("spoil", [{"skip": ("stability", "ss_hot")}, {"garble": ("response", "tt")}])
def test_missing_or_garbled_log_fails(tmp_path, spoil):
    with pytest.raises(RecordError):
        views_record.read_figures(make_run(tmp_path, **spoil))


def test_record_without_markers_fails(tmp_path):
    record = tmp_path / "record.md"
    record.write_text("# Views\n")
    with pytest.raises(RecordError, match="markers"):
        views_record.write(record, ["| a |"], "a run")
    assert views_record.main([str(tmp_path / "none"), str(tmp_path / "none"), str(record), "run"]) == 1
