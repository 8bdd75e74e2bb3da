"""Write design/chop_cmp.sch"""

import sys
from pathlib import Path

from sheet import Sheet

SIZE = dict(swap=2, pair=4, tail=4, latch_n=2, latch_p=2, reset_out=2, reset_mid=1, hold="10f")
WHY = dict(
    swap="slvt, 2 fins: 2.7 kOhm at mid-rail (tt), 27 ps into the hold capacitor",
    pair="slvt for the 0.35 V common mode, 4 fins: 0.5 mV resolved in 60 ps at tt (cmp bench)",
    tail="4 fins: clk to out 60 ps tt, 80 ps ss_hot",
    latch_n="2 fins: regenerates 0.5 mV well inside the 1.6 ns high phase",
    latch_p="2 fins, matched to the NMOS latch",
    reset_out="2 fins: outputs back at vdd early in the low phase",
    reset_mid="1 fin: clears da and db, so no decision leaks into the next",
    hold="10 fF: kickback offset 0.15 mV with 30 kOhm against 100 Ohm sources, over 10 mV with none (20 kOhm against 5 kOhm)",
    inverter="kit INVx1 for the swap complement",
    latch="kit NAND2xp5 SR latch holds the decision through reset")


def build(size, why, path):
    sheet = Sheet()
    for kind, net in (("ipin", "inp"), ("ipin", "inn"), ("ipin", "swap"), ("ipin", "clk"), ("opin", "out"),
                      ("iopin", "vdd"), ("iopin", "vss")):
        sheet.port(kind, -400, -400 + 40 * sheet.ports, net)

    # swap control
    sheet.cell(-200, -400, "INVx1_ASAP7_75t_R", "x1", ["swap"], "swapb", why=why["inverter"])

    # input swap gates: swap = 0 passes inp to gp and inn to gn
    routes = [("inp", "gp", "swapb", "swap"), ("inn", "gn", "swapb", "swap"),
              ("inn", "gp", "swap", "swapb"), ("inp", "gn", "swap", "swapb")]
    for k, (source, drain, ngate, pgate) in enumerate(routes):
        x = 0 + 300 * k
        sheet.mos(x, -400, f"NN{k + 1}", "nmos_slvt", size["swap"], drain, ngate, source, "vss",
                  why=why["swap"] if k == 0 else None)
        sheet.mos(x, -250, f"NP{k + 1}", "pmos_slvt", size["swap"], drain, pgate, source, "vdd")

    # StrongARM core: gp high discharges oa first
    sheet.mos(0, 300, "NN5", "nmos_lvt", size["tail"], "tail", "clk", "vss", "vss", why=why["tail"])
    sheet.mos(0, 150, "NN6", "nmos_slvt", size["pair"], "da", "gp", "tail", "vss", why=why["pair"])
    sheet.mos(300, 150, "NN7", "nmos_slvt", size["pair"], "db", "gn", "tail", "vss")
    sheet.mos(0, 0, "NN8", "nmos_lvt", size["latch_n"], "oa", "ob", "da", "vss", why=why["latch_n"])
    sheet.mos(300, 0, "NN9", "nmos_lvt", size["latch_n"], "ob", "oa", "db", "vss")
    sheet.mos(0, -150, "NP5", "pmos_lvt", size["latch_p"], "oa", "ob", "vdd", "vdd", why=why["latch_p"])
    sheet.mos(300, -150, "NP6", "pmos_lvt", size["latch_p"], "ob", "oa", "vdd", "vdd")

    # reset devices
    sheet.mos(600, -150, "NP7", "pmos_lvt", size["reset_out"], "oa", "clk", "vdd", "vdd", why=why["reset_out"])
    sheet.mos(900, -150, "NP8", "pmos_lvt", size["reset_out"], "ob", "clk", "vdd", "vdd")
    sheet.mos(600, 0, "NP9", "pmos_lvt", size["reset_mid"], "da", "clk", "vdd", "vdd", why=why["reset_mid"])
    sheet.mos(900, 0, "NP10", "pmos_lvt", size["reset_mid"], "db", "clk", "vdd", "vdd")

    # SR latch on the falling side
    sheet.cell(1300, -150, "NAND2xp5_ASAP7_75t_R", "x2", ["oa", "outb"], "out", why=why["latch"])
    sheet.cell(1300, 100, "NAND2xp5_ASAP7_75t_R", "x3", ["ob", "out"], "outb")

    # kickback hold capacitors
    if size.get("hold"):
        sheet.cap(0, 500, "C1", f"{{{size['hold']}*cscale}}", "gp", "vss", why=why.get("hold"))
        sheet.cap(300, 500, "C2", f"{{{size['hold']}*cscale}}", "gn", "vss")
    if size.get("integrate"):
        sheet.cap(600, 500, "C3", f"{{{size['integrate']}*cscale}}", "da", "vss", why=why.get("integrate"))
        sheet.cap(900, 500, "C4", f"{{{size['integrate']}*cscale}}", "db", "vss")

    # wire load
    for k, net in enumerate(("swapb", "gp", "gn", "tail", "da", "db", "oa", "ob", "outb")):
        sheet.cap(1600 + 100 * k, 400, f"Cw{k + 1}", "{cwire}", net, "vss")

    sheet.lines.insert(6, "T {Drawn by design/draw/chop_cmp.py} 0 -120 0 0 0.3 0.3 {}")
    sheet.write(path)


if __name__ == "__main__":
    build(SIZE, WHY, sys.argv[1] if len(sys.argv) > 1 else str(Path(__file__).resolve().parents[1] / "chop_cmp.sch"))
