#!/usr/bin/env python3
"""Phase-step response of the settling run against the model's, from sqmeasure agreement --out."""
import argparse

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("table")
    parser.add_argument("output")
    parser.add_argument("--reference", type=float, default=150e6)
    parser.add_argument("--title", default="")
    args = parser.parse_args()

    data = np.loadtxt(args.table, skiprows=1)
    if data.ndim != 2 or data.shape[1] != 3:
        raise SystemExit(f"{args.table}: expected the columns cycle, transistor_ps and model_ps")
    time = data[:, 0] / args.reference * 1e6
    transistor, model = data[:, 1], data[:, 2]

    figure, axes = plt.subplots(2, 1, figsize=(8, 5.5), sharex=True, gridspec_kw={"height_ratios": [3, 1]})
    axes[0].plot(time, transistor, linewidth=1.0, label="settling run (transistor detector, pump and filter)")
    axes[0].plot(time, model, linewidth=1.0, linestyle="--", label="model")
    axes[0].set_ylabel("phase error (ps)")
    axes[0].legend(loc="lower right", fontsize="small")
    axes[1].plot(time, model - transistor, linewidth=0.8, color="tab:red")
    axes[1].set_ylabel("model less run (ps)")
    axes[1].set_xlabel("time from the step (us)")
    for axis in axes:
        axis.grid(alpha=0.3)
    if args.title:
        figure.suptitle(args.title, fontsize="medium")
    figure.tight_layout()
    figure.savefig(args.output, dpi=120)


if __name__ == "__main__":
    main()
