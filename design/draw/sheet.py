"""xschem leaf writer: devices placed on a grid, every pin tied by a net label"""

HEADER = ["v {xschem version=3.4.6 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]

# pin offsets from the instance origin
MOS_PINS = {"d": (20, -30), "g": (-20, 0), "s": (20, 30), "b": (20, 0)}
TWO_PINS = {"p": (0, -30), "m": (0, 30)}


class Sheet:
    def __init__(self):
        self.lines = list(HEADER)
        self.labels = 0
        self.ports = 0

    def label(self, x, y, net):
        self.labels += 1
        self.lines.append(f"C {{lab_pin.sym}} {x} {y} 0 0 {{name=l{self.labels} lab={net}}}")

    def port(self, kind, x, y, net):
        self.ports += 1
        self.lines.append(f"C {{{kind}.sym}} {x} {y} 0 0 {{name=p{self.ports} lab={net}}}")

    def text(self, x, y, words):
        self.lines.append(f"T {{{words}}} {x} {y} 0 0 0.2 0.2 {{}}")

    def mos(self, x, y, name, model, nfin, d, g, s, b, why=None):
        symbol = "nfet" if model.startswith("nmos") else "pfet"
        self.lines.append(f"C {{{symbol}.sym}} {x} {y} 0 0 {{name={name} model={model} l=20n nfin={nfin}}}")
        for pin, net in (("d", d), ("g", g), ("s", s), ("b", b)):
            dx, dy = MOS_PINS[pin]
            self.label(x + dx, y + dy, net)
        if why:
            self.text(x + 40, y - 20, why)

    def two(self, symbol, x, y, name, value, p, m, why=None):
        escaped = value.replace("{", "\\{").replace("}", "\\}")
        self.lines.append(f"C {{{symbol}.sym}} {x} {y} 0 0 {{name={name} value={escaped}}}")
        for pin, net in (("p", p), ("m", m)):
            dx, dy = TWO_PINS[pin]
            self.label(x + dx, y + dy, net)
        if why:
            self.text(x + 20, y + 10, why)

    def res(self, x, y, name, value, p, m, why=None):
        self.two("res", x, y, name, value, p, m, why)

    def cap(self, x, y, name, value, p, m, why=None):
        self.two("cap", x, y, name, value, p, m, why)

    def cell(self, x, y, cell, name, inputs, output, vdd="vdd", vss="vss", why=None):
        self.lines.append(f"C {{{cell}.sym}} {x} {y} 0 0 {{name={name}}}")
        self.label(x, y - 40, vdd)
        self.label(x, y + 100, vss)
        for k, net in enumerate(inputs):
            self.label(x - 40, y + 20 * k, net)
        self.label(x + 40, y, output)
        if why:
            self.text(x - 30, y + 110, why)

    def write(self, path):
        with open(path, "w") as handle:
            handle.write("\n".join(self.lines) + "\n")
