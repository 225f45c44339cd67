import argparse
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np


def main():
    parser = argparse.ArgumentParser(description="Plot the model's response at every trim code at tt")
    parser.add_argument("csv", type=Path, help="code family written by make model-records")
    parser.add_argument("png", type=Path)
    args = parser.parse_args()

    table = np.genfromtxt(args.csv, delimiter=",", names=True)
    codes = [name for name in table.dtype.names if name.startswith("code")]
    if len(codes) != 8:
        raise SystemExit(f"{args.csv}: {len(codes)} code columns, not 8")

    figure, axis = plt.subplots(figsize=(6.4, 3.6), dpi=110)
    freq = table["frequency_hz"]
    for name in codes:
        gain = 20 * np.log10(table[name])
        reference = np.interp(np.log10(10e6), np.log10(freq), gain)
        axis.semilogx(freq / 1e6, gain - reference, label=name.replace("code", "code "))

    axis.set_xlim(5, 1000)
    axis.set_ylim(-60, 6)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("gain re 10 MHz (dB)")
    axis.set_title("Every trim code at tt, from the model (lpf/model.py) with block runs of the three biquads extracted,\n"
                   "make model-records, plotted by scripts/plot_codes.py", fontsize=7)
    axis.grid(True, which="both", lw=0.3)
    axis.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(args.png)


if __name__ == "__main__":
    main()
