#!/usr/bin/env python3
"""Tuning curves of every code, with and without the varactor blocks."""
import argparse

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np


def read_table(path):
    with open(path) as handle:
        header = handle.readline().split()
        if header[0] != "code":
            raise SystemExit(f"{path}: not a tuning table")
        voltages = np.array([float(v) for v in header[1:]])
        rows = np.loadtxt(handle, ndmin=2)
    return voltages, rows[:, 0].astype(int), rows[:, 1:] / 1e9


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("proposed")
    parser.add_argument("conventional")
    parser.add_argument("output")
    parser.add_argument("--title", default="")
    args = parser.parse_args()

    figure, axes = plt.subplots(1, 3, figsize=(12, 4.2))
    for axis, path, name in ((axes[0], args.proposed, "with varactor blocks"),
                             (axes[1], args.conventional, "one plain varactor")):
        voltages, codes, frequency = read_table(path)
        for row in frequency:
            axis.plot(voltages, row, color="tab:blue" if "blocks" in name else "tab:gray", linewidth=0.7)
        axis.axhspan(7.60, 7.98, color="tab:green", alpha=0.12)
        axis.set_xlabel("vtune (V)")
        axis.set_ylabel("VCO frequency (GHz)")
        axis.set_title(name)
        axis.grid(alpha=0.3)

    for path, name, colour in ((args.proposed, "with varactor blocks", "tab:blue"),
                               (args.conventional, "one plain varactor", "tab:gray")):
        voltages, codes, frequency = read_table(path)
        low, high = np.argmin(abs(voltages - 0.3)), np.argmin(abs(voltages - 0.9))
        gain = (frequency[:, high] - frequency[:, low]) / (voltages[high] - voltages[low]) * 1e3
        axes[2].plot(codes, gain, "o-", markersize=2.5, color=colour,
                     label=f"{name}, max/min {gain.max() / gain.min():.2f}")
    axes[2].set_xlabel("band code")
    axes[2].set_ylabel("K_VCO, mean 0.3 to 0.9 V (MHz/V)")
    axes[2].legend(fontsize=8)
    axes[2].grid(alpha=0.3)
    figure.suptitle(args.title, fontsize=9)
    figure.tight_layout()
    figure.savefig(args.output, dpi=90)


if __name__ == "__main__":
    main()
