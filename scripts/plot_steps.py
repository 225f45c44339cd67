import argparse
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np
from plot_response import finish

LABELS = ("0 dB", "-4 dB", "-8 dB", "-12 dB")


def main():
    parser = argparse.ArgumentParser(description="Plot the trimmed response of every gain step at tt")
    parser.add_argument("run", type=Path, help="spec folder of the run, e.g. build/signoff/lpf/spec")
    parser.add_argument("png", type=Path)
    args = parser.parse_args()

    table = np.loadtxt(args.run / "gainstep" / "tt" / "gainstep_response.txt", skiprows=1)
    if table.ndim != 2 or table.shape[1] != 1 + len(LABELS):
        raise SystemExit(f"gainstep_response.txt holds {table.shape}, not a frequency and {len(LABELS)} steps")
    figure, axis = plt.subplots(figsize=(6.4, 3.6), dpi=110)
    for column, label in enumerate(LABELS, start=1):
        axis.semilogx(table[:, 0] / 1e6, 20 * np.log10(table[:, column]), label=label)

    axis.set_ylim(-60, 10)
    finish(figure, axis, args.png, "gain from the source (dB)",
           "Gain steps at the tester's code, tt, three biquads extracted, gain-step bench of the signoff run in "
           ".ci/run\nplotted by scripts/plot_steps.py")


if __name__ == "__main__":
    main()
