# ----------------------------------------------------------------------------
#  ota.py   draws pips_ota
# ----------------------------------------------------------------------------
import sys
from cells import write

ports = [("iopin", "VDD"), ("iopin", "VSS"), ("ipin", "inp"), ("ipin", "inn"),
         ("opin", "out"), ("ipin", "en"), ("ipin", "ib")]
U = dict(W=4, L=1)
TOP = dict(W=8, L=1)
devices = [
    # bias
    ("n", "M20", (0, 300), U, dict(D="ib", G="ib", S="VSS"), "ib diode, unit of the tail"),
    ("n", "M21", (0, -100), U, dict(D="vbp", G="ib", S="VSS"), None),
    ("pl", "M22", (0, -300), dict(W=1, L=1), dict(S="VDD", G="vbp", D="vbp"), "W/L 1/1: fold nodes near VDD - 0.25 V"),
    ("n", "M23", (300, -100), U, dict(D="pb", G="ib", S="VSS"), None),
    ("p", "M24", (300, -300), TOP, dict(S="VDD", G="pb", D="pb"), "one unit of M3, M4"),
    ("p", "M25", (600, -300), TOP, dict(S="VDD", G="pb", D="vbn"), None),
    ("n", "M26", (600, -100), dict(W=0.42, L=1.5), dict(D="vbn", G="vbn", S="VSS"), "weak diode: M7, M8 keep 0.25 V"),
    # input pair and tail
    ("nl", "M1", (1000, 100), dict(W=24, L=0.5, nf=4), dict(D="x1", G="inp", S="tail"), "LVT, 100 uA each: tail stays above 0.25 V at ss_cold"),
    ("nl", "M2", (1400, 100), dict(W=24, L=0.5, nf=4), dict(D="x2", G="inn", S="tail"), "matched to M1"),
    ("n", "M0[19:0]", (1200, 300), U, dict(D="tail", G="ib", S="VSS"), "20 units, 200 uA at tt"),
    # folding sources and cascodes
    ("p", "M3[20:0]", (1000, -300), TOP, dict(S="VDD", G="pb", D="x1"), "21 units, 210 uA: full tail current can fold"),
    ("p", "M4[20:0]", (1400, -300), TOP, dict(S="VDD", G="pb", D="x2"), "regular PMOS, L 1 for output resistance"),
    ("pl", "M5", (1000, -120), dict(W=60, L=1, nf=6), dict(S="x1", G="vbp", D="y1"), "LVT cascodes, carry up to 210 uA"),
    ("pl", "M6", (1400, -120), dict(W=60, L=1, nf=6), dict(S="x2", G="vbp", D="out"), None),
    # output mirror
    ("n", "M9", (1000, 500), dict(W=20, L=0.5, nf=2), dict(D="y1", G="vbn", S="z1"), "wide-swing cascode mirror"),
    ("n", "M10", (1400, 500), dict(W=20, L=0.5, nf=2), dict(D="out", G="vbn", S="z2"), "output reaches 0.4 V"),
    ("n", "M7", (1000, 700), dict(W=16, L=1, nf=2), dict(D="z1", G="y1", S="VSS"), None),
    ("n", "M8", (1400, 700), dict(W=16, L=1, nf=2), dict(D="z2", G="y1", S="VSS"), None),
    # power-down
    ("inv", "x1", (2000, 100), {}, dict(A="en", Y="en_b"), None),
    ("n", "M30", (1800, 300), dict(W=1, L=0.15), dict(D="ib", G="en_b", S="VSS"), "gates to the rails when en is low"),
    ("p", "M31", (1800, -300), dict(W=1, L=0.15), dict(S="VDD", G="en", D="pb"), None),
    ("p", "M32", (2100, -300), dict(W=1, L=0.15), dict(S="VDD", G="en", D="vbp"), None),
    ("n", "M33", (2100, 300), dict(W=1, L=0.15), dict(D="vbn", G="en_b", S="VSS"), None),
    ("n", "M34", (2100, 500), dict(W=1, L=0.15), dict(D="y1", G="en_b", S="VSS"), None),
]
write(sys.argv[1], "pips_ota.sch   folded-cascode OTA of the gated integrator", ports, devices)
