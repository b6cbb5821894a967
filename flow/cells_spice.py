# ----------------------------------------------------------------------------
#  cells_spice.py   Yosys cell netlist to a SPICE subcircuit
# ----------------------------------------------------------------------------
import json
import re
import sys

SUPPLIES = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}


def fail(message):
    sys.exit(f"cells_spice: {message}")


def kit_ports(path):
    """{cell: its ports in the kit's order}."""
    try:
        text = open(path).read()
    except OSError as error:
        fail(f"can't read {path}: {error}")
    return {name: ports.split() for name, ports in re.findall(r"(?im)^\.subckt\s+(\S+)\s+([^\n]*)$", text)}


def main(netlist_path, kit_path, top):
    try:
        modules = json.load(open(netlist_path))["modules"]
        design = modules[top]
    except (OSError, ValueError, KeyError) as error:
        fail(f"no module {top} in {netlist_path}: {error}")
    ports = kit_ports(kit_path)

    # Ports in the Verilog order, buses MSB first, then the supplies
    names, order = {}, []
    for port, entry in design["ports"].items():
        bits = entry["bits"]
        for index, bit in reversed(list(enumerate(bits))):
            name = port if len(bits) == 1 else f"{port}{index}"
            if not isinstance(bit, int):
                fail(f"port {port} bit {index} is the constant {bit}")
            if bit in names:
                fail(f"ports {names[bit]} and {name} are one net")
            names[bit] = name
            order.append(name)

    def net(bit):
        if not isinstance(bit, int):
            fail(f"a cell input is the constant {bit}; map constants to tie cells")
        return names.setdefault(bit, f"n{bit}")

    lines = [f"* {top} as sky130_fd_sc_hd cells, written by flow/cells_spice.py from the Yosys netlist",
             f".subckt {top} {' '.join(order)} VDD VSS"]
    for number, (instance, cell) in enumerate(sorted(design["cells"].items()), 1):
        kind = cell["type"]
        if kind not in ports:
            fail(f"{instance} is a {kind}, which is no cell of the kit")
        nodes, spare = [], 0
        for pin in ports[kind]:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
            elif pin in cell["connections"]:
                bits = cell["connections"][pin]
                if len(bits) != 1:
                    fail(f"{instance} pin {pin} has {len(bits)} bits")
                nodes.append(net(bits[0]))
            elif modules.get(kind, {}).get("ports", {}).get(pin, {}).get("direction") == "output":
                spare += 1
                nodes.append(f"open{number}_{spare}")
            else:
                fail(f"{instance} ({kind}) leaves pin {pin} unconnected")
        lines.append(f"x{number} {' '.join(nodes)} {kind}")
    lines.append(f".ends {top}")
    print("\n".join(lines))


if __name__ == "__main__":
    if len(sys.argv) != 4:
        fail("usage: cells_spice.py NETLIST.json KIT.spice TOP")
    main(*sys.argv[1:])
