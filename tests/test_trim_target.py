import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "tests"))
import trim_target  # noqa: E402
from test_model import plain_parameters, plain_step  # noqa: E402, F401
from trim_target import TargetError  # noqa: E402

from lpf import measure, model, trim  # noqa: E402

CASES = ROOT / "tests/cases/trim_target"  # per-finger views, the tester reads only the codes its walk needed
WALK = ROOT / "tests/cases/trim_target_walk"  # merged views, the bench reads both neighbours of its code
GAIN_STEP = ROOT / "tests/cases/trim_target_gainstep"  # merged views with the gain step, at 0 dB
CENTRED = ROOT / "tests/cases/trim_target_centred"  # and the trim range centred
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")


@pytest.fixture(autouse=True)
def readings_before_the_gain_step(monkeypatch):
    """The cases of CASES and WALK were read before the gain step, where BQ1 read R4 over R1 (610 over 410 ohm)
    against its input at 20 MHz, so the tester's step check takes that design's ratio."""
    monkeypatch.setattr(trim, "BQ1_RATIO_0DB", 610 / 410)


def runs(cases=CASES):
    return [trim_target.read_run(cases / corner) for corner in CORNERS]


# WINDOWS

def test_window_of_a_mid_code():
    low, high = trim_target.keep_window(4)
    assert low == pytest.approx(2 / (1 + 1.0357 / 0.9643), rel=1e-3)  # 0.9643
    assert high == pytest.approx(2 / (1 + 1.0357 / 1.1071), rel=1e-3)  # 1.0333
    assert low < 1 < high


def test_low_codes_have_the_widest_window():
    assert trim_target.keep_window(1)[0] < trim_target.keep_window(6)[0]


def test_window_takes_the_neighbours_read():
    # ss_hot reads 252.18 MHz at code 1, 272.18 at code 0 and 234.95 at code 2: the die keeps code 1 from the
    # midpoint with code 2 (243.57 MHz) to the one with code 0 (262.18 MHz), 0.9618 to 1.0397 of its read f0.
    ss_hot = trim_target.read_run(WALK / "ss_hot")
    low, high = trim_target.run_window(ss_hot)
    assert low == pytest.approx(252.18 / 262.18, rel=1e-3)
    assert high == pytest.approx(252.18 / 243.565, rel=1e-3)


def test_window_without_a_neighbour_takes_the_law():
    # The older runs read no code 0 at ss_hot and nothing beside code 4 at tt, so those sides follow 1/C.
    ss_hot, tt = trim_target.read_run(CASES / "ss_hot"), trim_target.read_run(CASES / "tt")
    assert trim_target.run_window(ss_hot)[0] == pytest.approx(trim_target.keep_window(1)[0], rel=1e-9)
    assert trim_target.run_window(tt) == pytest.approx(trim_target.keep_window(4), rel=1e-9)


@pytest.mark.parametrize("below, above", [(0.95, 1.05), (1.05, 1.05), (0.95, 0.95)])
def test_window_of_neighbours_out_of_order_fails(below, above):
    with pytest.raises(TargetError, match="out of order"):
        trim_target.keep_window(4, below, above)


# KNOWN ANSWERS
# Older runs: ss_hot reads 251.90 MHz at code 1 and gives 242.83 MHz; it read no code 0, so 225 MHz at the
# window's low end asks for 225 / (0.9545 x 242.83 / 251.90) = 244.52 MHz. ss_cold read code 2 at 235.29 MHz,
# so its window ends at 2 / (1 + 235.29 / 251.90) = 1.0341, and 275 MHz there allows at most
# 275 / (1.0341 x 261.24 / 251.90) = 256.43 MHz.
# Runs on the merged views: ss_hot reads 252.18 MHz at code 1 and gives 244.10 MHz, with code 0 read at
# 272.18 MHz, so the lowest target is 225 / (0.9618 x 244.10 / 252.18) = 241.66 MHz. The ss die keeps code 1 only
# above the midpoint with code 2, 243.57 MHz, over the whole -1.3% margin: 243.57 / 0.987 = 246.8 MHz, so the
# grid's first target that holds is 247.0 MHz.

def test_bounds_of_the_corner_runs():
    lowest, highest = trim_target.target_bounds(runs())
    assert lowest == pytest.approx(244.52e6, abs=0.05e6)
    assert highest == pytest.approx(256.43e6, abs=0.05e6)
    lowest, highest = trim_target.target_bounds(runs(WALK))
    assert lowest == pytest.approx(241.66e6, abs=0.05e6)
    assert highest == pytest.approx(255.63e6, abs=0.05e6)


def test_replay_gives_the_runs_codes():
    for run in runs(WALK):
        assert trim_target.replayed_code(run, 247e6) == run.code


def test_walk_reads_past_the_law_below_the_target():
    # At 245 MHz the ss die's walk starts at code 2 (235.3 MHz read). The 1/C law puts code 1 at 255.8 MHz, no
    # nearer, but the walk reads it, finds 251.9 MHz and keeps it: the old walk stopped at code 2.
    ss_hot = trim_target.read_run(CASES / "ss_hot")
    assert trim_target.replayed_code(ss_hot, 245e6) == 1
    assert not trim_target.holds(runs(WALK), 245e6)


def test_target_is_the_lowest_that_holds():
    assert trim_target.choose_target(runs(WALK)) == pytest.approx(247e6)
    assert not trim_target.holds(runs(WALK), 246.5e6)
    assert trim_target.holds(runs(WALK), 247e6)


def test_windows_hold_the_limits_at_the_target():
    for run in runs(WALK):
        low, high = trim_target.f3db_window(247e6, run)
        assert 225e6 <= low < run.f3db < high <= 275e6


def test_target_printed_with_every_window(capsys, monkeypatch):
    monkeypatch.setattr(trim_target.trim, "TARGET_F0", 247e6)
    assert trim_target.main([str(WALK / corner) for corner in CORNERS]) == 0
    out = capsys.readouterr().out
    assert "target_mhz = 247.0" in out
    assert "| tt | 4 | 244.98 MHz | 242.49 MHz | 236.5 to 251.3 MHz |" in out
    assert out.count(" MHz |\n") == 4 and "run the corners again" not in out


def test_window_table_at_the_tester_target(capsys, monkeypatch):
    monkeypatch.setattr(trim_target.trim, "TARGET_F0", 247e6)
    assert trim_target.main(["--windows"] + [str(WALK / corner) for corner in ("ss_cold", "tt")]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert tuple(lines[:2]) == trim_target.WINDOW_HEADER
    # ss_cold: 247 x 0.9618 x 262.02 / 252.18 = 246.9 MHz at the window's low end
    assert lines[2] == "| ss_cold | 1 | 252.18 MHz | 262.02 MHz | 246.9 to 265.7 MHz |"
    assert lines[3] == "| tt | 4 | 244.98 MHz | 242.49 MHz | 236.5 to 251.3 MHz |"
    assert len(lines) == 4


def test_new_target_asks_for_new_runs(capsys, monkeypatch):
    monkeypatch.setattr(trim_target.trim, "TARGET_F0", 258e6)
    assert trim_target.main([str(WALK / corner) for corner in CORNERS]) == 1
    assert "runs made at 258.0 MHz" in capsys.readouterr().out


def test_no_target_fits_a_wide_spread():
    wide = runs(WALK)
    wide[1] = trim_target.Run("ss_hot", 1, 252.18e6, 200e6, wide[1].readings)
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
    # The older tt run read code 4 alone, at 244.2 MHz; at 247 MHz the walk reads code 3 next.
    tt = trim_target.read_run(CASES / "tt")
    with pytest.raises(TargetError, match="code 3, which the run did not"):
        trim_target.replayed_code(tt, 247e6)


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


# THE GAIN STEP

@pytest.mark.parametrize("cases, codes, target, bounds", [
    (GAIN_STEP, [4, 1, 1, 7], 245.5e6, (245.28e6, 257.32e6)),
    (CENTRED, [3, 1, 1, 6], 249.0e6, (248.62e6, 259.30e6)),    # and the trim range centred
])
def test_target_with_the_gain_step(monkeypatch, cases, codes, target, bounds):
    monkeypatch.setattr(trim, "BQ1_RATIO_0DB", 825 / 399)
    found = runs(cases)
    assert [run.code for run in found] == codes
    assert [trim_target.replayed_code(run, target) for run in found] == codes
    assert trim_target.choose_target(found) == pytest.approx(target)
    assert trim_target.target_bounds(found) == pytest.approx(bounds, abs=0.05e6)


def test_readings_of_the_design_before_the_gain_step_are_refused_at_its_ratio(monkeypatch):
    monkeypatch.setattr(trim, "BQ1_RATIO_0DB", 825 / 399)
    with pytest.raises(trim.StepError):
        trim_target.replayed_code(trim_target.read_run(WALK / "tt"), 247e6)


# MISMATCH DRAWS

def plain_draws(name="tt"):
    filter_ = model.Filter(plain_parameters(names=model.BQ1_OPAMPS))
    return trim_target.Draws(name, filter_, [model.NO_MISMATCH, model.NO_MISMATCH])


def test_draws_hold_only_their_own_code(plain_step):
    sample = plain_draws()
    code = sample.codes(250e6)[0]
    assert sample.codes(250e6) == [code, code]
    assert trim_target.draws_hold([trim_target.Run("tt", code, 1, 1, {})], [sample], 250e6)
    assert not trim_target.draws_hold([trim_target.Run("tt", code + 1, 1, 1, {})], [sample], 250e6)
    with pytest.raises(TargetError, match="no corner run"):
        trim_target.draws_hold([trim_target.Run("ff_cold", code, 1, 1, {})], [sample], 250e6)


def test_draws_counted_by_code(plain_step):
    sample = plain_draws()
    code = sample.codes(250e6)[0]
    assert trim_target.draw_counts(sample, 250e6) == f"tt draws: code {code}: 2 of 2"
    # a target one bank step higher moves both draws down a code
    higher = trim.predict_f0(250e6, code, code - 1)
    assert trim_target.draw_counts(sample, higher) == f"tt draws: code {code - 1}: 2 of 2"


def test_garbled_parameters_fail(tmp_path):
    path = tmp_path / "model_parameters.json"
    path.write_text('{"corner": "tt", "tester": {}}')
    with pytest.raises(TargetError, match="saved parameters"):
        trim_target.Draws.from_parameters(path)


# THE TRIM RANGE CENTRED

def test_centred_dies_keep_half_a_step_inside_the_end_codes(monkeypatch):
    monkeypatch.setattr(trim, "BQ1_RATIO_0DB", 825 / 399)
    spare = {}
    for run in runs(CENTRED):
        f0 = {code: trim.estimate_f0(reading) for code, reading in run.readings.items()}
        spare[run.name] = measure.trim_spare_steps(f0, run.code, 249.0e6)
    assert spare == pytest.approx({"tt": 3.08, "ss_hot": 0.73, "ss_cold": 0.73, "ff_cold": 0.81}, abs=0.006)
