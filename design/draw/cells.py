# ----------------------------------------------------------------------------
#  cells.py   xschem writer of the reference and OTA
# ----------------------------------------------------------------------------
"""Writes xschem leaf schematics from a compact device list."""
import sys

PR = "sky130_fd_pr/"
SYM = {
    "n":   (PR + "nfet_01v8.sym",     "nfet_01v8",     {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)}),
    "nl":  (PR + "nfet_01v8_lvt.sym", "nfet_01v8_lvt", {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)}),
    "p":   (PR + "pfet_01v8.sym",     "pfet_01v8",     {"S": (20, -30), "G": (-20, 0), "D": (20, 30), "B": (20, 0)}),
    "pl":  (PR + "pfet_01v8_lvt.sym", "pfet_01v8_lvt", {"S": (20, -30), "G": (-20, 0), "D": (20, 30), "B": (20, 0)}),
    "r":   (PR + "res_high_po.sym",   "res_high_po",   {"P": (0, -30), "M": (0, 30), "B": (-20, 0)}),
    "c":   (PR + "cap_mim_m3_1.sym",  "cap_mim_m3_1",  {"c0": (0, -30), "c1": (0, 30)}),
    "cw":  ("capa.sym", None, {"p": (0, -30), "m": (0, 30)}),
    "inv": ("sky130_stdcells/inv_1.sym", None, {"A": (-40, 0), "Y": (40, 0)}),
    "inv2": ("sky130_stdcells/inv_2.sym", None, {"A": (-40, 0), "Y": (40, 0)}),
    "buf": ("sky130_stdcells/buf_1.sym", None, {"A": (-40, 0), "X": (40, 0)}),
    "nand2": ("sky130_stdcells/nand2_1.sym", None, {"A": (-60, -20), "B": (-60, 20), "Y": (60, 0)}),
    "nor2": ("sky130_stdcells/nor2_1.sym", None, {"A": (-60, -20), "B": (-60, 20), "Y": (60, 0)}),
}
STD = "VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__"


def attributes(kind, name, params):
    symbol, model, pins = SYM[kind]
    if kind in ("n", "nl", "p", "pl"):
        nf = params.get("nf", 1)
        return f"name={name} L={params['L']} W={params['W']} nf={nf} mult=1 model={model} spiceprefix=X"
    if kind == "r":
        return f"name={name} W={params['W']} L={params['L']} model={model} spiceprefix=X mult=1"
    if kind == "c":
        return f"name={name} W={params['W']} L={params['L']} MF=1 model={model} spiceprefix=X"
    if kind == "cw":
        return f"name={name} m=1 value={params['value']}"
    return f"name={name} {STD}"


def write(path, banner, ports, devices, notes=()):
    lines = ["v {xschem version=3.4.5 file_version=1.2",
             "* " + "-" * 76, f"*  {banner}", "* " + "-" * 76, "}",
             "G {}", "K {}", "V {}", "S {}", "E {}"]
    for i, (kind, net) in enumerate(ports):
        x, y = 40, -40 - 30 * (len(ports) - i)
        flip = 1 if kind == "ipin" or kind == "iopin" else 0
        lines.append(f"C {{{kind}.sym}} {x} {y} 0 {0 if kind == 'opin' else 1} {{name=p{i + 1} lab={net}}}")
    for kind, name, (x, y), params, nets, note in devices:
        symbol, model, pins = SYM[kind]
        lines.append(f"C {{{symbol}}} {x} {y} 0 0 {{{attributes(kind, name, params)}}}")
        for pin, (px, py) in pins.items():
            net = nets[pin] if pin in nets else ("VSS" if pin == "B" and kind in ("n", "nl", "r") else "VDD" if pin == "B" else None)
            if net is None:
                raise SystemExit(f"{name}: pin {pin} unconnected")
            flip = 0 if px < 0 else 1
            lines.append(f"C {{lab_pin.sym}} {x + px} {y + py} 0 {flip} {{name=l_{name.split('[')[0]}_{pin} lab={net}}}")
        if note:
            lines.append(f"T {{{note}}} {x + 60} {y + 40} 0 0 0.2 0.2 {{}}")
    for (x, y), text in notes:
        lines.append(f"T {{{text}}} {x} {y} 0 0 0.3 0.3 {{}}")
    open(path, "w").write("\n".join(lines) + "\n")
