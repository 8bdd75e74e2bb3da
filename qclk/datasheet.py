"""Datasheet of qclk from a sign-off run's spec/table.md and spec/values.csv"""

import csv
import re
import tomllib
from pathlib import Path

CORNERS = ["tt", "ss_hot", "ff_cold"]
TABLE_HEAD = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
VALUES_HEAD = ["row", "where", "value", "unit", "netlist"]
# figures that are estimates from simulated sensitivities and device noise:
# ngspice's devices are silent in transient
ESTIMATE_BENCHES = ("noise.",)
# figures of the fitted loop model, not of the transistors
MODEL_BENCHES = ("model.", "model_ramp.")

# the top level's pins, in the order of its .subckt line
PINS = {
    "ref": "reference clock in, 250 to 312.5 MHz",
    "en_bias": "bias enable, from the controller",
    "en_ring": "ring enable, from the controller",
    "en_cp": "charge pump enable, from the controller",
    "preset": "ties vctrl to vpreset while high (band search), from the controller",
    "b0": "band code, bit 0", "b1": "band code, bit 1", "b2": "band code, bit 2",
    "icp0": "pump current code, bit 0", "icp1": "pump current code, bit 1",
    "tq0": "Q skew trim, bit 0", "tq1": "Q skew trim, bit 1", "tq2": "Q skew trim, bit 2",
    "tq3": "Q skew trim, bit 3", "tq4": "Q skew trim, bit 4",
    "tqb0": "Qb skew trim, bit 0", "tqb1": "Qb skew trim, bit 1", "tqb2": "Qb skew trim, bit 2",
    "tqb3": "Qb skew trim, bit 3", "tqb4": "Qb skew trim, bit 4",
    "sel0": "monitor input select, bit 0", "sel1": "monitor input select, bit 1",
    "sel2": "monitor input select, bit 2",
    "pol": "monitor XOR polarity", "swap": "monitor comparator chop swap",
    "cmp_clk": "monitor comparator clock",
    "c0": "monitor ladder code, bit 0", "c1": "monitor ladder code, bit 1",
    "c2": "monitor ladder code, bit 2", "c3": "monitor ladder code, bit 3",
    "c4": "monitor ladder code, bit 4", "c5": "monitor ladder code, bit 5",
    "i": "clock out, 0 deg", "q": "clock out, 90 deg", "ib": "clock out, 180 deg",
    "qb": "clock out, 270 deg",
    "fb": "feedback clock, output /16, to the pfd", "div4": "output /4, the controller's counting clock",
    "ld": "lock detect pulse of the pfd, to the controller", "cmp_out": "monitor comparator out, to the controller",
    "vdd_ring": "supply of the ring and its tune, 0.7 V +/- 5% (all vdd pins joined outside the IP)",
    "vdd_buf": "supply of the phase buffers", "vdd_div": "supply of the divider and its dummy loads",
    "vdd_loop": "supply of the pfd, pump, filter and bias", "vdd_mon": "supply of the monitor",
    "vdd_ctl": "supply of the control bits' kit buffers", "vss": "ground",
}


def read_table(path):
    """spec/table.md as {about: {column: text}}; a missing file, head or cell fails."""
    lines = Path(path).read_text().splitlines()
    if len(lines) < 2:
        raise ValueError(f"{path}: no table")
    head = [cell.strip() for cell in lines[0].strip().strip("|").split("|")]
    if head != TABLE_HEAD:
        raise ValueError(f"{path}: unexpected head {head}")
    found = {}
    for number, line in enumerate(lines[2:], start=3):
        if not line.strip():
            continue
        cells = [cell.strip() for cell in re.split(r"(?<!\\)\|", line.strip().strip("|"))]
        if len(cells) != len(TABLE_HEAD):
            raise ValueError(f"{path}:{number}: {len(cells)} cells, not {len(TABLE_HEAD)}")
        found[cells[0].replace(r"\|", "|")] = dict(zip(TABLE_HEAD, cells))
    return found


def read_values(path):
    """spec/values.csv as {row: {where: [(value, netlist)]}}; a bad record fails."""
    found = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != VALUES_HEAD:
            raise ValueError(f"{path}: unexpected head {reader.fieldnames}")
        for number, record in enumerate(reader, start=2):
            if not record["row"] or not record["where"]:
                raise ValueError(f"{path}:{number}: a record without row or where")
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise ValueError(f"{path}:{number}: value {record['value']!r} is not a number") from None
            found.setdefault(record["row"], {}).setdefault(record["where"], []).append((value, record["netlist"]))
    return found


def rows(config, root):
    """Every [[spec]] row of a configuration and its includes, in order."""
    data = tomllib.loads(Path(config).read_text())
    includes = data.get("include", [])
    found = []
    for include in [includes] if isinstance(includes, str) else includes:
        found += rows(Path(root) / include, root)
    return found + data.get("spec", [])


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


def source(spec, netlists):
    """Where a row's figure comes from: estimate, model, or the values' netlist."""
    if spec["figure"].startswith(ESTIMATE_BENCHES):
        return "estimate"
    if spec["figure"].startswith(MODEL_BENCHES):
        return "model"
    return "/".join(sorted(netlists)) or "none"


def corner_cell(records):
    if not records:
        return ""
    numbers = [value for value, _ in records]
    return ", ".join(f"{number:.4g}" for number in numbers[:3]) + (" ..." if len(numbers) > 3 else "")


def pending_rows(path, name):
    """signoff/pending as [(key, reason)], the configuration's own name dropped from keys."""
    found = []
    for line in Path(path).read_text().splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        key, _, reason = line.partition(" ")
        if not reason.strip():
            raise ValueError(f"{path}: {key} has no reason")
        found.append((key.removeprefix(f"{name}:"), reason.strip()))
    return found


def pins(spice):
    """The top level's pins, from its .subckt line and continuations."""
    text = Path(spice).read_text()
    match = re.search(r"^\.subckt\s+qclk\s+(.*?)^(?!\+)", text, re.M | re.S)
    if not match:
        raise ValueError(f"{spice}: no .subckt qclk")
    names = " ".join(line.lstrip("+") for line in match.group(1).splitlines()).split()
    unknown = [pin for pin in names if pin not in PINS]
    stale = [pin for pin in PINS if pin not in names]
    if unknown or stale:
        raise ValueError(f"{spice}: pins without a description {unknown}, described pins that are gone {stale}")
    return names


def section(markdown, heading):
    """A level-2 section of a markdown file, its heading dropped."""
    text = Path(markdown).read_text()
    match = re.search(rf"^## {re.escape(heading)}\n(.*?)(?=^## |\Z)", text, re.M | re.S)
    if not match:
        raise ValueError(f"{markdown}: no section '{heading}'")
    return match.group(1).strip()


def row_table(specs, values, table):
    """Every row with its limit, its figure at each corner, where it comes from and its status."""
    lines = ["| Row | Limit | " + " | ".join(CORNERS) + " | Source | Status |",
             "|---|---|" + "---|" * len(CORNERS) + "---|---|"]
    for spec in specs:
        found = values.get(spec["name"], {})
        cells = [corner_cell([record for where, records in found.items() for record in records
                              if where.split()[0] == corner]) for corner in CORNERS]
        netlists = {netlist for records in found.values() for _, netlist in records}
        status = table.get(spec.get("about") or spec["name"], {}).get("Status", "not in the run")
        if not any(cells):
            cells = ["no figure"] + [""] * (len(CORNERS) - 1)
        lines.append(f"| {spec['name']} | {limit(spec)} | " + " | ".join(cells)
                     + f" | {source(spec, netlists)} | {status} |")
    return "\n".join(lines)
