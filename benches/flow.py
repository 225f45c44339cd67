import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("slow", "fast")
ROUTE_LOG = "logs/ihp-sg13g2/lpf_ctrl/base/5_2_route.log"


class FlowError(Exception):
    pass


def figure(log, name):
    """The one value printed as 'name = X' in a log."""
    values = re.findall(rf"^{name} = (.*)$", log, re.M)
    if len(values) != 1:
        raise FlowError(f"{name}: {len(values)} lines, not one")
    try:
        value = float(values[0])
    except ValueError:
        raise FlowError(f"{name}: garbled value {values[0]!r}") from None
    # OpenSTA gives an infinite slack where no path is constrained.
    if not math.isfinite(value) or abs(value) > 1e3:
        raise FlowError(f"{name}: {value} is no timed path")
    return value


def slacks(logs):
    """Worst setup and hold slack over the corners' timing logs, in ns."""
    if set(logs) != set(CORNERS):
        raise FlowError(f"timing logs for {sorted(logs)}, not {list(CORNERS)}")
    for corner, log in logs.items():
        if re.findall(r"^corner = (.*)$", log, re.M) != [corner]:
            raise FlowError(f"the {corner} log does not name its corner")
        if figure(log, "untimed_endpoints") != 0:
            raise FlowError(f"outputs without a timed path at the {corner} corner")
    setup = min(figure(log, "setup_slack_ns") for log in logs.values())
    hold = min(figure(log, "hold_slack_ns") for log in logs.values())
    return setup, hold


def route_violations(route_log, drc_log):
    """The detailed router's last count, or the final layout's DRC markers if there are more."""
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (.*)$", route_log, re.M)
    if not counts:
        raise FlowError("the router printed no violation count")
    if not re.fullmatch(r"\d+\.", counts[-1]):
        raise FlowError(f"garbled violation count {counts[-1]!r}")
    markers = re.findall(r"^final_drc_markers = (.*)$", drc_log, re.M)
    if len(markers) != 1 or not re.fullmatch(r"\d+", markers[0]):
        raise FlowError(f"the final DRC printed {markers}, not one marker count")
    return max(int(counts[-1][:-1]), int(markers[0]))


def main():
    run = Path(os.environ["SIGNOFF_DIR"]) / "flow" if "SIGNOFF_DIR" in os.environ else ROOT / "build" / "flow"
    done = subprocess.run([str(ROOT / "scripts" / "flow_ctrl.sh"), str(run)], cwd=ROOT)
    if done.returncode != 0:
        raise FlowError(f"the flow stopped with exit code {done.returncode}, see {run}")

    setup, hold = slacks({corner: (run / f"sta_{corner}.log").read_text() for corner in CORNERS})
    violations = route_violations((run / ROUTE_LOG).read_text(), (run / "final_drc.log").read_text())
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (FlowError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
