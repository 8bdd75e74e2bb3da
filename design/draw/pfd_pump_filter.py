"""Generate design/pfd.sch, design/cpump.sch and design/lpf.sch"""
import sys
from pathlib import Path
from schgen import Sheet

DESIGN = Path(__file__).resolve().parents[1]
INV1, INV2 = "INVx1_ASAP7_75t_R", "INVx2_ASAP7_75t_R"
NOR, OR2 = "NOR2xp33_ASAP7_75t_R", "OR2x2_ASAP7_75t_R"
DFFR, DFF = "DFFASRHQNx1_ASAP7_75t_R", "DFFHQNx1_ASAP7_75t_R"
P = dict(
    tg_nfin=2,          # matched TG in the up and dn paths
    rst_nor=4,          # NOR2xp33 stages in the reset delay
    tau_nor=4,          # NOR2xp33 stages in the lock window delay
    tau_inv=2,          # INVx1 stages after them
    src_nfin_p=16,       # unit of the pump mirrors, per stacked device
    src_nfin_n=8,
    src_stack=3,
    sw_nfin_p=16,
    sw_nfin_n=8,
    sw_model_n="nmos_slvt", sw_model_p="pmos_slvt",
    lpf_tg_nfin=2,
)


def pfd(p):
    s = Sheet(columns=8)
    for port in ("ref", "fb"):
        s.port("ipin", port)
    for port in ("up", "upb", "dn", "dnb", "ld"):
        s.port("opin", port)
    s.port("iopin", "vdd")
    s.port("iopin", "vss")
    wires = []

    # input buffers
    s.kit(INV1, "x1", ["ref"], "refn")
    s.kit(INV2, "x2", ["refn"], "refi", why="refi fans out to four clock and data pins")
    s.kit(INV1, "x3", ["fb"], "fbn")
    s.kit(INV2, "x4", ["fbn"], "fbi", why="same buffer as ref so both edges see one delay")
    wires += ["refn", "refi", "fbn", "fbi"]

    # tristate core
    s.kit(DFFR, "x5", ["refi", "vdd", "rstn", "vdd"], "upq", why="upq is low while up is asserted")
    s.kit(DFFR, "x6", ["fbi", "vdd", "rstn", "vdd"], "dnq")
    s.kit(OR2, "x7", ["upq", "dnq"], "rst0", why="rstn falls once both QN are low, the AND of up and dn")
    nets = ["rst0"] + [f"rst{k}" for k in range(1, p["rst_nor"])] + ["rstn"]
    for k in range(p["rst_nor"]):
        s.kit(NOR, f"x{8 + k}", [nets[k], "vss"], nets[k + 1],
              why="NOR2xp33 chain, about 46 ps at tt, keeps both pump switches on past the dead zone" if k == 0 else "")
    wires += nets
    index = 8 + p["rst_nor"]

    # complementary outputs
    for name, q in (("up", "upq"), ("dn", "dnq")):
        s.nfet(f"NN{name}", "nmos_lvt", p["tg_nfin"], f"{name}t", "vdd", q,
               why=f"always-on TG matches one INVx1 so {name} and {name}b cross together")
        s.pfet(f"NP{name}", "pmos_lvt", p["tg_nfin"], f"{name}t", "vss", q)
        s.kit(INV2, f"x{index}", [f"{name}t"], name)
        s.kit(INV1, f"x{index + 1}", [q], f"{name}m")
        s.kit(INV2, f"x{index + 2}", [f"{name}m"], f"{name}b")
        index += 3
        wires += [f"{name}t", f"{name}m"]

    # lock window delays
    for side in ("ref", "fb"):
        nets = [f"{side}i"] + [f"{side}d{k}" for k in range(1, p["tau_nor"] + p["tau_inv"])] + [f"{side}d"]
        for k in range(p["tau_nor"] + p["tau_inv"]):
            cell = NOR if k < p["tau_nor"] else INV1
            inputs = [nets[k], "vss"] if cell == NOR else [nets[k]]
            s.kit(cell, f"x{index}", inputs, nets[k + 1],
                  why="tau about 60 ps at tt, above setup at every corner" if k == 0 else "")
            index += 1
        wires += nets[1:]

    # window flops and retiming
    s.kit(DFF, f"x{index}", ["refd", "fbi"], "lagq", why="lagq is high when fb lags ref by more than tau")
    s.kit(DFF, f"x{index + 1}", ["fbd", "refi"], "leadq", why="leadq is high when fb leads ref by more than tau")
    s.kit(NOR, f"x{index + 2}", ["lagq", "leadq"], "inwin")
    s.kit(DFF, f"x{index + 3}", ["refi", "inwin"], "ld", why="QN gives the OR of both misses, retimed to ref")
    wires += ["lagq", "leadq", "inwin"]

    s.wire(wires)
    return s.text()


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
    for name, make in (("pfd", pfd), ("cpump", cpump), ("lpf", lpf)):
        lines = make(P).split("\n")
        lines.insert(6, "T {Drawn by design/draw/pfd_pump_filter.py} 0 -120 0 0 0.3 0.3 {}")
        (out / f"{name}.sch").write_text("\n".join(lines))
        print(f"wrote {out / name}.sch")
