import argparse
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")


def finish(figure, axis, png, ylabel, title, xlim=(5, 2000)):
    """The axes, labels and legend that every plot of a run shares, and the file."""
    axis.set_xlim(*xlim)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel(ylabel)
    axis.set_title(title, fontsize=7)
    axis.grid(True, which="both", lw=0.3)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(png)


def main():
    parser = argparse.ArgumentParser(description="Plot the trimmed responses of a signoff run")
    parser.add_argument("run", type=Path, help="spec folder of the run, e.g. build/signoff/lpf/spec")
    parser.add_argument("png", type=Path)
    args = parser.parse_args()

    figure, axis = plt.subplots(figsize=(6.4, 3.6), dpi=110)
    for corner in CORNERS:
        table = np.loadtxt(args.run / "response" / corner / "response.txt", skiprows=1)
        freq, gain = table[:, 0], np.hypot(table[:, 1], table[:, 2])
        reference = np.interp(np.log10(10e6), np.log10(freq), 20 * np.log10(gain))
        axis.semilogx(freq / 1e6, 20 * np.log10(gain) - reference, label=corner)

    # SPECIFICATION MASK
    axis.plot([225, 225], [-3, -60], "k:", lw=0.8)
    axis.plot([275, 275], [-3, -60], "k:", lw=0.8)
    axis.plot([499.2], [-28], "kv", ms=6, label="28 dB at 499.2 MHz")

    axis.set_ylim(-60, 6)
    finish(figure, axis, args.png, "gain re 10 MHz (dB)",
           "Trimmed response, three biquads extracted, response bench of the signoff run in .ci/run\n"
           "plotted by scripts/plot_response.py")


if __name__ == "__main__":
    main()
