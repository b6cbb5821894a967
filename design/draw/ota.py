# ----------------------------------------------------------------------------
#  ota.py   draws pips_ota
# ----------------------------------------------------------------------------
import sys
from sheet import Sheet

s = Sheet()
s.text(-400, -700, "------------------------------------------------------------\n"
       "pips_ota.sch   folded-cascode OTA of the gated integrator\n"
       "------------------------------------------------------------", 0.4)

y = -560
for kind, net in [("iopin", "VDD"), ("iopin", "VSS"), ("ipin", "inp"), ("ipin", "inn"),
                  ("opin", "out"), ("ipin", "en"), ("ipin", "ib")]:
    s.pin(kind, -360, y, net)
    y += 30

# bias; the unit is W/L 4/1 (NMOS) and 8/1 (PMOS)
s.fet("n", "M20", 0, 300, 4, 1, 1, "ib", "ib", "VSS", "VSS")
s.text(60, 340, "ib diode, unit of the tail")
s.fet("n", "M21", 0, -100, 4, 1, 1, "vbp", "ib", "VSS", "VSS")
s.fet("pl", "M22", 0, -300, 1, 1, 1, "vbp", "vbp", "VDD", "VDD")
s.text(60, -260, "W/L 1/1: fold nodes near VDD - 0.25 V")
s.fet("n", "M23", 300, -100, 4, 1, 1, "pb", "ib", "VSS", "VSS")
s.fet("p", "M24", 300, -300, 8, 1, 1, "pb", "pb", "VDD", "VDD")
s.text(360, -260, "one unit of M3, M4")
s.fet("p", "M25", 600, -300, 8, 1, 1, "vbn", "pb", "VDD", "VDD")
s.fet("n", "M26", 600, -100, 0.42, 1.5, 1, "vbn", "vbn", "VSS", "VSS")
s.text(660, -60, "weak diode: M7, M8 keep 0.25 V")

# input pair and tail
s.fet("nl", "M1", 1000, 100, 24, 0.5, 4, "x1", "inp", "tail", "VSS")
s.text(1060, 140, "LVT, 100 uA each: tail stays above 0.25 V at ss_cold")
s.fet("nl", "M2", 1400, 100, 24, 0.5, 4, "x2", "inn", "tail", "VSS")
s.text(1460, 140, "matched to M1")
s.fet("n", "M0[19:0]", 1200, 300, 4, 1, 1, "tail", "ib", "VSS", "VSS")
s.text(1260, 340, "20 units, 200 uA at tt")

# folding sources and cascodes
s.fet("p", "M3[20:0]", 1000, -300, 8, 1, 1, "x1", "pb", "VDD", "VDD")
s.text(1060, -260, "21 units, 210 uA: full tail current can fold")
s.fet("p", "M4[20:0]", 1400, -300, 8, 1, 1, "x2", "pb", "VDD", "VDD")
s.text(1460, -260, "regular PMOS, L 1 for output resistance")
s.fet("pl", "M5", 1000, -120, 60, 1, 6, "y1", "vbp", "x1", "VDD")
s.text(1060, -80, "LVT cascodes, carry up to 210 uA")
s.fet("pl", "M6", 1400, -120, 60, 1, 6, "out", "vbp", "x2", "VDD")

# output mirror
s.fet("n", "M9", 1000, 500, 20, 0.5, 2, "y1", "vbn", "z1", "VSS")
s.text(1060, 540, "wide-swing cascode mirror")
s.fet("n", "M10", 1400, 500, 20, 0.5, 2, "out", "vbn", "z2", "VSS")
s.text(1460, 540, "output reaches 0.4 V")
s.fet("n", "M7", 1000, 700, 16, 1, 2, "z1", "y1", "VSS", "VSS")
s.fet("n", "M8", 1400, 700, 16, 1, 2, "z2", "y1", "VSS", "VSS")

# power-down
s.std("inv_1", "x1", 2000, 100, ["en"], "en_b")
s.fet("n", "M30", 1800, 300, 1, 0.15, 1, "ib", "en_b", "VSS", "VSS")
s.text(1860, 340, "gates to the rails when en is low")
s.fet("p", "M31", 1800, -300, 1, 0.15, 1, "pb", "en", "VDD", "VDD")
s.fet("p", "M32", 2100, -300, 1, 0.15, 1, "vbp", "en", "VDD", "VDD")
s.fet("n", "M33", 2100, 300, 1, 0.15, 1, "vbn", "en_b", "VSS", "VSS")
s.fet("n", "M34", 2100, 500, 1, 0.15, 1, "y1", "en_b", "VSS", "VSS")

s.write(sys.argv[1])
