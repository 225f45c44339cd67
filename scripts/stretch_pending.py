import json
import re
import sys
import tomllib
from pathlib import Path

NOTE = re.compile(r"stretch row (\S+), (met|missed|measured|not measured)\b")
OPEN_STATES = ("missed", "not measured")


def stretch_rows(config):
    """Bounded and unbounded stretch rows of a configuration and the files it includes."""
    config = Path(config)
    data = tomllib.loads(config.read_text())
    rows = {row["name"]: ("min" in row or "max" in row) for row in data.get("spec", []) if row.get("stretch")}
    for include in [data["include"]] if isinstance(data.get("include"), str) else data.get("include", []):
        rows.update(stretch_rows(include))
    return rows


def pending_keys(path):
    keys = set()
    for line in Path(path).read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            keys.add(line.split()[0])
    return keys


def stretch_states(report):
    """Each stretch row's state as signoff's spec notes give it."""
    data = json.loads(Path(report).read_text())
    try:
        notes = data["checks"]["spec"]["notes"]
    except (KeyError, TypeError):
        raise ValueError(f"{report}: no spec section with notes")
    states = {}
    for note in notes:
        if not note.startswith("stretch row"):
            continue
        match = NOTE.match(note)
        if not match:
            raise ValueError(f"{report}: garbled stretch note: {note}")
        name, state = match.groups()
        if name in states:
            raise ValueError(f"{report}: stretch row {name} given twice")
        states[name] = state
    return states


def problems(report, config, pending):
    rows = stretch_rows(config)
    states = stretch_states(report)
    keys = pending_keys(pending)
    found = []
    for name in sorted(rows):
        state = states.get(name)
        if state is None:
            found.append(f"{name}: no state in the report")
        elif state in OPEN_STATES and name not in keys:
            found.append(f"{name}: {state}, and no pending row")
        elif state == "met" and name in keys:
            found.append(f"{name}: {state}, yet a pending row stands")
    for name in sorted(set(states) - set(rows)):
        found.append(f"{name}: in the report, not in {config}")
    return found


def main(report, config, pending):
    found = problems(report, config, pending)
    for line in found:
        print(f"stretch rows: {line}")
    if found:
        return 1
    missed = sorted(name for name, state in stretch_states(report).items() if state in OPEN_STATES)
    print(f"stretch rows: {len(missed)} missed, each with its pending row: {' '.join(missed) or 'none'}")
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: stretch_pending.py REPORT.json CONFIG.toml PENDING")
    sys.exit(main(*sys.argv[1:]))
