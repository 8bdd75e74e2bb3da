"""quad_det schematic writer: python3 make_sch.py OUT.sch [key=value ...]"""
import sys

SIZES = dict(tg=2, en=2, inv1=3, inv2=3, sw=3, core_n=4, core_p=2, out_n=6, out_p=9, pull=1,
             r1="3.5k", c1="200f", r2="40k", c2="27.5f")
for item in sys.argv[2:]:
    key, value = item.split("=")
    SIZES[key] = value if key[0] in "rc" and key[1:].isdigit() else int(value)
S = SIZES

lines = ["v {xschem version=3.4.6 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
         "T {Drawn by design/draw/quad_det.py} 0 -120 0 0 0.3 0.3 {}"]
count = {"l": 0, "x": 0, "Cw": 0}
local = []


def lab(x, y, net):
    count["l"] += 1
    lines.append(f"C {{lab_pin.sym}} {x} {y} 0 0 {{name=l{count['l']} lab={net}}}")


def text(x, y, words, size=0.2):
    lines.append(f"T {{{words}}} {x} {y} 0 0 {size} {size} {{}}")


def fet(name, x, y, d, g, s, nfin, note=None, flavour="lvt"):
    kind = "n" if name.startswith("NN") else "p"
    model = f"{'nmos' if kind == 'n' else 'pmos'}_{flavour}"
    lines.append(f"C {{{kind}fet.sym}} {x} {y} 0 0 {{name={name} model={model} l=20n nfin={nfin}}}")
    lab(x + 20, y - 30, d)
    lab(x - 20, y, g)
    lab(x + 20, y + 30, s)
    lab(x + 20, y, "vss" if kind == "n" else "vdd")
    if note:
        text(x + 40, y - 10, note)


def two(symbol, name, x, y, value, p, m, note=None):
    escaped = value.replace("{", "\\{").replace("}", "\\}")
    lines.append(f"C {{{symbol}.sym}} {x} {y} 0 0 {{name={name} value={escaped}}}")
    lab(x, y - 30, p)
    lab(x, y + 30, m)
    if note:
        text(x + 20, y + 10, note)


def cell(kind, x, y, inputs, output, note=None):
    count["x"] += 1
    lines.append(f"C {{{kind}_ASAP7_75t_R.sym}} {x} {y} 0 0 {{name=x{count['x']}}}")
    lab(x, y - 40, "vdd")
    lab(x, y + 100, "vss")
    for k, net in enumerate(inputs):
        lab(x - 40, y + 20 * k, net)
    lab(x + 40, y, output)
    if note:
        text(x - 30, y + 110, note)


def net(name):
    local.append(name)
    return name


# ports
ports = [("ipin", n) for n in ("i", "q", "ib", "qb", "sel0", "sel1", "sel2", "pol")]
ports += [("opin", "vdet"), ("iopin", "vdd"), ("iopin", "vss")]
for k, (sym, name) in enumerate(ports):
    lines.append(f"C {{{sym}.sym}} -600 {k * 40} 0 0 {{name=p{k + 1} lab={name}}}")

text(-600, 500, "sel2 sel1 sel0 | XOR input a | XOR input b | vdet / vdd with pol = 0", 0.3)
table = [("0 0 0", "i", "q", "phase of q after i / 180 deg"),
         ("0 0 1", "q", "i", "same phase, inputs exchanged"),
         ("0 1 0", "ib", "qb", "phase of qb after ib / 180 deg"),
         ("0 1 1", "qb", "ib", "same phase, inputs exchanged"),
         ("1 0 0", "i", "low", "duty of i"),
         ("1 0 1", "q", "low", "duty of q"),
         ("1 1 0", "ib", "low", "duty of ib"),
         ("1 1 1", "qb", "low", "duty of qb")]
for k, row in enumerate(table):
    text(-600, 540 + 30 * k, "   |   ".join(row), 0.3)
text(-600, 790, "pol = 1 inverts input a ahead of the XOR, so vdet / vdd reads one minus the value above.", 0.3)
text(-600, 820, "Average the exchanged pair and both pol states: port delay and most rise-fall skew cancel,", 0.3)
text(-600, 850, "a delay before the exchange (the phase buffers) is read as phase.", 0.3)

# select decode
cell("INVx1", 0, 0, ["sel0"], net("sel0b"))
cell("INVx1", 0, 200, ["sel1"], net("sel1b"))
cell("INVx1", 0, 400, ["sel2"], net("sel2b"))
cell("INVx1", 0, 600, ["pol"], net("polb"), "static select bits, kit cells")
for k, (s1, s0) in enumerate([("sel1", "sel0"), ("sel1", "sel0b"), ("sel1b", "sel0"), ("sel1b", "sel0b")]):
    cell("NOR2xp33", 200, 200 * k, [s1, s0], net(f"leg{k}"))
    cell("INVx1", 400, 200 * k, [f"leg{k}"], net(f"leg{k}b"))
text(200, 820, "leg k of both muxes is on for sel1 sel0 = k")

# signal path, one column set per XOR input
ROUTES = {"a": ["i", "q", "ib", "qb"], "b": ["q", "i", "qb", "ib"]}
for column, (port, sources) in enumerate(ROUTES.items()):
    x0 = 800 + column * 1600
    mux, node, first, second = net(f"m{port}"), net(f"n{port}"), net(f"{port}1"), net(f"{port}2")
    true, comp = net(f"{port}t"), net(f"{port}c")
    for k, source in enumerate(sources):
        y = 200 * k
        note = f"{S['tg']} fins each side, the phase buffer sees one leg of each mux" if k == 0 else None
        fet(f"NN{port}{k}", x0, y, mux, f"leg{k}", source, S["tg"], note)
        fet(f"NP{port}{k}", x0, y + 100, mux, f"leg{k}b", source, S["tg"])
    if port == "a":
        on_n, on_p, pull = "vdd", "vss", "vss"
        note = "always on, matches the enable switch of input b"
    else:
        on_n, on_p, pull = "sel2b", "sel2", "sel2"
        note = "opens input b for the duty codes"
    fet(f"NN{port}en", x0 + 400, 0, node, on_n, mux, S["en"], note)
    fet(f"NP{port}en", x0 + 400, 100, node, on_p, mux, S["en"])
    fet(f"NN{port}pd", x0 + 400, 200, node, pull, "vss", S["pull"],
        "holds input b low for the duty codes" if port == "b" else "off, load twin of the input b pull-down")

    fet(f"NN{port}i1", x0 + 400, 400, first, node, "vss", S["inv1"], "restores the switch node edges" if port == "a" else None)
    fet(f"NP{port}i1", x0 + 400, 500, first, node, "vdd", S["inv1"])
    fet(f"NN{port}i2", x0 + 400, 600, second, first, "vss", S["inv2"], "same size as the first, so both polarities leave with matched edges" if port == "a" else None)
    fet(f"NP{port}i2", x0 + 400, 700, second, first, "vdd", S["inv2"])

    # pol swap: true and complement to the XOR, straight for pol = 0
    straight_n, straight_p, cross_n, cross_p = ("polb", "pol", "pol", "polb") if port == "a" else ("vdd", "vss", "vss", "vdd")
    swap = [(second, true, straight_n, straight_p), (first, true, cross_n, cross_p),
            (first, comp, straight_n, straight_p), (second, comp, cross_n, cross_p)]
    for k, (source, drain, gate_n, gate_p) in enumerate(swap):
        y = 200 * k
        note = None
        if k == 0:
            note = ("pol swaps true and complement, the inversion point sits ahead of the XOR" if port == "a"
                    else "tied straight, load twin of the pol swap")
        fet(f"NN{port}s{k}", x0 + 800, y, drain, gate_n, source, S["sw"], note)
        fet(f"NP{port}s{k}", x0 + 800, y + 100, drain, gate_p, source, S["sw"])

# XOR core: complementary XNOR on true and complement inputs
x0 = 4000
z, s1, s2 = net("z"), net("za"), net("zb")
fet("NNx1", x0, 0, z, "at", s1, S["core_n"], "true input on top in both stacks, symmetric under a-b exchange")
fet("NNx2", x0, 100, s1, "bc", "vss", S["core_n"])
fet("NNx3", x0, 200, z, "bt", s2, S["core_n"])
fet("NNx4", x0, 300, s2, "ac", "vss", S["core_n"])
pull_up = [("at", "bt", "zc"), ("bt", "at", "zd"), ("ac", "bc", "ze"), ("bc", "ac", "zf")]
for k, (top, bottom, mid) in enumerate(pull_up):
    net(mid)
    note = "each p stack drawn as two fingers with the gates in both orders, so a and b see one position mix" if k == 0 else None
    fet(f"NPx{2 * k + 1}", x0 + 400, 200 * k, mid, top, "vdd", S["core_p"], note)
    fet(f"NPx{2 * k + 2}", x0 + 400, 200 * k + 100, z, bottom, mid, S["core_p"])

# output stage and filter
x = net("x")
fet("NNo", x0 + 800, 0, x, z, "vss", S["out_n"], "9 p to 6 n fins balances the pull-up and pull-down into R1")
fet("NPo", x0 + 800, 100, x, z, "vdd", S["out_p"])
f1 = net("f1")
two("res", "R1", x0 + 1200, 0, f"{{{S['r1']}*rscale}}", x, f1, "first pole near 1 ns with the driver resistance")
two("cap", "C1", x0 + 1200, 200, f"{{{S['c1']}*cscale}}", f1, "vss")
two("res", "R2", x0 + 1400, 0, f"{{{S['r2']}*rscale}}", f1, "vdet", "over 10 times R1 keeps the poles apart, settles in 4 reference cycles")
two("cap", "C2", x0 + 1400, 200, f"{{{S['c2']}*cscale}}", "vdet", "vss", "comparator input switches load this node")

# wire load on every local net
for k, name in enumerate(local):
    count["Cw"] += 1
    two("cap", f"Cw{count['Cw']}", -200 + 100 * (k % 20), 1100 + 200 * (k // 20), "{cwire}", name, "vss")

with open(sys.argv[1], "w") as handle:
    handle.write("\n".join(lines) + "\n")
