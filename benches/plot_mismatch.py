#!/usr/bin/env python3
"""Plots of the mismatch benches"""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from qclk import clocks, sim  # noqa: E402

FROM = 1.5e-9


def tie(runs, vdd, out, label):
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    for name, path in runs:
        data = sim.read_wrdata(path, ["v(i)", "v(p0)", "v(p180)"])
        edges = clocks.measure.edges(data["time"], data["v(i)"], vdd / 2)
        edges = edges[edges >= FROM]
        count = np.arange(edges.size)
        slope, offset = np.polyfit(count, edges, 1)
        error = (edges - slope * count - offset) * 1e12
        axes.plot(edges * 1e9, error, label=f"{name}: {np.ptp(error):.2f} ps p-p")
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("TIE of I (ps)")
    axes.set_title(f"5 mV at 100 MHz on vdd, 5 GHz, {label}", fontsize=9)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out)


def spacing(tables, out, label):
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    for k, (corner, path) in enumerate(tables):
        rows = np.genfromtxt(path, delimiter=",", names=True, dtype=None, encoding=None)
        x = np.arange(len(rows)) + 0.25 * k
        axes.plot(x, rows["mid_deg"] - 90, "o", color=f"C{k}", label=f"{corner} mid-scale")
    axes.axhline(0, color="0.5", lw=0.8)
    axes.set_xlabel("die (seeds 1 to 6), band (5, 4 GHz), pair (I-Q, Ib-Qb)")
    axes.set_ylabel("rising spacing - 90 (deg)")
    axes.set_title(f"Before trim, {label}", fontsize=9)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--vdd", type=float, default=0.7)
    parser.add_argument("--tie", nargs="*", default=[], help="NAME=supply.txt")
    parser.add_argument("--spacing", nargs="*", default=[], help="CORNER=quad.csv")
    parser.add_argument("--label", default="")
    parser.add_argument("--out", type=Path, default=ROOT / "doc/plots")
    args = parser.parse_args()
    if args.tie:
        tie([item.split("=", 1) for item in args.tie], args.vdd, args.out / "supply_tie.png", args.label)
    if args.spacing:
        spacing([item.split("=", 1) for item in args.spacing], args.out / "quad_pre_trim.png", args.label)


if __name__ == "__main__":
    main()
