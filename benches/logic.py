import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "tb" / "lpf_ctrl_tb.sv"
END = "lpf_ctrl_tb end"
FIGURES = ("checks", "failures", "unknown_outputs")


class BenchError(Exception):
    pass


def read_summary(log):
    """The bench's counts from one simulator log. They must stand ahead of its end marker, once each."""
    lines = [line.strip() for line in log.splitlines()]
    if END not in lines:
        raise BenchError("the bench did not reach its end")
    lines = lines[:lines.index(END)]
    counts = {}
    for line in lines:
        name, _, value = line.partition(" = ")
        if name not in FIGURES:
            continue
        if name in counts:
            raise BenchError(f"{name} printed twice")
        if not re.fullmatch(r"\d+", value):
            raise BenchError(f"{name}: garbled value {value!r}")
        counts[name] = int(value)
    missing = [name for name in FIGURES if name not in counts]
    if missing:
        raise BenchError(f"no {', '.join(missing)} in the summary")
    if counts["checks"] == 0:
        raise BenchError("the bench made no check")
    reported = sum(line.startswith("FAIL ") for line in lines)
    if reported != counts["failures"]:
        raise BenchError(f"{reported} failing steps printed against failures = {counts['failures']}")
    return counts


def simulate(name, sources, run):
    """Compiles the bench with the given design sources and returns its counts."""
    image = run / f"{name}.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(image), str(BENCH), *map(str, sources)],
                              capture_output=True, text=True)
    (run / f"{name}.compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise BenchError(f"{name}: iverilog stopped with exit code {compiled.returncode}")
    simulated = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=run)
    log = simulated.stdout + simulated.stderr
    (run / f"{name}.log").write_text(log)
    if simulated.returncode != 0:
        raise BenchError(f"{name}: vvp stopped with exit code {simulated.returncode}")
    try:
        return read_summary(log)
    except BenchError as error:
        raise BenchError(f"{name}: {error}") from None


def main():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not installed")
    run = Path(os.environ["SIGNOFF_DIR"]) if "SIGNOFF_DIR" in os.environ else ROOT / "build" / "logic"
    run.mkdir(parents=True, exist_ok=True)

    # RTL AND GATES
    # The gate run takes the netlist of make ctrl with the kit's cell models.
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
    netlist = ROOT / "build" / "lpf_ctrl.v"
    gates = [netlist, models / "sg13g2_stdcell.v", models / "sg13g2_udp.v"]
    for source in gates:
        if not source.is_file():
            raise BenchError(f"{source} is missing")
    runs = [simulate("rtl", [ROOT / "rtl" / "lpf_ctrl.sv"], run), simulate("gates", gates, run)]

    print(f"failures = {sum(counts['failures'] for counts in runs)}")
    print(f"unknown_outputs = {sum(counts['unknown_outputs'] for counts in runs)}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, OSError) as error:
        print(f"logic: {error}", file=sys.stderr)
        sys.exit(1)
