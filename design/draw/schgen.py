# ----------------------------------------------------------------------------
#  schgen.py   xschem writer of the front-end cells
# ----------------------------------------------------------------------------
"""Write xschem schematics of the front end from a device list."""
PIN = {
    "nfet": {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)},
    "pfet": {"S": (20, -30), "G": (-20, 0), "D": (20, 30), "B": (20, 0)},
    "res": {"P": (0, -30), "M": (0, 30), "B": (-20, 0)},
    "mres": {"P": (0, -30), "M": (0, 30)},
    "cap": {"c0": (0, -30), "c1": (0, 30)},
    "capa": {"p": (0, -30), "m": (0, 30)},
    "inv": {"A": (-40, 0), "Y": (40, 0)},
}
SYM = {"nfet": "sky130_fd_pr/nfet_01v8.sym", "pfet": "sky130_fd_pr/pfet_01v8.sym",
       "res": "sky130_fd_pr/res_high_po.sym", "mres": "sky130_fd_pr/res_generic_m1.sym",
       "cap": "sky130_fd_pr/cap_mim_m3_1.sym", "capa": "devices/capa.sym",
       "inv": "sky130_stdcells/inv_1.sym"}

class Sheet:
    def __init__(self):
        self.lines = []
        self.labels = 0

    def pin(self, kind, name, x, y):
        self.lines.append(f"C {{devices/{kind}.sym}} {x} {y} 0 0 {{name=p_{name} lab={name}}}")

    def label(self, x, y, net):
        self.labels += 1
        self.lines.append(f"C {{devices/lab_pin.sym}} {x} {y} 0 0 {{name=l{self.labels} sig_type=std_logic lab={net}}}")

    def device(self, kind, x, y, attrs, nets):
        body = " ".join(f"{key}={value}" for key, value in attrs.items())
        self.lines.append(f"C {{{SYM[kind]}}} {x} {y} 0 0 {{{body}}}")
        for pin, net in nets.items():
            dx, dy = PIN[kind][pin]
            self.label(x + dx, y + dy, net)

    def note(self, x, y, text):
        self.lines.append(f"T {{{text}}} {x} {y} 0 0 0.25 0.25 {{}}")

    def text(self):
        head = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
        return "\n".join(head + self.lines) + "\n"

def fet(sheet, kind, x, y, name, W, L, nets, nf=1):
    model = "nfet_01v8" if kind == "nfet" else "pfet_01v8"
    sheet.device(kind, x, y, {"name": name, "W": W, "L": L, "nf": nf, "mult": 1, "model": model, "spiceprefix": "X"}, nets)

def res(sheet, x, y, name, W, L, nets):
    sheet.device("res", x, y, {"name": name, "W": W, "L": L, "model": "res_high_po", "spiceprefix": "X", "mult": 1}, nets)

def mim(sheet, x, y, name, W, L, nets):
    sheet.device("cap", x, y, {"name": name, "model": "cap_mim_m3_1", "W": W, "L": L, "MF": 1, "spiceprefix": "X"}, nets)

def wire_load(sheet, x, y, name, value, net):
    sheet.device("capa", x, y, {"name": name, "m": 1, "value": value, "footprint": 1206, "device": "\"wire load estimate\""}, {"p": net, "m": "VSS"})

def inv(sheet, x, y, name, a, y_net):
    sheet.device("inv", x, y, {"name": name, "VGND": "VSS", "VNB": "VSS", "VPB": "VDD", "VPWR": "VDD", "prefix": "sky130_fd_sc_hd__"}, {"A": a, "Y": y_net})
