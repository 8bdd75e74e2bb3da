#!/usr/bin/env python3
"""Wire-load report"""

import argparse
import csv
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ["tt", "ss_hot", "ff_cold"]
SUFFIX = "_wires"
# The plan asks for a circuit change where a margin falls under a quarter of its limit.
QUARTER = 0.25


def specs(config):
    data = tomllib.loads(config.read_text())
    found = []
    includes = data.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        found += specs(ROOT / include)
    return found + data.get("spec", [])


def read_values(path):
    values = {}
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            values.setdefault((record["row"], record["where"]), []).append(float(record["value"]))
    return values


def margin(spec, value):
    """Distance from value to the nearest bound, positive inside; None for a stated row."""
    distances = []
    if "max" in spec:
        distances.append(spec["max"] - value)
    if "min" in spec:
        distances.append(value - spec["min"])
    return min(distances) if distances else None


def worst(spec, numbers):
    if not numbers:
        return None
    if "max" in spec or "min" in spec:
        return min(numbers, key=lambda value: margin(spec, value))
    return max(numbers, key=abs)


def scale(spec):
    """The size of the limit that a margin is compared with."""
    bounds = [abs(spec[key]) for key in ("min", "max") if key in spec]
    if "min" in spec and "max" in spec:
        return abs(spec["max"] - spec["min"])
    return bounds[0] if bounds else None


def limit_text(spec):
    unit = f" {spec['unit']}" if spec.get("unit") else ""
    if "min" in spec and "max" in spec:
        return f"{spec['min']} to {spec['max']}{unit}"
    if "max" in spec:
        return f"at most {spec['max']}{unit}"
    if "min" in spec:
        return f"at least {spec['min']}{unit}"
    return "stated"


def number(value):
    return "no figure" if value is None else f"{value:.4g}"


def report(values, rows, pending, label):
    lines = [
        "# Wire loads: how each margin moves when cwire doubles",
        "",
        "Written by benches/wire_loads.py from spec/values.csv of the " + label + "; not edited by hand.",
        "Every local net carries cwire to vss: 0.15 fF at every corner, 0.30 fF in a row ending in _wires",
        "(the plan, \"Views and the one layout step\"). All figures are from the schematic netlists; random",
        "jitter and the ISF are estimates from the ISF and .noise. A margin is the distance from the worst",
        "figure to the nearest bound, positive when met; the share is the margin over the limit.",
        "",
        "| Row | Corner | Limit | Figure, 0.15 fF | Figure, 0.30 fF | Margin, 0.15 fF | Margin, 0.30 fF | Move | Share at 0.30 fF | Note |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    by_name = {spec["name"]: spec for spec in rows}
    thin = []
    for twin in rows:
        if not twin["name"].endswith(SUFFIX) or "cwire" not in twin.get("at", {}):
            continue
        base = by_name.get(twin["name"][:-len(SUFFIX)])
        if base is None:
            raise SystemExit(f"wire_loads: {twin['name']} has no row without its suffix")
        loads = twin["at"]["cwire"]
        for corner in twin.get("corners", CORNERS):
            before = worst(base, values.get((base["name"], corner), []))
            after_numbers = []
            for load in loads:
                after_numbers += values.get((twin["name"], f"{corner} cwire={load:g}"), [])
            after = worst(twin, after_numbers)
            m0 = None if before is None else margin(base, before)
            m1 = None if after is None else margin(twin, after)
            move = None if m0 is None or m1 is None else m1 - m0
            share = None if m1 is None or not scale(twin) else m1 / scale(twin)
            notes = []
            if after is None:
                notes.append("pending" if f"qclk:spec:{twin['name']}" in pending else "no figure")
            elif m1 is not None and m1 < 0:
                notes.append("unmet")
            elif share is not None and share < QUARTER:
                notes.append("under a quarter of its limit")
                thin.append(f"{twin['name']} at {corner}")
            lines.append(f"| {twin['name']} | {corner} | {limit_text(twin)} | {number(before)} | {number(after)} | "
                         f"{number(m0) if m0 is not None else '-'} | {number(m1) if m1 is not None else '-'} | "
                         f"{number(move) if move is not None else '-'} | "
                         f"{f'{share:.0%}' if share is not None else '-'} | {', '.join(notes)} |")
    lines += ["", "Margins under a quarter of their limit at the doubled load: " + (", ".join(thin) or "none") + "."]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("run", help="a sign-off run's folder, holding spec/values.csv")
    parser.add_argument("--label", required=True, help="the run that made the figures")
    parser.add_argument("--out", default=str(ROOT / "doc/wire_loads.md"))
    args = parser.parse_args()
    values = read_values(Path(args.run) / "spec/values.csv")
    pending = {line.split()[0] for line in (ROOT / "signoff/pending").read_text().splitlines()
               if line.strip() and not line.startswith("#")}
    Path(args.out).write_text(report(values, specs(ROOT / "signoff/qclk.toml"), pending, args.label))
    print(f"wire_loads: wrote {args.out}")


if __name__ == "__main__":
    main()
