"""Write design/phase_buf.sch from the sizes below."""
import sys

sizes = dict(n1=3, p1=4, n2=12, p2=15, n3=3, p3=4, n4=12, p4=15, cc="2.5f", rf="200k", ct="0.22",
             extra="1,1,1,1.05,1.12", flavour="lvt")
sizes.update(
    note_cc="2.5 fF passes about 3/4 of the ring swing and loads the ring node with 0.6 to 0.75 fF (buf bench)",
    note_rf="Ideal resistor rather than an off device, so the bias corner follows rscale alone. 200 kohm gives a bias time constant near 0.35 ns, so the coupling corner sits near 0.5 GHz, well under 4 GHz",
    note_p1="p:n of 4:3 puts the trip point near vdd/2 at every corner, duty 49.5 to 50.3% (buf bench)",
    note_n2="Drives the trim node. 12 and 15 fins set the trim step near 0.3 ps at tt (buf bench)",
    note_n3="Kept small so the trim node carries little fixed load",
    note_n4="Drives 20 fF plus the divider clock input",
    note_ns="Transmission gates so both edges see the same switched load. Fins follow the bit weight",
    note_nk="Holds an unselected capacitor at vss so its node never floats. Fins follow the bit weight to keep the bits binary",
    note_ct="Each capacitor is its weight times 0.22 fF less one cwire, so every bit stays binary. Bits 3 and 4 carry 5% and 12% more to offset the smaller step at high load (buf bench sweep)",
)
notes = {}
for arg in sys.argv[2:]:
    key, value = arg.split("=", 1)
    sizes[key] = int(value) if value.isdigit() else value
out_path = sys.argv[1]

objects = []
count = {"l": 0}

def label(x, y, net):
    count["l"] += 1
    objects.append(f"C {{lab_pin.sym}} {x} {y} 0 0 {{name=l{count['l']} lab={net}}}")

def text(x, y, words):
    objects.append(f"T {{{words}}} {x} {y} 0 0 0.2 0.2 {{}}")

def fet(kind, x, y, name, d, g, s, b, nfin, flavour=None, note=None):
    flavour = flavour or sizes["flavour"]
    model = ("nmos_" if kind == "n" else "pmos_") + flavour
    objects.append(f"C {{{kind}fet.sym}} {x} {y} 0 0 {{name={name} model={model} l=20n nfin={nfin}}}")
    label(x + 20, y - 30, d)
    label(x - 20, y, g)
    label(x + 20, y + 30, s)
    label(x + 20, y, b)
    if note:
        text(x + 60, y - 10, note)

def two_pin(symbol, x, y, name, value, p, m, note=None):
    objects.append(f"C {{{symbol}.sym}} {x} {y} 0 0 {{name={name} value={value}}}")
    label(x, y - 30, p)
    label(x, y + 30, m)
    if note:
        text(x + 40, y - 10, note)

def port(symbol, x, y, index, net):
    objects.append(f"C {{{symbol}.sym}} {x} {y} 0 0 {{name=p{index} lab={net}}}")

# ports in the plan's order, then supplies
names = ["in", "out", "t0", "t1", "t2", "t3", "t4", "vdd", "vss"]
kinds = ["ipin", "opin"] + ["ipin"] * 5 + ["iopin", "iopin"]
for index, (net, symbol) in enumerate(zip(names, kinds)):
    port(symbol, -400, -200 + 30 * index, index + 1, net)

N = sizes
# input coupling and self-biased first stage
two_pin("cap", 0, 0, "CC1", "\\{" + str(N["cc"]) + "*cscale\\}", "in", "coupled",
        note=N.get("note_cc", "coupling"))
two_pin("res", 0, 200, "RF1", "\\{" + str(N["rf"]) + "*rscale\\}", "stage1", "coupled",
        note=N.get("note_rf", "feedback bias"))
fet("p", 200, 0, "NP1", "stage1", "coupled", "vdd", "vdd", N["p1"], note=N.get("note_p1"))
fet("n", 200, 150, "NN1", "stage1", "coupled", "vss", "vss", N["n1"], note=N.get("note_n1"))

# inverter chain
chain = [("2", "stage1", "trimmed"), ("3", "trimmed", "stage3"), ("4", "stage3", "out")]
for k, (index, a, y) in enumerate(chain):
    x = 600 + 400 * k
    fet("p", x, 0, "NP" + index, y, a, "vdd", "vdd", N["p" + index], note=N.get("note_p" + index))
    fet("n", x, 150, "NN" + index, y, a, "vss", "vss", N["n" + index], note=N.get("note_n" + index))

# trim bank, binary weighted
for bit in range(5):
    x = 400 * bit
    y0 = 500
    weight = 2 ** bit
    bar = f"t{bit}_b"
    load = f"load{bit}"
    fet("p", x, y0, f"NPB{bit}", bar, f"t{bit}", "vdd", "vdd", 1,
        note="Static complement of the bit, one fin each" if bit == 0 else None)
    fet("n", x, y0 + 150, f"NNB{bit}", bar, f"t{bit}", "vss", "vss", 1)
    fet("n", x, y0 + 300, f"NNS{bit}", "trimmed", f"t{bit}", load, "vss", weight,
        note=N.get("note_ns") if bit == 4 else None)
    fet("p", x, y0 + 450, f"NPS{bit}", "trimmed", bar, load, "vdd", weight,
        note=N.get("note_ps") if bit == 4 else None)
    fet("n", x, y0 + 600, f"NNK{bit}", load, bar, "vss", "vss", weight * N.get("keep", 1),
        note=N.get("note_nk") if bit == 0 else None)
    trimmed_weight = weight * [float(w) for w in str(N.get("extra", "1,1,1,1,1")).split(",")][bit]
    ctext = f"{trimmed_weight * float(N['ct']) - float(N.get('comp', 0.15)):.3g}f"
    two_pin("cap", x + 150, y0 + 750, f"CT{bit}", "\\{" + ctext + "*cscale\\}", load, "vss",
            note=N.get("note_ct") if bit == 0 else None)

# wire load on every local net
local = ["coupled", "stage1", "trimmed", "stage3"] + [f"t{b}_b" for b in range(5)] + [f"load{b}" for b in range(5)]
for k, net in enumerate(local):
    two_pin("cap", 2200 + 120 * (k % 7), 0 + 150 * (k // 7), f"Cw{k + 1}", "\\{cwire\\}", net, "vss")

header = ["v {xschem version=3.4.6 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
stamp = ["T {Drawn by design/draw/phase_buf.py} 0 -120 0 0 0.3 0.3 {}"]
open(out_path, "w").write("\n".join(header + stamp + objects) + "\n")
