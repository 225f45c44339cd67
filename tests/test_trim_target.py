import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "tests"))
import trim_target  # noqa: E402
from test_model import plain_parameters  # noqa: E402
from trim_target import TargetError  # noqa: E402

from lpf import model  # noqa: E402

CASES = ROOT / "tests/cases/trim_target"
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")


def runs():
    return [trim_target.read_run(CASES / corner) for corner in CORNERS]


# WINDOWS

def test_window_of_a_mid_code():
    low, high = trim_target.keep_window(4)
    assert low == pytest.approx(2 / (1 + 1.0357 / 0.9643), rel=1e-3)  # 0.9643
    assert high == pytest.approx(2 / (1 + 1.0357 / 1.1071), rel=1e-3)  # 1.0333
    assert low < 1 < high


def test_low_codes_have_the_widest_window():
    assert trim_target.keep_window(1)[0] < trim_target.keep_window(6)[0]


# KNOWN ANSWER
# ss_hot reads 251.90 MHz at code 1 and gives 242.83 MHz, so 225 MHz at the window's low end asks for
# 225 / (0.9545 x 242.83 / 251.90) = 244.52 MHz. The replay holds every code over +-1.3% from 249 MHz up. At
# 248.5 MHz the low end of the margin lets the ss die's walk stop at code 2.

def test_bounds_of_the_corner_runs():
    lowest, highest = trim_target.target_bounds(runs())
    assert lowest == pytest.approx(244.52e6, abs=0.05e6)
    assert highest == pytest.approx(254.56e6, abs=0.05e6)


def test_replay_gives_the_runs_codes():
    for run in runs():
        assert trim_target.replayed_code(run, 249.5e6) == run.code


def test_walk_stops_short_below_the_target():
    # At 245 MHz the ss die's walk starts at code 2 (235.3 MHz read), and the 1/C law puts code 1 at 255.8 MHz,
    # no nearer, so it stays at code 2 although code 1 reads 251.9 MHz.
    ss_hot = trim_target.read_run(CASES / "ss_hot")
    assert trim_target.replayed_code(ss_hot, 245e6) == 2
    assert not trim_target.holds(runs(), 245e6)


def test_target_is_the_lowest_that_holds():
    assert trim_target.choose_target(runs()) == pytest.approx(249e6)
    assert not trim_target.holds(runs(), 248.5e6)
    assert trim_target.holds(runs(), 249e6)


def test_windows_hold_the_limits_at_the_target():
    for run in runs():
        low, high = trim_target.f3db_window(249e6, run)
        assert 225e6 <= low < run.f3db < high <= 275e6


def test_target_printed_with_every_window(capsys, monkeypatch):
    monkeypatch.setattr(trim_target.trim, "TARGET_F0", 249e6)
    assert trim_target.main([str(CASES / corner) for corner in CORNERS]) == 0
    out = capsys.readouterr().out
    assert "target_mhz = 249.0" in out
    assert out.count("window") == 4 and "run the corners again" not in out


def test_new_target_asks_for_new_runs(capsys, monkeypatch):
    monkeypatch.setattr(trim_target.trim, "TARGET_F0", 258e6)
    assert trim_target.main([str(CASES / corner) for corner in CORNERS]) == 1
    assert "runs made at 258.0 MHz" in capsys.readouterr().out


def test_no_target_fits_a_wide_spread():
    wide = runs()
    wide[1] = trim_target.Run("ss_hot", 1, 251.9e6, 200e6, wide[1].readings)
    with pytest.raises(TargetError, match="no target"):
        trim_target.choose_target(wide)


# BAD INPUT

def copied(tmp_path, corner="ss_hot"):
    folder = tmp_path / corner
    shutil.copytree(CASES / corner, folder)
    return folder


@pytest.mark.parametrize("edit, message", [
    (lambda t: t.replace("f3db_mhz = 242.83\n", ""), "printed 0 times"),
    (lambda t: t + "f3db_mhz = 242.83\n", "printed 2 times"),
    (lambda t: t.replace("f3db_mhz = 242.83", "f3db_mhz = 242.8.3"), "not a number"),
    (lambda t: t.replace("trim_code = 1", "trim_code = 9"), "not 0 to 7"),
    (lambda t: t.replace("bq1_f0_read_mhz = 251.9", "bq1_f0_read_mhz = -251.9"), "positive"),
])
def test_garbled_run_fails(tmp_path, edit, message):
    folder = copied(tmp_path)
    log = folder / "command.log"
    log.write_text(edit(log.read_text()))
    with pytest.raises(TargetError, match=message):
        trim_target.read_run(folder)


def test_garbled_reading_fails(tmp_path):
    folder = copied(tmp_path)
    reading = folder / "tester_code2.log"
    reading.write_text(reading.read_text().replace("bq1_hi = ", "bq1_hi = x"))
    with pytest.raises(TargetError, match="not a number"):
        trim_target.read_run(folder)


def test_missing_inputs_fail(tmp_path):
    folder = copied(tmp_path)
    (folder / "tester_code1.log").unlink()
    with pytest.raises(TargetError, match="code 1 is missing"):
        trim_target.read_run(folder)
    with pytest.raises(TargetError, match="no command.log"):
        trim_target.read_run(tmp_path / "none")
    with pytest.raises(TargetError, match="no corner runs"):
        trim_target.target_bounds([])


def test_replay_past_the_runs_readings_fails():
    tt = trim_target.read_run(CASES / "tt")
    with pytest.raises(TargetError, match="did not"):
        trim_target.replayed_code(tt, 262e6)


# RUNS OF ONE CORNER

def test_runs_of_a_corner_pool_their_readings():
    ff = trim_target.read_run(CASES / "ff_cold")
    fewer = trim_target.Run(ff.name, ff.code, ff.f0_read, ff.f3db, {7: ff.readings[7]})
    pooled = trim_target.merged([fewer, trim_target.Run(ff.name, ff.code, 0, 0, ff.readings)])
    assert len(pooled) == 1 and set(pooled[0].readings) == {4, 6, 7}
    assert pooled[0].f3db == ff.f3db


def test_runs_of_a_corner_at_two_codes_fail():
    ff = trim_target.read_run(CASES / "ff_cold")
    with pytest.raises(TargetError, match="codes 7 and 6"):
        trim_target.merged([ff, trim_target.Run(ff.name, 6, ff.f0_read, ff.f3db, ff.readings)])


# MISMATCH DRAWS

def plain_draws(name="tt"):
    filter_ = model.Filter(plain_parameters(names=model.BQ1_OPAMPS))
    return trim_target.Draws(name, filter_, [model.NO_MISMATCH, model.NO_MISMATCH])


def test_draws_hold_only_their_own_code():
    sample = plain_draws()
    code = sample.codes(250e6)[0]
    assert sample.codes(250e6) == [code, code]
    assert trim_target.draws_hold([trim_target.Run("tt", code, 1, 1, {})], [sample], 250e6)
    assert not trim_target.draws_hold([trim_target.Run("tt", code + 1, 1, 1, {})], [sample], 250e6)
    with pytest.raises(TargetError, match="no corner run"):
        trim_target.draws_hold([trim_target.Run("ff_cold", code, 1, 1, {})], [sample], 250e6)


def test_garbled_parameters_fail(tmp_path):
    path = tmp_path / "model_parameters.json"
    path.write_text('{"corner": "tt", "tester": {}}')
    with pytest.raises(TargetError, match="saved parameters"):
        trim_target.Draws.from_parameters(path)
