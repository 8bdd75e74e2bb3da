#!/usr/bin/env python3
"""Plots of the dies bench"""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from qclk import sim  # noqa: E402



def tie(runs, out, label):
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    for name, path in runs:
        rows = np.genfromtxt(path, delimiter=",", names=True)
        if rows.size < 8 or not np.all(np.isfinite(rows["tie_ps"])):
            raise sim.SimError(f"{path} holds no TIE record")
        axes.plot(rows["t_from_ripple_ps"] / 1e3, rows["tie_ps"],
                  label=f"{name}: {np.ptp(rows['tie_ps']):.2f} ps p-p")
    axes.set_xlabel("time from the ripple's start (ns)")
    axes.set_ylabel("TIE of I (ps)")
    axes.set_title(f"5 mV at 100 MHz on vdd, 5 GHz, {label}", fontsize=9)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out)


def spacing(tables, out, label):
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    for k, (corner, path) in enumerate(tables):
        rows = np.genfromtxt(path, delimiter=",", names=True)
        values = np.column_stack([rows["pre_iq_deg"], rows["pre_ibqb_deg"]]).ravel()
        if values.size == 0 or not np.all(np.isfinite(values)):
            raise sim.SimError(f"{path} holds no spacing before trim")
        x = np.arange(values.size) + 0.25 * k
        axes.plot(x, values, "o", color=f"C{k}", label=f"{corner} code 16")
    axes.axhline(0, color="0.5", lw=0.8)
    axes.set_xlabel("die (nominal, seeds 1 to 6), target (5, 4 GHz), pair (I-Q, Ib-Qb)")
    axes.set_ylabel("rising spacing - 90 (deg)")
    axes.set_title(f"Before trim, {label}", fontsize=9)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--tie", nargs="*", default=[], help="NAME=tie_nominal.csv")
    parser.add_argument("--spacing", nargs="*", default=[], help="CORNER=dies.csv")
    parser.add_argument("--label", default="")
    parser.add_argument("--out", type=Path, default=ROOT / "doc/plots")
    args = parser.parse_args()
    if args.tie:
        tie([item.split("=", 1) for item in args.tie], args.out / "supply_tie.png", args.label)
    if args.spacing:
        spacing([item.split("=", 1) for item in args.spacing], args.out / "quad_pre_trim.png", args.label)


if __name__ == "__main__":
    main()
