#!/usr/bin/env python3
"""Plots of the tuning curves and the lock transient"""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]


def tuning(runs, out, label):
    """Each band's measured points at the model bench's control voltages, a corner a colour."""
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for path in runs:
        corner = path.parent.name
        color = f"C{['tt', 'ss_hot', 'ff_cold'].index(corner)}"
        data = np.loadtxt(path, delimiter=",", skiprows=1, ndmin=2)
        bands = sorted({int(band) for band in data[:, 0]})
        print(f"plot_runs: {len(bands)} bands, {len(data)} points from {path}", file=sys.stderr)
        if len(data) < 3 * len(bands):
            raise SystemExit(f"plot_runs: {path} holds under three control voltages a band")
        for k, band in enumerate(bands):
            rows = data[data[:, 0] == band]
            rows = rows[np.argsort(rows[:, 1])]
            axes.plot(rows[:, 1], rows[:, 2] / 1e9, marker=".", color=color, label=corner if k == 0 else None)
        # the band search's start, where the osc bench of the same run wrote it
        preset = path.parents[2] / "osc" / corner / "preset.csv"
        if preset.exists():
            band, volts, hertz = np.loadtxt(preset, delimiter=",", skiprows=1)
            axes.plot([volts], [hertz / 1e9], marker="o", color=color)
            axes.axvline(volts, color=color, linestyle=":", linewidth=0.8)
    axes.axhspan(4.0, 5.0, color="0.9", zorder=0)
    axes.axhline(4.0 * 127 / 128, color="0.5", linestyle="--", linewidth=0.8)
    axes.set_xlabel("vctrl (V); circles: vpreset and the slowest band there")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title(f"Bands, four control voltages each (model bench's runs), {label}", fontsize=8)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out)


def lock(runs, out, label):
    figure, axes = plt.subplots(figsize=(6, 3.4), dpi=100)
    for path in runs:
        corner = path.parent.name
        edge, offset = np.loadtxt(path, delimiter=",", skiprows=1, unpack=True, ndmin=2)
        print(f"plot_runs: {len(edge)} cycles from {path}", file=sys.stderr)
        axes.plot((edge - edge[0]) * 1e9, offset * 1e12, marker=".", label=corner)
    axes.axhspan(-20, 20, color="0.9", zorder=0)
    axes.set_xlabel("time from the first pumped cycle (ns)")
    axes.set_ylabel("fb minus ref (ps)")
    axes.set_title(f"Lock from 1/8 of a period, whole transistor deck, {label}", fontsize=9)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out)


def main():
    parser = argparse.ArgumentParser(description="Draw the tuning curves and the lock transient from bench runs.")
    parser.add_argument("--tuning", nargs="*", default=[], help="tuning.csv of model runs, one a corner")
    parser.add_argument("--loop", nargs="*", default=[], help="closed_loop.csv of loop runs, one a corner")
    parser.add_argument("--label", required=True, help="the run that made the data")
    args = parser.parse_args()
    if args.tuning:
        tuning([Path(path) for path in args.tuning], ROOT / "doc/plots/tuning.png", args.label)
    if args.loop:
        lock([Path(path) for path in args.loop], ROOT / "doc/plots/lock.png", args.label)


if __name__ == "__main__":
    main()
