# ----------------------------------------------------------------------------
#  sheet.py   xschem writer of the leaf cells
# ----------------------------------------------------------------------------
"""Small helper to write xschem schematics as text; every drawing script uses it."""

HEADER = "v {xschem version=3.4.5 file_version=1.2\n}\nG {}\nK {}\nV {}\nS {}\nE {}\n"

# fet kinds: n, p and their low-threshold versions nl, pl
FET_MODEL = {"n": "nfet_01v8", "p": "pfet_01v8", "nl": "nfet_01v8_lvt", "pl": "pfet_01v8_lvt"}


class Sheet:
    def __init__(self):
        self.lines = []
        self.count = 0

    def label(self, x, y, net, right=False):
        self.count += 1
        rot = "2 0" if right else "0 0"
        self.lines.append(f"C {{lab_pin.sym}} {x} {y} {rot} {{name=l{self.count} sig_type=std_logic lab={net}}}")

    def pin(self, kind, x, y, net):
        self.count += 1
        self.lines.append(f"C {{{kind}.sym}} {x} {y} 0 0 {{name=p{self.count} lab={net}}}")

    def text(self, x, y, words, size=0.3):
        self.lines.append(f"T {{{words}}} {x} {y} 0 0 {size} {size} {{}}")

    def fet(self, kind, name, x, y, w, l, nf, d, g, s, b):
        sym = FET_MODEL[kind]
        self.lines.append(
            f"C {{sky130_fd_pr/{sym}.sym}} {x} {y} 0 0 {{name={name} L={l} W={w} nf={nf} mult=1 "
            f"model={sym} spiceprefix=X}}")
        top, bottom = (d, s) if kind.startswith("n") else (s, d)
        self.label(x + 20, y - 30, top, right=True)
        self.label(x - 20, y, g)
        self.label(x + 20, y, b, right=True)
        self.label(x + 20, y + 30, bottom, right=True)

    def mim(self, name, x, y, w, l, top, bottom):
        self.lines.append(
            f"C {{sky130_fd_pr/cap_mim_m3_1.sym}} {x} {y} 0 0 {{name={name} W={w} L={l} MF=1 "
            f"model=cap_mim_m3_1 spiceprefix=X}}")
        self.label(x, y - 30, top, right=True)
        self.label(x, y + 30, bottom, right=True)

    def res(self, name, x, y, w, l, top, bottom, body="VSS"):
        """High-resistance poly resistor; its body is the substrate."""
        self.lines.append(
            f"C {{sky130_fd_pr/res_high_po.sym}} {x} {y} 0 0 {{name={name} W={w} L={l} "
            f"model=res_high_po spiceprefix=X mult=1}}")
        self.label(x, y - 30, top, right=True)
        self.label(x - 20, y, body)
        self.label(x, y + 30, bottom, right=True)

    def metal(self, name, x, y, w, l, top, bottom):
        """Metal-1 link, a node that a bench can break."""
        self.lines.append(
            f"C {{sky130_fd_pr/res_generic_m1.sym}} {x} {y} 0 0 {{name={name} W={w} L={l} "
            f"model=res_generic_m1 mult=1}}")
        self.label(x, y - 30, top, right=True)
        self.label(x, y + 30, bottom, right=True)

    def wire_cap(self, name, x, y, value, top, bottom):
        self.lines.append(f"C {{capa.sym}} {x} {y} 0 0 {{name={name} m=1 value={value} footprint=1206 device=\"wire load\"}}")
        self.label(x, y - 30, top, right=True)
        self.label(x, y + 30, bottom, right=True)

    def std(self, cell, name, x, y, pins, out):
        """Standard cell; pins is a list of (pin position, net) for inputs."""
        self.lines.append(
            f"C {{sky130_stdcells/{cell}.sym}} {x} {y} 0 0 {{name={name} VGND=VSS VNB=VSS VPB=VDD VPWR=VDD "
            f"prefix=sky130_fd_sc_hd__ }}")
        two_input = cell.startswith(("nand2", "nor2", "and2", "or2"))
        span = 60 if two_input else 40
        if two_input:
            self.label(x - span, y - 20, pins[0])
            self.label(x - span, y + 20, pins[1])
        else:
            self.label(x - span, y, pins[0])
        self.label(x + span, y, out, right=True)

    def write(self, path):
        with open(path, "w") as handle:
            handle.write(HEADER)
            handle.write("\n".join(self.lines) + "\n")
