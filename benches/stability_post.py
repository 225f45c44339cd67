import os
import sys
from pathlib import Path

from lpf import measure
from lpf.bench import SimulationError, read_table

AMPS = ("a1", "b1", "a2", "b2", "a3", "b3")
PHASES = {"180": False, "0": True}


def loops(folder):
    levels = sorted({path.name.split("-")[1] for path in folder.glob("loop-*-v.txt")}, key=float)
    if len(levels) != 2:
        raise SimulationError(f"expected probe runs at codes 0 and 7, found trim levels {levels}")
    for level, code in zip(levels, (0, 7)):
        for amp in AMPS:
            for phase, common_mode in PHASES.items():
                stem = f"loop-{level}-{amp}-{phase}"
                volts = read_table(folder / f"{stem}-v.txt", 5)
                amps = read_table(folder / f"{stem}-i.txt", 5)
                if volts.shape != amps.shape or (volts[:, 0] != amps[:, 0]).any():
                    raise SimulationError(f"{stem}: the two probe runs have different sweeps")
                t = measure.pair_return_ratio(volts[:, 1] + 1j * volts[:, 2], volts[:, 3] + 1j * volts[:, 4],
                                              amps[:, 1] + 1j * amps[:, 2], amps[:, 3] + 1j * amps[:, 4],
                                              common_mode)
                yield code, amp, common_mode, measure.phase_margin_deg(volts[:, 0], t)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    margins = list(loops(folder))
    rows = [f"code {code} {amp} {'cm' if cm else 'dm'} {pm:.1f} deg" for code, amp, cm, pm in margins]
    (folder / "margins.txt").write_text("\n".join(rows) + "\n")
    print(f"pm_diff_deg = {min(pm for *_, cm, pm in margins if not cm):.2f}")
    print(f"pm_cm_deg = {min(pm for *_, cm, pm in margins if cm):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
