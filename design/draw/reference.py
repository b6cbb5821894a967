# ----------------------------------------------------------------------------
#  reference.py   draws pips_reference
# ----------------------------------------------------------------------------
import sys
from cells import write

ports = [("iopin", "VDD"), ("iopin", "VSS"), ("ipin", "en"),
         ("opin", "ib_fe"), ("opin", "ib_mir"), ("opin", "ib_ota"), ("opin", "ib_int")]
P = dict(W=8, L=2)
N = dict(W=4, L=2)
devices = [
    # core
    ("pl", "M1", (200, -300), P, dict(S="VDD", G="pg", D="pg"), "LVT, W/L 8/2: diode fits the 1.7 V stack at ss_cold"),
    ("pl", "M2", (500, -300), P, dict(S="VDD", G="pg", D="ng"), "matched to M1"),
    ("n", "M3[3:0]", (200, -100), N, dict(D="pg", G="ng", S="rs"), "K = 4 units of M4, W/L 4/2 each"),
    ("n", "M4", (500, -100), N, dict(D="ng", G="ng", S="VSS"), "W/L 4/2: 10 uA in moderate inversion"),
    ("r", "R1", (220, 100), dict(W=1.41, L=38), dict(P="rs", M="VSS", B="VSS"), "about 10 kohm: 10 uA at tt"),
    # start-up
    ("p", "M5", (800, -300), dict(W=0.42, L=20), dict(S="VDD", G="enb", D="su"), "long pull-up, well under 1 uA"),
    ("n", "M6", (800, -100), N, dict(D="su", G="ng", S="VSS"), "copies the core current, pulls su low once running"),
    ("n", "M7", (1100, -100), dict(W=1, L=1), dict(D="pg", G="su", S="VSS"), "injects into pg while the core is off"),
    ("n", "M8", (1100, 100), dict(W=1, L=1), dict(D="su", G="enb", S="VSS"), "holds su low when disabled"),
    # power-down
    ("p", "M9", (1400, -300), dict(W=1, L=0.5), dict(S="VDD", G="en", D="pg"), "pg to VDD when disabled"),
    ("n", "M10", (1400, -100), dict(W=1, L=0.5), dict(D="ng", G="enb", S="VSS"), "ng to VSS when disabled"),
    ("inv", "x1", (1450, 100), {}, dict(A="en", Y="enb"), None),
    # outputs
    ("pl", "M11", (200, 400), P, dict(S="VDD", G="pg", D="ib_fe"), "outputs matched to M1, 10 uA each"),
    ("pl", "M12", (500, 400), P, dict(S="VDD", G="pg", D="ib_mir"), None),
    ("pl", "M13", (800, 400), P, dict(S="VDD", G="pg", D="ib_ota"), None),
    ("pl", "M14", (1100, 400), P, dict(S="VDD", G="pg", D="ib_int"), None),
    ("cw", "C1", (1400, 400), dict(value="20f"), dict(p="pg", m="VSS"), "wire-load estimate, pg to the outputs"),
]
write(sys.argv[1], "pips_reference.sch   beta-multiplier bias reference with start-up", ports, devices)
