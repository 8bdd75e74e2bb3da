#!/usr/bin/env python3
"""Results table of a sign-off run"""

import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ["tt", "ss_hot", "ff_cold"]
BEGIN = "<!-- results table: written by benches/results.py from a run's spec/values.csv -->"
END = "<!-- end of results table -->"
LOOP_BEGIN = "<!-- loop table: written by benches/results.py from a run's loop logs -->"
LOOP_END = "<!-- end of loop table -->"
CPU_BEGIN = "<!-- cpu table: written by benches/results.py from a run's logs -->"
CPU_END = "<!-- end of cpu table -->"
# the loop bench's printed figures, in the table's order
LOOP_FIGURES = [("lock_ps", "lock (ps)"), ("drift_ps_per_cycle", "drift (ps a cycle)"),
                ("model_error_pct", "model error (%)"), ("initial_error_ps", "step (ps)"),
                ("settle_ns", "settled (ns)"), ("count_ok", "count /16"), ("band", "band"),
                ("preset_vctrl", "preset vctrl (V)"), ("kvco_ghz_per_v", "Kvco (GHz/V)"),
                ("run_ns", "run (ns)"), ("cpu_s", "CPU (s)")]
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (-?[0-9.eE+-]+)\s*$")
# ngspice's rusage: the CPU time of a deck's run
NGSPICE_CPU = re.compile(r"^Total CPU time \(seconds\) = ([0-9.eE+-]+)")


def rows(config):
    """Every row of the configuration and its includes, in order, with its limit."""
    data = tomllib.loads(config.read_text())
    found = []
    for include in [data["include"]] if isinstance(data.get("include"), str) else data.get("include", []):
        found += rows(ROOT / include)
    for spec in data.get("spec", []):
        found.append(spec)
    return found


def limit(spec):
    unit = f" {spec['unit']}" if spec.get("unit") else ""
    if "min" in spec and "max" in spec:
        text = f"{spec['min']} to {spec['max']}{unit}"
    elif "max" in spec:
        text = f"at most {spec['max']}{unit}"
    elif "min" in spec:
        text = f"at least {spec['min']}{unit}"
    else:
        text = "stated"
    return text + (", stretch" if spec.get("stretch") else "")


def read_values(path):
    values = {}
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            if not record.get("row") or not record.get("where"):
                raise ValueError(f"{path}: a record without row or corner: {record}")
            values.setdefault((record["row"], record["where"]), []).append(record)
    return values


def cell(records):
    if not records:
        return ""
    netlists = {record["netlist"] for record in records}
    numbers = [float(record["value"]) for record in records]
    text = ", ".join(f"{number:.4g}" for number in numbers[:3]) + (" ..." if len(numbers) > 3 else "")
    return text if netlists <= {"schematic", ""} else f"{text} ({'/'.join(sorted(netlists))})"


def at_corner(values, name, corner):
    """The records of a row at a corner, its own load variant (tt cwire=3e-16) included."""
    return [record for (row, where), records in values.items() for record in records
            if row == name and where.split()[0] == corner]


def table(values, specs):
    lines = ["| Row | Limit | " + " | ".join(CORNERS) + " | Figure |",
             "|---|---|" + "---|" * len(CORNERS) + "---|"]
    for spec in specs:
        cells = [cell(at_corner(values, spec["name"], corner)) for corner in CORNERS]
        if not any(cells):
            cells = ["no figure"] + [""] * (len(CORNERS) - 1)
        lines.append(f"| {spec['name']} | {limit(spec)} | " + " | ".join(cells) + f" | {spec['figure']} |")
    return "\n".join(lines)


def printed(path):
    """Every "name = number" line of a bench's log, the last of each name."""
    figures = {}
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def run_folders(run, bench):
    """The bench's run folders in a sign-off run: {where: folder}, where as tt or tt_cwire_3e-16."""
    base = Path(run) / "spec" / bench
    return {folder.name: folder for folder in sorted(base.iterdir()) if folder.is_dir()} if base.is_dir() else {}


def cpu_of(folder):
    """CPU seconds of one run: a command bench's cpu_s, or the sum of a deck's ngspice runs."""
    total, found = 0.0, False
    for log in sorted(folder.glob("*.log")):
        figures = printed(log)
        if "cpu_s" in figures:
            return figures["cpu_s"]
        for line in log.read_text(errors="replace").splitlines():
            match = NGSPICE_CPU.match(line.strip())
            if match:
                total, found = total + float(match.group(1)), True
    return total if found else None


def loop_table(run):
    folders = run_folders(run, "loop")
    if not folders:
        raise SystemExit(f"results: {run} holds no loop runs")
    lines = ["| Corner | " + " | ".join(title for _, title in LOOP_FIGURES) + " |",
             "|---|" + "---|" * len(LOOP_FIGURES)]
    for where, folder in folders.items():
        logs = list(folder.glob("command.log"))
        figures = printed(logs[0]) if logs else {}
        cells = [f"{figures[name]:.4g}" if name in figures else "none" for name, _ in LOOP_FIGURES]
        lines.append(f"| {where} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def cpu_table(run, benches):
    """CPU minutes of each bench at each corner and load, and the sum."""
    wheres = sorted({where for bench in benches for where in run_folders(run, bench)},
                    key=lambda w: (CORNERS.index(w.split("_cwire")[0]) if w.split("_cwire")[0] in CORNERS else 9, w))
    lines = ["| Bench | " + " | ".join(wheres) + " | Sum |", "|---|" + "---|" * (len(wheres) + 1)]
    grand = 0.0
    for bench in benches:
        folders = run_folders(run, bench)
        cells, total = [], 0.0
        for where in wheres:
            seconds = cpu_of(folders[where]) if where in folders else None
            cells.append("" if where not in folders else ("no record" if seconds is None else f"{seconds / 60:.1f}"))
            total += seconds or 0.0
        grand += total
        lines.append(f"| {bench} | " + " | ".join(cells) + f" | {total / 60:.1f} |")
    lines.append("| all | " + " | ".join("" for _ in wheres) + f" | {grand / 60:.1f} |")
    return "\n".join(lines)


def benches(config):
    return [bench["name"] for bench in tomllib.loads(config.read_text()).get("bench", [])]


def replace(text, begin, end, body, readme):
    if begin not in text or end not in text:
        raise SystemExit(f"results: {readme} has no markers {begin}")
    head, rest = text.split(begin, 1)
    _, tail = rest.split(end, 1)
    return head + "\n".join([begin, "", body, "", end]) + tail


def main():
    parser = argparse.ArgumentParser(description="Write the README's results table from a sign-off run.")
    parser.add_argument("run", help="the run's folder, holding spec/values.csv")
    parser.add_argument("--label", required=True, help="the run that made the figures")
    parser.add_argument("--readme", default=str(ROOT / "README.md"))
    args = parser.parse_args()

    values = read_values(Path(args.run) / "spec/values.csv")
    print(f"results: {sum(len(v) for v in values.values())} figures from {args.run}", file=sys.stderr)
    body = "\n".join([f"Figures of the {args.label}. Several figures in one cell are the values "
                      "that the bench printed under that row (one a reference, band or seed group); a row "
                      "ending in _wires is at cwire 0.30 fF.", "",
                      table(values, rows(ROOT / "signoff/qclk.toml"))])
    readme = Path(args.readme)
    text = replace(readme.read_text(), BEGIN, END, body, readme)
    text = replace(text, LOOP_BEGIN, LOOP_END,
                   f"The loop bench in the {args.label}, from the figures it printed:\n\n" + loop_table(args.run), readme)
    text = replace(text, CPU_BEGIN, CPU_END,
                   f"CPU minutes of each bench in the {args.label}, from each run's own record (a command "
                   "bench's cpu_s, a deck's ngspice rusage):\n\n"
                   + cpu_table(args.run, benches(ROOT / "signoff/qclk.toml")), readme)
    readme.write_text(text)
    print(f"results: wrote the table into {readme}", file=sys.stderr)


if __name__ == "__main__":
    main()
