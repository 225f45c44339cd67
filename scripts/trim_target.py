import argparse
import json
import math
import re
import sys
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from lpf import model, trim  # noqa: E402
from lpf import bench  # noqa: E402

F3DB_MIN = 225e6
F3DB_MAX = 275e6
STEP = 0.5e6  # targets are kept on a half-megahertz grid
MARGIN = 0.013  # 2.5 times the model's spread of the trimmed cutoff over mismatch at tt (0.53%)
DRAWS = 300  # mismatch draws of the model bench, with its seed
SEED = 20261222
FIGURES = ("trim_code", "bq1_f0_read_mhz", "f3db_mhz")
READINGS = ("input_lo", "input_hi", "bq1_lo", "bq1_hi")


class TargetError(ValueError):
    pass


@dataclass(frozen=True)
class Run:
    name: str
    code: int
    f0_read: float  # Hz
    f3db: float  # Hz
    readings: dict  # code -> trim.Readings, the tester's own


# READING

def printed(text, names, name):
    try:
        return bench.figures(text, names)
    except bench.SimulationError as exc:
        raise TargetError(f"{name}: {exc}") from exc


def read_run(folder):
    """A response run's folder: the bench's printed figures (command.log) and the tester's readings."""
    folder = Path(folder)
    if not (folder / "command.log").exists():
        raise TargetError(f"{folder}: no command.log")
    found = printed((folder / "command.log").read_text(), FIGURES, folder)
    code = found["trim_code"]
    if code != int(code) or int(code) not in trim.CODES:
        raise TargetError(f"{folder}: trim code {code:g} is not 0 to 7")
    if found["bq1_f0_read_mhz"] <= 0 or found["f3db_mhz"] <= 0:
        raise TargetError(f"{folder}: f0 and f-3dB must be positive")
    readings = {}
    for path in sorted(folder.glob("tester_code*.log")):
        read_code = int(re.fullmatch(r"tester_code(\d)\.log", path.name).group(1))
        readings[read_code] = trim.Readings(**printed(path.read_text(), READINGS, path))
    if int(code) not in readings:
        raise TargetError(f"{folder}: the tester's reading at code {int(code)} is missing")
    return Run(folder.name, int(code), found["bq1_f0_read_mhz"] * 1e6, found["f3db_mhz"] * 1e6, readings)


def merged(runs):
    """One run a corner: runs of a corner at other targets add their readings, and must agree on the code."""
    found = {}
    for run in runs:
        if run.name not in found:
            found[run.name] = run
            continue
        first = found[run.name]
        if run.code != first.code:
            raise TargetError(f"{run.name}: runs at codes {first.code} and {run.code}; give runs of one code")
        found[run.name] = Run(first.name, first.code, first.f0_read, first.f3db, {**run.readings, **first.readings})
    return list(found.values())


# WINDOWS

def keep_window(code, below=None, above=None):
    """Lowest and highest read f0, over the target, at which the nearer code is this one.

    below and above are the f0 of the codes one down and one up over this code's, as a run read them; without a
    reading they follow the 1/C law, and the end codes take the neighbour one step beyond the bank, as the range
    check does."""
    below = trim.bank_ratio(code) / trim.bank_ratio(code - 1) if below is None else below
    above = trim.bank_ratio(code) / trim.bank_ratio(code + 1) if above is None else above
    if not above < 1 < below:
        raise TargetError(f"code {code}: neighbours read at {below:.4f} and {above:.4f} of its f0, out of order")
    return 2 / (1 + below), 2 / (1 + above)


def run_window(run):
    """The keep window of the run's code, with the neighbours' f0 from the run's own readings where it has them."""
    def ratio(code):
        if code not in run.readings:
            return None
        try:
            return trim.estimate_f0(run.readings[code]) / run.f0_read
        except trim.ReadingError as exc:
            raise TargetError(f"{run.name}: reading at code {code}: {exc}") from exc
    return keep_window(run.code, ratio(run.code - 1), ratio(run.code + 1))


def f3db_window(target, run):
    """f-3dB at the ends of the code's window, with the run's own f-3dB over its read f0."""
    low, high = run_window(run)
    ratio = run.f3db / run.f0_read
    return target * low * ratio, target * high * ratio


def target_bounds(runs):
    """Lowest and highest target for which every run's window stays inside the f-3dB limits."""
    if not runs:
        raise TargetError("no corner runs given")
    lowest = max(F3DB_MIN / (run_window(r)[0] * r.f3db / r.f0_read) for r in runs)
    highest = min(F3DB_MAX / (run_window(r)[1] * r.f3db / r.f0_read) for r in runs)
    return lowest, highest


# TESTER REPLAY
# The tester's walk reads neighbours until two codes bracket the target, so which code a die keeps near a tie
# depends on the readings, not on the 1/C law: every target is replayed on the run's own readings. The response
# bench reads both neighbours of its code for this; a replay that asks for a code the run never read needs a new
# run.

def replayed_code(run, target):
    def read(code):
        if code not in run.readings:
            raise TargetError(f"{run.name}: the tester would read code {code}, which the run did not")
        return run.readings[code]
    return trim.trim(read, target).code


def holds(runs, target, margin=MARGIN):
    """True when every run keeps its code over the target's margin."""
    for shifted in np.linspace(target * (1 - margin), target * (1 + margin), 25):
        for run in runs:
            try:
                if replayed_code(run, shifted) != run.code:
                    return False
            except TargetError:
                return False
    return True


# MISMATCH
# The model's tester, on every mismatch draw of the model bench at a corner, must keep the corner run's code too.

@dataclass(frozen=True)
class Draws:
    name: str
    at_tester: model.Filter
    draws: list

    @classmethod
    def from_parameters(cls, path, count=DRAWS, seed=SEED):
        try:
            data = json.loads(Path(path).read_text())
            tester = model.Parameters.from_json(data["tester"])
            corner = model.Parameters.from_json(data["corner_run"])
            name = data["corner"]
        except (OSError, KeyError, TypeError, ValueError) as exc:
            raise TargetError(f"{path}: not the model bench's saved parameters ({exc})") from exc
        rng = np.random.default_rng(seed)
        return cls(name, model.Filter(tester), [model.draw_mismatch(rng, corner) for _ in range(count)])

    def codes(self, target):
        return [trim.trim(lambda code, m=m: self.at_tester.reading(code, m), target).code for m in self.draws]


def draws_hold(runs, draws, target):
    by_name = {run.name: run.code for run in runs}
    for sample in draws:
        if sample.name not in by_name:
            raise TargetError(f"mismatch draws at {sample.name} have no corner run")
        if any(code != by_name[sample.name] for code in sample.codes(target)):
            return False
    return True


def draw_counts(sample, target):
    """How many of a corner's draws keep each code at the target."""
    counts = Counter(sample.codes(target))
    kept = ", ".join(f"code {code}: {counts[code]}" for code in sorted(counts))
    return f"{sample.name} draws: {kept} of {len(sample.draws)}"


def choose_target(runs, step=STEP, margin=MARGIN, draws=()):
    """The lowest target on the grid inside the bounds at which every run, and every mismatch draw given, keeps
    its code: the lower the typical f-3dB, the more rejection."""
    lowest, highest = target_bounds(runs)
    target = math.ceil(lowest / step - 1e-9) * step
    while target <= highest:
        if holds(runs, target, margin) and draws_hold(runs, draws, target):
            return target
        target += step
    raise TargetError(f"no target holds every corner: at least {lowest / 1e6:.2f} MHz, at most "
                      f"{highest / 1e6:.2f} MHz, with every code held over +-{100 * margin:.1f}%")


# REPORT

WINDOW_HEADER = ("| corner | code | BQ1 f0 read | f-3dB | f-3dB over the code's window |", "|---|---|---|---|---|")


def window_table(runs, target):
    """Each run's own f-3dB beside the f-3dB of the dies of its corner that keep its code at the target: those whose
    read f0 lies anywhere in the code's window."""
    lines = list(WINDOW_HEADER)
    for run in runs:
        low, high = f3db_window(target, run)
        lines.append(f"| {run.name} | {run.code} | {run.f0_read / 1e6:.2f} MHz | {run.f3db / 1e6:.2f} MHz "
                     f"| {low / 1e6:.1f} to {high / 1e6:.1f} MHz |")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Tester target from response runs at the corners")
    parser.add_argument("runs", nargs="+", type=Path, help="folders of the response bench at the corners")
    parser.add_argument("--draws", nargs="*", type=Path, default=[], help="model_parameters.json of the model bench")
    parser.add_argument("--windows", action="store_true",
                        help="print each run's code window at the tester's target as a table, and choose no target")
    args = parser.parse_args(argv)

    runs = merged([read_run(folder) for folder in args.runs])
    if args.windows:
        print("\n".join(window_table(runs, trim.TARGET_F0)))
        return 0
    draws = [Draws.from_parameters(path) for path in args.draws]
    lowest, highest = target_bounds(runs)
    target = choose_target(runs, draws=draws)

    print(f"target_mhz = {target / 1e6:.1f}")
    print(f"target_lowest_mhz = {lowest / 1e6:.2f}")
    print(f"target_highest_mhz = {highest / 1e6:.2f}")
    print("\n".join(window_table(runs, target)))
    for sample in draws:
        print(draw_counts(sample, target))

    # Each window holds only for the code its run took, so the runs are repeated at a new target until it stays.
    if abs(target - trim.TARGET_F0) > STEP / 2:
        print(f"runs made at {trim.TARGET_F0 / 1e6:.1f} MHz: set the target and run the corners again")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
