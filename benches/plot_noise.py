#!/usr/bin/env python3
"""Plot of phase noise by source"""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
SOURCES = {"ring": ("ring devices, in loop", "tab:blue"), "tune": ("tune source and bias, in loop", "tab:orange"),
           "pump": ("charge pump", "tab:green"), "r1": ("R1", "tab:purple"), "total": ("total", "black")}


def read(path):
    """The run note, its fields and the columns of a phase_noise.csv."""
    lines = path.read_text().splitlines()
    if len(lines) < 3 or not lines[0].startswith("# noise bench"):
        sys.exit(f"plot_noise: {path} is not a phase_noise.csv of the noise bench")
    note = lines[0].lstrip("# ")
    names = lines[1].lstrip("# ").split(",")
    data = np.loadtxt(path, delimiter=",", ndmin=2)
    if data.shape[1] != len(names) or not np.all(np.isfinite(data)):
        sys.exit(f"plot_noise: {path} has {data.shape[1]} columns against {len(names)} names, or bad values")
    fields = [field.strip() for field in note.split(",")]
    print(f"plot_noise: {data.shape[0]} offsets from {path}", file=sys.stderr)
    return fields, dict(zip(names, data.T))


def main():
    parser = argparse.ArgumentParser(description="Plot the phase noise that the noise bench wrote.")
    parser.add_argument("csv", nargs="?", default="build/signoff/qclk.sim.noise/spec/noise/ss_hot/phase_noise.csv")
    parser.add_argument("--wires", help="the same bench's phase_noise.csv at the doubled wire load")
    parser.add_argument("--out", default=str(ROOT / "doc/plots/phase_noise.png"))
    args = parser.parse_args()

    fields, columns = read(Path(args.csv))
    run = ", ".join(fields[:4])
    rj = next(field for field in fields if field.startswith("rj "))

    # draw
    figure, axes = plt.subplots(figsize=(6.4, 4.4), dpi=100)
    offset = columns["offset_hz"]
    axes.semilogx(offset, columns["free_ring_dbc"], color="tab:blue", linestyle=":", linewidth=1.0,
                  label="ring devices, free running")
    for name, (label, colour) in SOURCES.items():
        axes.semilogx(offset, columns[f"{name}_dbc"], color=colour, linewidth=1.8 if name == "total" else 1.2,
                      label=label)
    if args.wires:
        wire_fields, wires = read(Path(args.wires))
        wire_rj = next(field for field in wire_fields if field.startswith("rj "))
        for name in ("ring", "total"):
            label, colour = SOURCES[name]
            axes.semilogx(wires["offset_hz"], wires[f"{name}_dbc"], color=colour, linestyle="--", linewidth=1.0,
                          label=f"{label}, cwire 0.30 fF ({wire_rj})")
        rj = f"{rj} at cwire 0.15 fF"
    axes.axvspan(1e6, 100e6, color="0.9", zorder=0, label="jitter band, 1 to 100 MHz")
    axes.set_xlim(offset[0], offset[-1])
    axes.set_ylim(max(np.min(columns["total_dbc"]) - 40, -200), np.max(columns["total_dbc"]) + 10)
    axes.set_xlabel("offset from the carrier (Hz)")
    axes.set_ylabel("L(f) of I (dBc/Hz)")
    axes.set_title(f"Phase noise by source, {run}\n(estimate from the ISF and .noise, {rj})", fontsize=9)
    axes.legend(fontsize=7, loc="lower left")
    axes.grid(alpha=0.3, which="both")
    figure.tight_layout()

    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out, dpi=100)
    print(f"plot_noise: wrote {out} ({out.stat().st_size // 1024} kB)", file=sys.stderr)


if __name__ == "__main__":
    main()
