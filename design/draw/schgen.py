"""Write xschem leaves with label-connected pins"""

KIT_INPUTS = {
    "INVx1_ASAP7_75t_R": ["A"], "INVx2_ASAP7_75t_R": ["A"], "INVx3_ASAP7_75t_R": ["A"],
    "INVx4_ASAP7_75t_R": ["A"], "BUFx2_ASAP7_75t_R": ["A"],
    "DFFASRHQNx1_ASAP7_75t_R": ["CLK", "D", "RESETN", "SETN"], "DFFHQNx1_ASAP7_75t_R": ["CLK", "D"],
    "AND2x2_ASAP7_75t_R": ["B", "A"], "OR2x2_ASAP7_75t_R": ["B", "A"], "NAND2xp5_ASAP7_75t_R": ["A", "B"],
    "NOR2xp33_ASAP7_75t_R": ["A", "B"], "XOR2x1_ASAP7_75t_R": ["A", "B"], "XNOR2x1_ASAP7_75t_R": ["B", "A"],
}


class Sheet:
    def __init__(self, columns=6, pitch=(300, 260)):
        self.lines = ["v {xschem version=3.4.6 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
        self.ports = []
        self.labels = 0
        self.slot = 0
        self.columns = columns
        self.pitch = pitch

    def place(self):
        column, row = self.slot % self.columns, self.slot // self.columns
        self.slot += 1
        return 200 + column * self.pitch[0], 200 + row * self.pitch[1]

    def label(self, x, y, net):
        self.labels += 1
        self.lines.append(f"C {{lab_pin.sym}} {x} {y} 0 0 {{name=l{self.labels} lab={net}}}")

    def note(self, x, y, text):
        if text:
            self.lines.append(f"T {{{text}}} {x} {y} 0 0 0.2 0.2 {{}}")

    def fet(self, kind, name, model, nfin, d, g, s, b, why=""):
        x, y = self.place()
        self.lines.append(f"C {{{kind}.sym}} {x} {y} 0 0 {{name={name} model={model} l=20n nfin={nfin}}}")
        for dx, dy, net in ((20, -30, d), (-20, 0, g), (20, 30, s), (20, 0, b)):
            self.label(x + dx, y + dy, net)
        self.note(x + 50, y - 60, why)

    def nfet(self, name, model, nfin, d, g, s, b="vss", why=""):
        self.fet("nfet", name, model, nfin, d, g, s, b, why)

    def pfet(self, name, model, nfin, d, g, s, b="vdd", why=""):
        self.fet("pfet", name, model, nfin, d, g, s, b, why)

    def two(self, sym, name, value, p, m, why=""):
        x, y = self.place()
        self.lines.append(f"C {{{sym}.sym}} {x} {y} 0 0 {{name={name} value=\\{{{value}\\}}}}")
        self.label(x, y - 30, p)
        self.label(x, y + 30, m)
        self.note(x + 30, y - 60, why)

    def res(self, name, value, p, m, why=""):
        self.two("res", name, value, p, m, why)

    def cap(self, name, value, p, m="vss", why=""):
        self.two("cap", name, value, p, m, why)

    def wire(self, nets):
        for k, net in enumerate(nets):
            self.cap(f"Cw{k + 1}", "cwire", net, "vss")

    def kit(self, cell, name, inputs, output, vdd="vdd", vss="vss", why=""):
        x, y = self.place()
        assert len(inputs) == len(KIT_INPUTS[cell]), cell
        self.lines.append(f"C {{{cell}.sym}} {x} {y} 0 0 {{name={name}}}")
        self.label(x, y - 40, vdd)
        self.label(x, y + 100, vss)
        for k, net in enumerate(inputs):
            self.label(x - 40, y + 20 * k, net)
        self.label(x + 40, y, output)
        self.note(x + 50, y - 60, why)

    def port(self, kind, net):
        self.ports.append((kind, net))

    def text(self):
        lines = list(self.lines)
        for k, (kind, net) in enumerate(self.ports):
            lines.append(f"C {{{kind}.sym}} 0 {200 + 40 * k} 0 0 {{name=p{k + 1} lab={net}}}")
        return "\n".join(lines) + "\n"
