#!/usr/bin/env python3
"""Plot the phase error of a closed-loop run (phase_error.csv of benches/loop.py)."""
import argparse
import pathlib

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("csv")
    parser.add_argument("png")
    parser.add_argument("--title", default="Settling run at tt, N = 20, 400 ps then 50 ps steps, behavioural ring and dividers")
    args = parser.parse_args()

    data = numpy.loadtxt(args.csv, delimiter=",", skiprows=1, ndmin=2)
    time_ns = (data[:, 0] - data[0, 0]) * 1e9
    error_ps = data[:, 1] * 1e12

    figure, axis = plt.subplots(figsize=(6.4, 3.4), dpi=100)
    axis.plot(time_ns, error_ps, ".-", markersize=3, linewidth=0.8)
    axis.axhspan(-50, 50, color="0.9", zorder=0, label="lock row, 50 ps")
    axis.set_xlabel("time after the first phase step (ns)")
    axis.set_ylabel("feedback minus reference (ps)")
    axis.set_title(args.title, fontsize=9)
    axis.grid(True, linewidth=0.3)
    axis.legend(loc="upper right", fontsize=8)
    figure.tight_layout()
    figure.savefig(pathlib.Path(args.png))


if __name__ == "__main__":
    main()
