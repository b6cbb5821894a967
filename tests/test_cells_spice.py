# ----------------------------------------------------------------------------
#  test_cells_spice.py   tests of the cell netlist writer
# ----------------------------------------------------------------------------

import json
import os
import subprocess
import sys

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "flow", "cells_spice.py")

KIT = """
.subckt sky130_fd_sc_hd__nand2_1 A B VGND VNB VPB VPWR Y
.ends
.subckt sky130_fd_sc_hd__conb_1 VGND VNB VPB VPWR HI LO
.ends
"""


def netlist(cells):
    modules = {
        "top": {
            "ports": {"a": {"direction": "input", "bits": [2, 3]}, "y": {"direction": "output", "bits": [4]}},
            "cells": cells,
        },
        "sky130_fd_sc_hd__conb_1": {"ports": {"HI": {"direction": "output", "bits": [2]},
                                              "LO": {"direction": "output", "bits": [3]}}},
    }
    return {"modules": modules}


def write(tmp_path, design):
    (tmp_path / "top.json").write_text(json.dumps(design))
    (tmp_path / "kit.spice").write_text(KIT)
    return subprocess.run([sys.executable, SCRIPT, str(tmp_path / "top.json"), str(tmp_path / "kit.spice"), "top"],
                          capture_output=True, text=True)


def test_cell_pins_follow_the_kit_order(tmp_path):
    nand = {"type": "sky130_fd_sc_hd__nand2_1", "connections": {"Y": [4], "B": [2], "A": [3]}}
    done = write(tmp_path, netlist({"g": nand}))
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    assert ".subckt top a1 a0 y VDD VSS" in lines
    assert "x1 a1 a0 VSS VSS VDD VDD y sky130_fd_sc_hd__nand2_1" in lines
    assert lines[-1] == ".ends top"


def test_open_output_gets_its_own_net(tmp_path):
    tie = {"type": "sky130_fd_sc_hd__conb_1", "connections": {"HI": [9]}}
    nand = {"type": "sky130_fd_sc_hd__nand2_1", "connections": {"A": [9], "B": [2], "Y": [4]}}
    done = write(tmp_path, netlist({"a_tie": tie, "b_gate": nand}))
    assert done.returncode == 0, done.stderr
    assert "x1 VSS VSS VDD VDD n9 open1_1 sky130_fd_sc_hd__conb_1" in done.stdout.splitlines()


def test_open_input_fails(tmp_path):
    nand = {"type": "sky130_fd_sc_hd__nand2_1", "connections": {"A": [3], "Y": [4]}}
    done = write(tmp_path, netlist({"g": nand}))
    assert done.returncode != 0 and "pin B" in done.stderr


def test_constant_input_fails(tmp_path):
    nand = {"type": "sky130_fd_sc_hd__nand2_1", "connections": {"A": ["1"], "B": [2], "Y": [4]}}
    done = write(tmp_path, netlist({"g": nand}))
    assert done.returncode != 0 and "constant" in done.stderr


def test_cell_outside_the_kit_fails(tmp_path):
    done = write(tmp_path, netlist({"g": {"type": "$_AND_", "connections": {"A": [2], "B": [3], "Y": [4]}}}))
    assert done.returncode != 0 and "no cell of the kit" in done.stderr


def test_garbled_netlist_fails(tmp_path):
    (tmp_path / "top.json").write_text("{ not json")
    (tmp_path / "kit.spice").write_text(KIT)
    done = subprocess.run([sys.executable, SCRIPT, str(tmp_path / "top.json"), str(tmp_path / "kit.spice"), "top"],
                          capture_output=True, text=True)
    assert done.returncode != 0 and "no module top" in done.stderr
