#!/usr/bin/env python3
"""Kit cell symbols for xschem"""

import re
import sys
from pathlib import Path

OUTPUTS = {"Y", "QN", "Q", "H", "L", "CON", "SN"}


def ports(netlist, cell):
    match = re.search(rf"(?m)^\.subckt {re.escape(cell)} (.*)$", netlist.read_text())
    if not match:
        sys.exit(f"kit_symbol: {cell} is not in {netlist}")
    return match[1].split()


def symbol(cell, names):
    # place pins by rule: VDD top, VSS bottom, inputs left, outputs right
    inputs = [name for name in names if name not in OUTPUTS | {"VDD", "VSS"}]
    outputs = [name for name in names if name in OUTPUTS]
    where = {"VDD": (0, -40), "VSS": (0, 100)}
    where |= {name: (-40, 20 * k) for k, name in enumerate(inputs)}
    where |= {name: (40, 20 * k) for k, name in enumerate(outputs)}
    lines = ["v {xschem version=3.4.6 file_version=1.2}", "G {}",
             "K {type=primitive", 'format="@name @pinlist @symname"', 'template="name=x1"}', "V {}", "S {}", "E {}",
             "B 4 -30 -30 30 90 {}", f"T {{{cell}}} -28 -28 0 0 0.15 0.15 {{}}", "T {@name} -28 92 0 0 0.15 0.15 {}"]
    for name in names:
        x, y = where[name]
        direction = "out" if name in outputs else "inout" if name in ("VDD", "VSS") else "in"
        lines.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={name} dir={direction}}}")
        lines.append(f"T {{{name}}} {x + (4 if x < 0 else -18 if x > 0 else 4)} {y - 6} 0 0 0.12 0.12 {{}}")
    return "\n".join(lines) + "\n"


def main():
    netlist, folder, *cells = sys.argv[1:]
    Path(folder).mkdir(parents=True, exist_ok=True)
    for cell in cells:
        Path(folder, f"{cell}.sym").write_text(symbol(cell, ports(Path(netlist), cell)))
        print(f"kit_symbol: {cell}")


if __name__ == "__main__":
    main()
