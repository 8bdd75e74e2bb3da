"""Generate design/lpf.sch"""
import sys
from pathlib import Path
from schgen import Sheet

DESIGN = Path(__file__).resolve().parents[1]
INV1, INV2 = "INVx1_ASAP7_75t_R", "INVx2_ASAP7_75t_R"
P = dict(
    lpf_tg_nfin=2,
)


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
    for name, make in (("lpf", lpf),):
        lines = make(P).split("\n")
        lines.insert(6, "T {Drawn by design/draw/pfd_pump_filter.py} 0 -120 0 0 0.3 0.3 {}")
        (out / f"{name}.sch").write_text("\n".join(lines))
        print(f"wrote {out / name}.sch")
