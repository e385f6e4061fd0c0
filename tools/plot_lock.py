#!/usr/bin/env python3
"""Lock transient of a loop run: vtune, and frequency and phase against the reference."""
import argparse

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np


def rising(time, value, level):
    below = value[:-1] < level
    above = value[1:] >= level
    index = np.where(below & above)[0]
    return time[index] + (level - value[index]) / (value[index + 1] - value[index]) * (time[index + 1] - time[index])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("wave")
    parser.add_argument("output")
    parser.add_argument("--core", required=True)
    parser.add_argument("--ref", required=True)
    parser.add_argument("--vtune", required=True)
    parser.add_argument("--level", type=float, default=0.6)
    parser.add_argument("--ratio", type=float, default=25.9)
    parser.add_argument("--reference", type=float, default=150e6)
    parser.add_argument("--title", default="")
    args = parser.parse_args()

    with open(args.wave) as handle:
        names = handle.readline().split()
    data = np.loadtxt(args.wave, skiprows=1)
    column = {name: data[:, i] for i, name in enumerate(names)}
    time = column["time"]
    core = rising(time, column[args.core], args.level if args.core != "core" else 0.0)
    reference = rising(time, column[args.ref], args.level)

    # Oscillator phase at each reference edge, less N cycles a reference cycle
    index = np.searchsorted(core, reference) - 1
    valid = (index >= 0) & (index < len(core) - 1)
    reference, index = reference[valid], index[valid]
    cycles = index + (reference - core[index]) / (core[index + 1] - core[index])
    target = args.ratio * args.reference
    phase = (cycles - args.ratio * np.arange(len(cycles))) / target
    phase -= phase[-40:].mean()
    window = 40
    error = [(np.polyfit(np.arange(window + 1), cycles[k - window:k + 1], 1)[0] * args.reference / target - 1) * 1e6
             for k in range(window, len(cycles))]

    figure, axes = plt.subplots(3, 1, figsize=(8, 7), sharex=True)
    axes[0].plot(time * 1e6, column[args.vtune], linewidth=0.5)
    axes[0].set_ylabel("vtune (V)")
    axes[1].plot(reference * 1e6, phase * 1e12, linewidth=0.8)
    axes[1].set_ylabel("oscillator phase (ps)")
    axes[2].plot(reference[window:] * 1e6, error, linewidth=0.8)
    axes[2].axhspan(-10, 10, color="tab:green", alpha=0.15)
    axes[2].set_ylim(-200, 200)
    axes[2].set_ylabel("40-cycle frequency error (ppm)")
    axes[2].set_xlabel("time (us)")
    for axis in axes:
        axis.grid(alpha=0.3)
    figure.suptitle(args.title, fontsize=9)
    figure.tight_layout()
    figure.savefig(args.output, dpi=90)


if __name__ == "__main__":
    main()
