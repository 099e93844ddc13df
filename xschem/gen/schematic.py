#============================================================================
# schematic.py  flat xschem leaf schematics from device tables
#============================================================================
"""A leaf is drawn as a grid of kit devices whose pins carry net labels.
Every MOSFET is one finger and gets its junction areas and perimeters from
its width, and its source and drain squares (nrs, nrd) from the 0.29 um
contact spacing.
"""

KIT = "sky130_fd_pr"
NMOS = "nfet_01v8"
PMOS = "pfet_01v8"

# pin offsets from a symbol's origin at rotation 0
MOS_PINS = {"nfet": {"d": (20, -30), "g": (-20, 0), "s": (20, 30), "b": (20, 0)},
            "pfet": {"s": (20, -30), "g": (-20, 0), "d": (20, 30), "b": (20, 0)}}
DIFFUSION = 0.29


def number(value):
    return f"{value:.4f}".rstrip("0").rstrip(".")


def squares(value):
    return f"{value:.4g}"


class Sheet:
    def __init__(self, name, description):
        self.name = name
        self.description = description
        self.ports = []
        self.groups = []

    def port(self, kind, net):
        self.ports.append((kind, net))

    def group(self, title):
        self.groups.append((title, []))

    def _add(self, item):
        if not self.groups:
            self.group("")
        self.groups[-1][1].append(item)

    def mos(self, name, model, drain, gate, source, body, width, length, note=""):
        self._add((name, model, {"d": drain, "g": gate, "s": source, "b": body}, width, length, note))

    def text(self, columns=4, pitch_x=760, pitch_y=240):
        lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
                 f"T {{{self.name}.sch  {self.description}}} 0 -{140 + 20 * len(self.ports)} 0 0 0.5 0.5 {{}}",
                 f"T {{Typed out by xschem/gen/leaves.py from its device tables.}} 0 -{110 + 20 * len(self.ports)} 0 0 0.25 0.25 {{}}"]
        for index, (kind, net) in enumerate(self.ports):
            lines.append(f"C {{{kind}.sym}} 0 {-80 - 20 * (len(self.ports) - index)} 0 0 {{name=p{index + 1} lab={net}}}")
        labels = 0
        row = 0
        for title, items in self.groups:
            if title:
                lines.append(f"T {{{title}}} 0 {row * pitch_y + 20} 0 0 0.4 0.4 {{}}")
            for slot, (name, model, pins, width, length, note) in enumerate(items):
                if slot and slot % columns == 0:
                    row += 1
                x = 300 + pitch_x * (slot % columns)
                y = 100 + pitch_y * row
                area = number(width * DIFFUSION)
                perimeter = number(2 * (width + DIFFUSION))
                lines.append(
                    f"C {{{KIT}/{model}.sym}} {x} {y} 0 0 {{name={name} L={number(length)} W={number(width)} "
                    f"nf=1 mult=1 ad={area} as={area} pd={perimeter} ps={perimeter} "
                    f"nrd={squares(DIFFUSION / width)} nrs={squares(DIFFUSION / width)} sa=0 sb=0 sd=0 "
                    f"model={model} spiceprefix=X}}")
                for pin, (dx, dy) in MOS_PINS[model[:4]].items():
                    labels += 1
                    flip = 0 if dx < 0 else 1
                    lines.append(f"C {{lab_pin.sym}} {x + dx} {y + dy} 0 {flip} {{name=l{labels} lab={pins[pin]}}}")
                if note:
                    lines.append(f"T {{{note}}} {x + 160} {y - 10} 0 0 0.15 0.15 {{}}")
            row += 1
        return "\n".join(lines) + "\n"
