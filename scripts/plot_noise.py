import argparse
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np
from plot_response import finish

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")


def input_density(folder):
    response = np.loadtxt(folder / "response.txt", skiprows=1)
    noise = np.loadtxt(folder / "noise.txt", skiprows=1)
    gain = np.interp(noise[:, 0], response[:, 0], np.hypot(response[:, 1], response[:, 2]))
    return noise[:, 0], noise[:, 1] / gain


def main():
    parser = argparse.ArgumentParser(description="Plot the input-referred noise density of a signoff run")
    parser.add_argument("run", type=Path, help="spec folder of the run, e.g. build/signoff/lpf/spec")
    parser.add_argument("png", type=Path)
    args = parser.parse_args()

    figure, axis = plt.subplots(figsize=(6.4, 3.6), dpi=110)
    for corner in CORNERS:
        freq, density = input_density(args.run / "response" / corner)
        axis.semilogx(freq / 1e6, density * 1e9, label=corner)

    axis.axvspan(10, 250, color="0.9", lw=0, label="10 to 250 MHz")
    axis.set_ylim(bottom=0)
    finish(figure, axis, args.png, "input noise density (nV/rtHz)",
           "Input-referred noise density after trim, from .noise, three biquads extracted,\n"
           "response bench of the signoff run in .ci/run, plotted by scripts/plot_noise.py", xlim=(5, 300))


if __name__ == "__main__":
    main()
