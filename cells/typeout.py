#!/usr/bin/env python3
"""Schematic typing helpers

Types out xschem schematics whose devices are joined by net labels placed on
the symbol pins. Used for the regular cells (trimdac), whose branches repeat.
"""

# pin offsets of the kit symbols, unrotated
PINS = {
    "nfet": {"d": (20, -30), "g": (-20, 0), "s": (20, 30), "b": (20, 0)},
    "pfet": {"s": (20, -30), "g": (-20, 0), "d": (20, 30), "b": (20, 0)},
}

HEADER = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]


class Schematic:
    def __init__(self, title, generator):
        self.lines = list(HEADER)
        self.labels = 0
        self.text(title, 0, -80, 0.5)
        self.text(f"Typed out by {generator}. Edit that script, not this file.", 0, -50, 0.2)

    def text(self, words, x, y, size=0.15):
        self.lines.append(f"T {{{words}}} {x} {y} 0 0 {size} {size} {{}}")

    def label(self, net, x, y, flip):
        self.labels += 1
        self.lines.append(f"C {{lab_pin.sym}} {x} {y} 0 {flip} {{name=l{self.labels} lab={net}}}")

    def mos(self, name, model, x, y, w, l, d, g, s, b, note=""):
        kind = "nfet" if model.startswith("nfet") else "pfet"
        self.lines.append(
            f"C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 "
            f"{{name={name} L={l} W={w} nf=1 mult=1 model={model} spiceprefix=X}}")
        nets = {"d": d, "g": g, "s": s, "b": b}
        for pin, (dx, dy) in PINS[kind].items():
            self.label(nets[pin], x + dx, y + dy, 0 if pin == "g" else 1)
        if note:
            self.text(note, x + 40, y + 40)

    def ports(self, ports, x=-300, y=0):
        kinds = {"in": "ipin", "out": "opin", "inout": "iopin"}
        for index, (net, direction) in enumerate(ports):
            self.lines.append(
                f"C {{{kinds[direction]}.sym}} {x} {y + 30 * index} 0 0 {{name=p{index + 1} lab={net}}}")

    def write(self, path):
        with open(path, "w") as handle:
            handle.write("\n".join(self.lines) + "\n")


def symbol(path, ports, width=200):
    """Write a box symbol: inputs on the left, the rest on the right, supplies on top and bottom."""
    left = [p for p in ports if p[1] == "in"]
    right = [p for p in ports if p[1] != "in" and p[0] not in ("vdd", "vss")]
    rows = max(len(left), len(right), 2)
    half = 20 * rows + 20
    lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {type=subcircuit",
             'format="@name @pinlist @symname"', 'template="name=x1"', "}", "V {}", "S {}", "E {}"]
    edge = width // 2
    places = {}
    for index, (net, _) in enumerate(left):
        places[net] = (-edge - 20, -half + 40 + 40 * index)
    for index, (net, _) in enumerate(right):
        places[net] = (edge + 20, -half + 40 + 40 * index)
    places["vdd"] = (0, -half - 20)
    places["vss"] = (0, half + 20)
    for net, direction in ports:
        x, y = places[net]
        lines.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={net} dir={direction}}}")
    lines.append(f"P 4 5 {-edge} {-half} {edge} {-half} {edge} {half} {-edge} {half} {-edge} {-half} {{}}")
    for net, _ in ports:
        x, y = places[net]
        if net in ("vdd", "vss"):
            inner = -half if net == "vdd" else half
            lines.append(f"L 4 0 {y} 0 {inner} {{}}")
            lines.append(f"T {{{net}}} 4 {inner + (2 if net == 'vdd' else -14)} 0 0 0.15 0.15 {{}}")
        else:
            inner = -edge if x < 0 else edge
            lines.append(f"L 4 {x} {y} {inner} {y} {{}}")
            tx = inner + 4 if x < 0 else inner - 8 * len(net) - 4
            lines.append(f"T {{{net}}} {tx} {y - 6} 0 0 0.15 0.15 {{}}")
    lines.append("T {@symname} -40 -10 0 0 0.2 0.2 {}")
    lines.append(f"T {{@name}} {edge + 5} {-half - 20} 0 0 0.2 0.2 {{}}")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
