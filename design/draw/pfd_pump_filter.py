"""Generate design/cpump.sch and design/lpf.sch"""
import sys
from pathlib import Path
from schgen import Sheet

DESIGN = Path(__file__).resolve().parents[1]
INV1, INV2 = "INVx1_ASAP7_75t_R", "INVx2_ASAP7_75t_R"
P = dict(
    src_nfin_p=16,       # unit of the pump mirrors, per stacked device
    src_nfin_n=8,
    src_stack=3,
    sw_nfin_p=16,
    sw_nfin_n=8,
    sw_model_n="nmos_slvt", sw_model_p="pmos_slvt",
    lpf_tg_nfin=2,
)


def cpump(p):
    s = Sheet(columns=8)
    for port in ("up", "upb", "dn", "dnb", "ibias"):
        s.port("ipin", port)
    s.port("iopin", "vctrl")
    s.port("ipin", "en")
    s.port("iopin", "vdd")
    s.port("iopin", "vss")
    n, m, stack = p["src_nfin_p"], p["src_nfin_n"], p["src_stack"]
    wires = ["enb", "pg", "nd", "pa", "nb", "dump"]

    def pstack(prefix, gate, bottom, nfin, why):
        nets = ["vdd"] + [f"{prefix.lower()}{k}" for k in range(1, stack)] + [bottom]
        for k in range(stack):
            s.pfet(f"{prefix}{k + 1}", "pmos_lvt", nfin, nets[k + 1], gate, nets[k], why=why if k == 0 else "")
        wires.extend(nets[1:-1])

    def nstack(prefix, gate, top, nfin, why):
        nets = [top] + [f"{prefix.lower()}{k}" for k in range(1, stack)] + ["vss"]
        for k in range(stack):
            s.nfet(f"{prefix}{k + 1}", "nmos_lvt", nfin, nets[k], gate, nets[k + 1], why=why if k == 0 else "")
        wires.extend(nets[1:-1])

    # enable
    s.kit(INV1, "x1", ["en"], "enb")

    # reference diode and gate switch
    pstack("NPR", "ibias", "ibias", n,
           f"{stack} in series for output resistance, 16 fins for headroom at the top of the window")
    s.nfet("NNG", "nmos_lvt", 2, "pg", "en", "ibias", why="gate TG opens the mirror while en is low")
    s.pfet("NPG", "pmos_lvt", 2, "pg", "enb", "ibias")
    s.pfet("NPOFF", "pmos_lvt", 2, "pg", "en", "vdd", why="holds the PMOS gates at vdd while en is low")

    # up source and steering
    pstack("NPU", "pg", "pa", 6 * n, "x6 of the diode, drawn as six fingers of each device")
    s.pfet("NPS1", p["sw_model_p"], p["sw_nfin_p"], "vctrl", "upb", "pa",
           why="slvt, 16 fins, drops little where the source runs out of headroom")
    s.pfet("NPS2", p["sw_model_p"], p["sw_nfin_p"], "dump", "up", "pa", why="steers the idle up current to dump")

    # down reference
    pstack("NPC", "pg", "nd", n, "x1 copy feeds the NMOS diode")
    nstack("NND", "nd", "nd", m, "3 in series, 8 fins, balances Idn against Iup at mid window")
    s.nfet("NNOFF", "nmos_lvt", 2, "nd", "enb", "vss", why="holds the NMOS gates at vss while en is low")

    # down source and steering
    nstack("NNU", "nd", "nb", 6 * m, "x6 of the diode, drawn as six fingers of each device")
    s.nfet("NNS1", p["sw_model_n"], p["sw_nfin_n"], "vctrl", "dn", "nb", why="slvt, 8 fins, strong at the bottom of the window where the sink needs headroom")
    s.nfet("NNS2", p["sw_model_n"], p["sw_nfin_n"], "dump", "dnb", "nb",
           why="dump is shared, so it settles where the idle currents balance")

    s.wire(wires)
    return s.text()


def lpf(p):
    s = Sheet(columns=6)
    s.port("iopin", "vctrl")
    s.port("ipin", "vpreset")
    s.port("ipin", "preset")
    s.port("iopin", "vdd")
    s.port("iopin", "vss")

    # loop filter
    s.res("R1", "10k*rscale", "vctrl", "zero")
    s.cap("C1", "4.2p*cscale", "zero", "vss")
    s.cap("C2", "0.35p*cscale", "vctrl", "vss")

    # preset switch
    s.kit(INV1, "x1", ["preset"], "presetb")
    s.nfet("NNT", "nmos_lvt", p["lpf_tg_nfin"], "vctrl", "preset", "vpreset",
           why="TG on resistance a few kOhm, well below R1, leakage off under 1 nA")
    s.pfet("NPT", "pmos_lvt", p["lpf_tg_nfin"], "vctrl", "presetb", "vpreset")

    s.wire(["zero", "presetb"])
    return s.text()


if __name__ == "__main__":
    out = DESIGN
    for arg in sys.argv[1:]:
        key, value = arg.split("=")
        P[key] = type(P[key])(value)
    for name, make in (("cpump", cpump), ("lpf", lpf)):
        lines = make(P).split("\n")
        lines.insert(6, "T {Drawn by design/draw/pfd_pump_filter.py} 0 -120 0 0 0.3 0.3 {}")
        (out / f"{name}.sch").write_text("\n".join(lines))
        print(f"wrote {out / name}.sch")
