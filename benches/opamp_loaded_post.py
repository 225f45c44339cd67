import os
import sys
from pathlib import Path

from lpf import measure
from lpf.bench import SimulationError, read_table

COLUMNS = ("v-sweep", "outp", "outn", "vcm")


def main():
    path = Path(os.environ["SIGNOFF_DIR"]) / "swing.txt"
    if not path.exists():
        raise SimulationError(f"{path} was not written")
    names = path.read_text().split("\n", 1)[0].split()
    devices = names[len(COLUMNS):]
    if tuple(names[:len(COLUMNS)]) != COLUMNS or not devices or not all(d.startswith("m_") for d in devices):
        raise SimulationError(f"{path}: unexpected columns {names}")
    table = read_table(path, len(names))
    up, down, limits = measure.output_swing(table[:, 0], table[:, 1], table[:, 2], table[:, 3], table[:, 4:])
    (path.parent / "swing_limit.txt").write_text(
        "".join(f"{way}: {devices[k][2:]} leaves saturation first\n" for way, k in zip(("rising sweep", "falling sweep"), limits)))
    print(f"swing_mv = {min(up, down) * 1e3:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
