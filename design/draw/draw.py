#!/usr/bin/env python3
# ----------------------------------------------------------------------------
#  draw.py   redraws every leaf schematic into design/
# ----------------------------------------------------------------------------
"""The leaf schematics in design/ are drawn by the scripts beside this one.
Each drawn file gets a note that names its script, so an edit made in xschem
is not lost by a redraw without notice."""

import os
import subprocess
import sys
import tempfile

HERE = os.path.dirname(os.path.abspath(__file__))
DESIGN = os.path.dirname(HERE)

# script, the arguments after the output path, and the files it writes
DRAWINGS = [
    ("front_end.py", [], ["pips_conveyor.sch", "pips_gain_mirror.sch"]),
    ("reference.py", ["{out}/pips_reference.sch"], ["pips_reference.sch"]),
    ("ota.py", ["{out}/pips_ota.sch"], ["pips_ota.sch"]),
    ("comparator.py", ["{out}/pips_comparator.sch"], ["pips_comparator.sch"]),
    ("dac.py", ["{out}/pips_dac.sch"], ["pips_dac.sch"]),
]

NOTE = "T {{Drawn by design/draw/{script}: edit the script, then make schematics}} -400 -1000 0 0 0.3 0.3 {{}}\n"


def mark(text, script):
    """Put the note after the header lines (up to E {})."""
    head, separator, body = text.partition("\nE {}\n")
    if not separator:
        raise ValueError(f"{script}: no 'E {{}}' header line in its output")
    return head + separator + NOTE.format(script=script) + body


def main(argv):
    # Named scripts only (python3 draw.py dac.py), or every one
    chosen = [entry for entry in DRAWINGS if not argv[1:] or entry[0] in argv[1:]]
    unknown = set(argv[1:]) - {entry[0] for entry in DRAWINGS}
    if unknown:
        print(f"draw.py: no drawing script {', '.join(sorted(unknown))}", file=sys.stderr)
        return 2
    with tempfile.TemporaryDirectory() as out:
        for script, arguments, files in chosen:
            command = [sys.executable, os.path.join(HERE, script)]
            command += [argument.format(out=out) for argument in arguments] or [out]
            subprocess.run(command, check=True, cwd=HERE)
            for name in files:
                with open(os.path.join(out, name)) as handle:
                    text = mark(handle.read(), script)
                with open(os.path.join(DESIGN, name), "w") as handle:
                    handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
