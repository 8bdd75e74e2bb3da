"""Drawing area of an xschem schematic"""

import re
import sys
from pathlib import Path

# xschem units a character and a line of text take at text size 1 (read off drawn sheets)
CHAR = 20.0
LINE = 45.0
# room around symbols, whose bodies reach past their origin
SYMBOL = 80.0
MARGIN = 40.0
PIXELS_PER_UNIT = 1.3
MAX_PIXELS = 4000


# Take texts into the area, because xschem's own fit leaves them out and cuts
# off a title or a note beyond the wires and symbols.
def area(text):
    xs, ys = [], []
    for match in re.finditer(r"^N (-?[\d.]+) (-?[\d.]+) (-?[\d.]+) (-?[\d.]+)", text, re.M):
        x1, y1, x2, y2 = map(float, match.groups())
        xs += [x1, x2]
        ys += [y1, y2]
    for match in re.finditer(r"^C \{[^}]*\} (-?[\d.]+) (-?[\d.]+)", text, re.M):
        x, y = map(float, match.groups())
        xs += [x - SYMBOL, x + SYMBOL]
        ys += [y - SYMBOL, y + SYMBOL]
    for match in re.finditer(r"^T \{([^}]*)\} (-?[\d.]+) (-?[\d.]+) (\d) (\d) ([\d.]+) ([\d.]+)", text, re.M):
        body, x, y, _, _, xscale, yscale = match.groups()
        x, y, xscale, yscale = map(float, (x, y, xscale, yscale))
        lines = body.split("\n")
        xs += [x, x + max(len(line) for line in lines) * CHAR * xscale]
        ys += [y, y + len(lines) * LINE * yscale]
    if not xs:
        raise ValueError("the schematic has no wire, symbol or text")
    return min(xs) - MARGIN, min(ys) - MARGIN, max(xs) + MARGIN, max(ys) + MARGIN


def main(argv):
    if len(argv) != 1:
        sys.exit("usage: python3 -m qclk.views FILE.sch")
    x1, y1, x2, y2 = area(Path(argv[0]).read_text())
    scale = min(PIXELS_PER_UNIT, MAX_PIXELS / max(x2 - x1, y2 - y1))
    print(f"{round((x2 - x1) * scale)} {round((y2 - y1) * scale)} {x1:g} {y1:g} {x2:g} {y2:g}")


if __name__ == "__main__":
    main(sys.argv[1:])
