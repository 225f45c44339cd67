import argparse
import re
import sys
import tomllib
from pathlib import Path

import trim_target  # scripts/, beside this file
from lpf import trim  # trim_target puts the project's root on the path

BEGIN = "<!-- characteristics: written by scripts/datasheet_table.py from a signoff run's spec/table.md -->"
END = "<!-- end of characteristics -->"
WINDOWS_BEGIN = "<!-- code windows: written by scripts/datasheet_table.py from the run's response benches -->"
WINDOWS_END = "<!-- end of code windows -->"
HEADER = ("| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |", "|---|---|---|---|---|---|---|---|")

# SOURCE OF EACH BENCH
# Every bench around lpf_top runs the three biquads extracted and the rest on schematics.
SOURCES = {
    "response": "transistors, three biquads extracted", "im3": "transistors, three biquads extracted",
    "im3_edge": "transistors, three biquads extracted", "function": "transistors, three biquads extracted",
    "stability": "transistors, three biquads extracted", "supply": "transistors, three biquads extracted",
    "headroom": "transistors, three biquads extracted", "gainstep": "transistors, three biquads extracted",
    "gainstep_codes": "transistors, three biquads extracted",
    "gainstep_noise": "transistors, three biquads extracted", "im3_step": "transistors, three biquads extracted",
    "gain_change": "transistors, three biquads extracted",
    "vgcap": "gain step cut from the extracted biquad 1",
    "offset": "transistors, three biquads extracted", "startup": "transistors, three biquads extracted",
    "opamp_loaded": "op-amp schematic", "capbank": "bank schematic", "testbus": "test-bus schematic",
    "model": "model from block runs, against transistors with the three biquads extracted",
    "logic": "RTL and gate netlist in Icarus", "flow": "routed decoder, OpenROAD",
}

NO_CORNERS = {"logic", "flow"}  # signoff files their one run under tt


def configs(config):
    """The configuration and every file it includes, each parsed."""
    data = tomllib.loads(config.read_text())
    for name in ([data["include"]] if isinstance(data.get("include"), str) else data.get("include", [])):
        yield from configs(Path(name))
    yield data


def rows(config):
    """Each row's about text and bench."""
    return [(spec["about"], spec["figure"].split(".")[0]) for data in configs(config) for spec in data.get("spec", [])]


def corners(config):
    """The sign-off corners' names."""
    return [corner["name"] for data in configs(config) for corner in data.get("corner", [])]


def windows(responses, names):
    """The code window table of trim_target.py at the tester's target, from the response bench's corner folders."""
    try:
        runs = [trim_target.read_run(responses / name) for name in names]
    except trim_target.TargetError as exc:
        raise ValueError(str(exc)) from exc
    if not runs:
        raise ValueError(f"{responses}: no corners to read")
    return trim_target.window_table(runs, trim.TARGET_F0)


def replaced(text, begin, end, body, path):
    if text.count(begin) != 1 or text.count(end) != 1:
        sys.exit(f"{path}: needs one pair of markers {begin}")
    head, rest = text.split(begin)
    _, tail = rest.split(end)
    return f"{head}{begin}\n{body}\n{end}{tail}"


def table(run, config):
    lines = (run / "table.md").read_text().splitlines()
    if tuple(lines[:2]) != HEADER:
        raise ValueError(f"{run / 'table.md'}: not signoff's table header")
    bench_of = dict(rows(config))
    out = ["| row | limit | worst | corner | range over the runs | source | status |", "|---|---|---|---|---|---|---|"]
    for line in lines[2:]:
        cells = [c.strip() for c in re.split(r"(?<!\\)\|", line)[1:-1]]
        if len(cells) != 8:
            raise ValueError(f"garbled table row: {line}")
        about, limit, worst, unit, where, least, greatest, status = cells
        bench = bench_of.get(about.replace("\\|", "|"))
        if bench not in SOURCES:
            raise ValueError(f"no bench known for row '{about}'")
        unit = f" {unit}" if unit else ""
        spread = f"{least} to {greatest}{unit}" if least and least != greatest else ""
        verdict = re.sub(r" on the (schematic|layout)", "", status)
        limit = limit if limit == "no limit" else limit + unit
        where = "none" if bench in NO_CORNERS else where
        out.append(f"| {about} | {limit} | {worst + unit if worst else ''} | {where} | {spread} "
                   f"| {SOURCES[bench]} | {verdict} |")
    return out


def main():
    parser = argparse.ArgumentParser(description="Write the datasheet's characteristics from a signoff run")
    parser.add_argument("run", type=Path, help="spec folder of the run, e.g. build/signoff/lpf/spec")
    parser.add_argument("datasheet", type=Path)
    parser.add_argument("--config", type=Path, default=Path("signoff/lpf.toml"))
    args = parser.parse_args()

    text = args.datasheet.read_text()
    text = replaced(text, BEGIN, END, "\n".join(table(args.run, args.config)), args.datasheet)
    body = "\n".join(windows(args.run / "response", corners(args.config)))
    args.datasheet.write_text(replaced(text, WINDOWS_BEGIN, WINDOWS_END, body, args.datasheet))


if __name__ == "__main__":
    main()
