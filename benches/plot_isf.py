#!/usr/bin/env python3
"""Plot of the ring ISF"""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from qclk import isf  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="Plot the ISF that the noise bench wrote.")
    parser.add_argument("csv", nargs="?", default="build/signoff/qclk.sim.noise/spec/noise/tt/isf.csv")
    parser.add_argument("--out", default=str(ROOT / "doc/plots/isf.png"))
    args = parser.parse_args()

    # read the run note and samples
    path = Path(args.csv)
    note = path.read_text().splitlines()[0].lstrip("# ")
    phase, gamma, _ = np.loadtxt(path, delimiter=",", unpack=True)
    print(f"plot_isf: {len(phase)} samples from {path}", file=sys.stderr)
    fields = [field.strip() for field in note.split(",")]
    run = ", ".join(fields[:3] + fields[4:5])

    # fit the series again for the curve
    harmonics = min(12, (len(phase) - 1) // 2)
    coefficients, angles = isf.fourier(phase, gamma, harmonics)
    result = isf.Isf(phase, gamma, gamma, 0.0, coefficients, angles, isf.periodic_rms(phase, gamma))
    curve = np.linspace(0, 2 * np.pi, 361)

    # draw
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    axes.plot(np.degrees(curve), result.at(curve), color="tab:blue", linewidth=1.2, label="Fourier series")
    axes.plot(np.degrees(phase), gamma, "o", color="tab:blue", markersize=3, label="kicked samples")
    axes.axhline(result.c0 / 2, color="tab:red", linestyle="--", linewidth=1.0,
                 label=f"c0/2, c0 = {result.c0:.3f}, c0/c1 = {result.c0_ratio:.3f}")
    axes.axhline(0, color="black", linewidth=0.5)
    axes.set_xlim(0, 360)
    axes.set_xticks(range(0, 361, 45))
    axes.set_xlabel("phase after the rising zero crossing of p0 - p180 (deg)")
    axes.set_ylabel("ISF of p0")
    axes.set_title(f"Ring ISF, {run}\n(from the schematic, gamma_rms = {result.rms:.3f})", fontsize=9)
    axes.legend(fontsize=7, loc="upper center")
    axes.grid(alpha=0.3)
    figure.tight_layout()

    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out, dpi=100)
    print(f"plot_isf: wrote {out} ({out.stat().st_size // 1024} kB)", file=sys.stderr)


if __name__ == "__main__":
    main()
