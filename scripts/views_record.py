import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from lpf import bench  # noqa: E402

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
FIGURES = {  # bench: printed figures, with their unit
    "response": (("trim_code", ""), ("bq1_f0_read_mhz", "MHz"), ("f3db_mhz", "MHz"), ("rejection_db", "dB"),
                 ("ripple_db", "dB"), ("noise_uvrms", "uVrms"), ("gbw_min_ghz", "GHz")),
    "function": (("rejection_db", "dB"),),
    "stability": (("pm_diff_deg", "deg"), ("pm_cm_deg", "deg")),
}
BEGIN = "<!-- figures: written by scripts/views_record.py from two signoff sim runs -->"
END = "<!-- end of figures -->"


class RecordError(ValueError):
    pass


def read_figures(spec):
    """{(bench, corner, figure): value} from the command logs of a signoff sim run's spec folder."""
    found = {}
    for name, figures in FIGURES.items():
        for corner in CORNERS:
            log = Path(spec) / name / corner / "command.log"
            if not log.is_file():
                raise RecordError(f"{log} is missing")
            try:
                values = bench.figures(log.read_text(), [figure for figure, _ in figures])
            except bench.SimulationError as exc:
                raise RecordError(f"{log}: {exc}") from exc
            for figure, value in values.items():
                found[(name, corner, figure)] = value
    return found


def table(merged, fingers):
    lines = ["| bench | figure | corner | merged view | Magic's per-finger view | per-finger less merged |",
             "|---|---|---|---|---|---|"]
    for name, figures in FIGURES.items():
        for figure, unit in figures:
            for corner in CORNERS:
                key = (name, corner, figure)
                a, b = merged[key], fingers[key]
                lines.append(f"| {name} | {figure.rsplit('_', 1)[0] if unit else figure} | {corner} | {a:g} {unit} "
                             f"| {b:g} {unit} | {b - a:+.3g} {unit} |".replace("  |", " |"))
    return lines


def write(path, lines, run):
    text = path.read_text() if path.exists() else ""
    if text.count(BEGIN) != 1 or text.count(END) != 1 or text.index(BEGIN) > text.index(END):
        raise RecordError(f"{path}: needs one pair of figure markers")
    head, rest = text.split(BEGIN)
    _, tail = rest.split(END)
    path.write_text(head + BEGIN + "\n" + f"From {run}.\n\n" + "\n".join(lines) + "\n" + END + tail)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Figures of the merged and per-finger extracted views side by side")
    parser.add_argument("merged", type=Path, help="spec folder of the run on the merged views")
    parser.add_argument("fingers", type=Path, help="spec folder of the run on Magic's per-finger netlists")
    parser.add_argument("record", type=Path, help="markdown file with the figure markers")
    parser.add_argument("run", help="what made the runs, for the record")
    args = parser.parse_args(argv)
    try:
        write(args.record, table(read_figures(args.merged), read_figures(args.fingers)), args.run)
    except RecordError as exc:
        print(f"views_record: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
