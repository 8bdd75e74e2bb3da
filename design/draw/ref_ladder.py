"""Write design/ref_ladder.sch"""

import sys
from pathlib import Path

from sheet import Sheet

UNIT = "60"
SIZE = dict(tree=[2, 2, 4, 4, 8, 8])
WHY = dict(
    unit="60 Ohm unit: 23 uW at tt, full-scale settling 2.0 ns at ss_hot into the comparator (100 Ohm: 2.6 ns)",
    end="148 units at each end, so tap k sits at vdd*(1/2 + (k - 32)/360)",
    tree=["slvt, 2 fins: 64 pairs on the taps, kept small for tap capacitance",
          "slvt, 2 fins: 32 pairs",
          "slvt, 4 fins: fewer pairs from here, widened for path resistance",
          "slvt, 4 fins",
          "slvt, 8 fins: settling 2.8 to 2.6 ns at ss_hot against 2 fins throughout",
          "slvt, 8 fins"],
    inverter="kit INVx1 per bit for the select complements")
END = 148          # unit segments below tap 0 and above tap 64
TAPS = 64


def build(size, why, unit, path):
    sheet = Sheet()
    for k in range(6):
        sheet.port("ipin", -600, -600 + 40 * k, f"c{k}")
    sheet.port("opin", -600, -340, "vref")
    sheet.port("iopin", -600, -300, "vdd")
    sheet.port("iopin", -600, -260, "vss")

    # code complements
    for k in range(6):
        sheet.cell(-400, -600 + 200 * k, "INVx1_ASAP7_75t_R", f"x{k + 1}", [f"c{k}"], f"c{k}b",
                   why=why["inverter"] if k == 0 else None)

    # string: tap k sits at vdd*(END + k)/(2*END + TAPS)
    x = 0
    end = f"{END * float(unit) / 1000:g}k"
    sheet.res(x, -200, "R1", f"{{{end}*rscale}}", "t0", "vss", why=why["end"])
    for k in range(TAPS):
        sheet.res(x, -200 - 100 * (k + 1), f"R{k + 2}", f"{{{unit}*rscale}}", f"t{k + 1}", f"t{k}",
                  why=why["unit"] if k == 0 else None)
    sheet.res(x, -200 - 100 * (TAPS + 1), f"R{TAPS + 2}", f"{{{end}*rscale}}", "vdd", f"t{TAPS}")

    # select tree, code bit k at level k
    nodes = [f"t{k}" for k in range(TAPS)]
    count = 0
    for level in range(6):
        merged = []
        for j in range(len(nodes) // 2):
            out = "vref" if len(nodes) == 2 else f"n{level + 1}_{j}"
            merged.append(out)
            for odd in (0, 1):
                on, off = (f"c{level}", f"c{level}b") if odd else (f"c{level}b", f"c{level}")
                count += 1
                xx = 400 + 300 * level
                yy = -200 - 200 * (2 * j + odd) * (2 ** level)
                sheet.mos(xx, yy, f"NN{count}", "nmos_slvt", size["tree"][level], out, on, nodes[2 * j + odd], "vss",
                          why=why["tree"][level] if j == 0 and odd == 0 else None)
                sheet.mos(xx + 120, yy, f"NP{count}", "pmos_slvt", size["tree"][level], out, off,
                          nodes[2 * j + odd], "vdd")
        nodes = merged

    # wire load
    local = [f"c{k}b" for k in range(6)] + [f"t{k}" for k in range(TAPS + 1)]
    local += [f"n{level}_{j}" for level in range(1, 6) for j in range(TAPS >> level)]
    for k, net in enumerate(local):
        sheet.cap(2400 + 100 * (k % 20), -200 - 100 * (k // 20), f"Cw{k + 1}", "{cwire}", net, "vss")

    sheet.lines.insert(6, "T {Drawn by design/draw/ref_ladder.py} 0 -120 0 0 0.3 0.3 {}")
    sheet.write(path)


if __name__ == "__main__":
    build(SIZE, WHY, UNIT, sys.argv[1] if len(sys.argv) > 1 else str(Path(__file__).resolve().parents[1] / "ref_ladder.sch"))
