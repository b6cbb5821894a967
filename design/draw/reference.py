# ----------------------------------------------------------------------------
#  reference.py   draws pips_reference
# ----------------------------------------------------------------------------
import sys
from sheet import Sheet

s = Sheet()
s.text(-400, -700, "------------------------------------------------------------\n"
       "pips_reference.sch   beta-multiplier bias reference with start-up\n"
       "------------------------------------------------------------", 0.4)

y = -560
for kind, net in [("iopin", "VDD"), ("iopin", "VSS"), ("ipin", "en"),
                  ("opin", "ib_fe"), ("opin", "ib_mir"), ("opin", "ib_ota"), ("opin", "ib_int")]:
    s.pin(kind, -360, y, net)
    y += 30

# core
s.fet("pl", "M1", 200, -300, 8, 2, 1, "pg", "pg", "VDD", "VDD")
s.text(260, -260, "LVT, W/L 8/2: diode fits the 1.7 V stack at ss_cold")
s.fet("pl", "M2", 500, -300, 8, 2, 1, "ng", "pg", "VDD", "VDD")
s.text(560, -260, "matched to M1")
s.fet("n", "M3[3:0]", 200, -100, 4, 2, 1, "pg", "ng", "rs", "VSS")
s.text(260, -60, "K = 4 units of M4, W/L 4/2 each")
s.fet("n", "M4", 500, -100, 4, 2, 1, "ng", "ng", "VSS", "VSS")
s.text(560, -60, "W/L 4/2: 10 uA in moderate inversion")
s.res("R1", 220, 100, 1.41, 38, "rs", "VSS")
s.text(280, 140, "about 10 kohm: 10 uA at tt")

# start-up
s.fet("p", "M5", 800, -300, 0.42, 20, 1, "su", "enb", "VDD", "VDD")
s.text(860, -260, "long pull-up, well under 1 uA")
s.fet("n", "M6", 800, -100, 4, 2, 1, "su", "ng", "VSS", "VSS")
s.text(860, -60, "copies the core current, pulls su low once running")
s.fet("n", "M7", 1100, -100, 1, 1, 1, "pg", "su", "VSS", "VSS")
s.text(1160, -60, "injects into pg while the core is off")
s.fet("n", "M8", 1100, 100, 1, 1, 1, "su", "enb", "VSS", "VSS")
s.text(1160, 140, "holds su low when disabled")

# power-down
s.fet("p", "M9", 1400, -300, 1, 0.5, 1, "pg", "en", "VDD", "VDD")
s.text(1460, -260, "pg to VDD when disabled")
s.fet("n", "M10", 1400, -100, 1, 0.5, 1, "ng", "enb", "VSS", "VSS")
s.text(1460, -60, "ng to VSS when disabled")
s.std("inv_1", "x1", 1450, 100, ["en"], "enb")

# outputs
s.fet("pl", "M11", 200, 400, 8, 2, 1, "ib_fe", "pg", "VDD", "VDD")
s.text(260, 440, "outputs matched to M1, 10 uA each")
s.fet("pl", "M12", 500, 400, 8, 2, 1, "ib_mir", "pg", "VDD", "VDD")
s.fet("pl", "M13", 800, 400, 8, 2, 1, "ib_ota", "pg", "VDD", "VDD")
s.fet("pl", "M14", 1100, 400, 8, 2, 1, "ib_int", "pg", "VDD", "VDD")
s.wire_cap("C1", 1400, 400, "20f", "pg", "VSS")
s.text(1460, 440, "wire-load estimate, pg to the outputs")

s.write(sys.argv[1])
