# ----------------------------------------------------------------------------
#  comparator.py   draws pips_comparator
# ----------------------------------------------------------------------------
import sys
from sheet import Sheet

TAIL_W, TAIL_L = (sys.argv[2], sys.argv[3]) if len(sys.argv) > 3 else ("1.5", "0.5")
PAIR_W, PAIR_L, PAIR_NF = (int(sys.argv[4]) if len(sys.argv) > 4 else 80), 0.5, 8
LATCH_N = int(sys.argv[5]) if len(sys.argv) > 5 else 8
LATCH_P = int(sys.argv[6]) if len(sys.argv) > 6 else 4
CAP = 10

s = Sheet()
s.text(-600, -900, "------------------------------------------------------------\n"
       "pips_comparator.sch   StrongARM comparator with SR latch\n"
       "------------------------------------------------------------", 0.4)

y = -760
for kind, net in [("iopin", "VDD"), ("iopin", "VSS"), ("ipin", "inp"), ("ipin", "inn"),
                  ("ipin", "clk"), ("opin", "outp"), ("opin", "outn")]:
    s.pin(kind, -560, y, net)
    y += 30

# latch PMOS and precharge
s.fet("p", "M5", 0, -500, LATCH_P, 0.5, 1, "x", "y", "VDD", "VDD")
s.fet("p", "M6", 240, -500, LATCH_P, 0.5, 1, "y", "x", "VDD", "VDD")
s.text(-40, -600, "M5 M6 W/L 4/0.5: matched,\nbehind the input gain")
s.fet("p", "M7", -240, -500, 2, 0.15, 1, "x", "clk", "VDD", "VDD")
s.fet("p", "M8", 480, -500, 2, 0.15, 1, "y", "clk", "VDD", "VDD")
s.fet("p", "M9", -240, -300, 2, 0.15, 1, "p", "clk", "VDD", "VDD")
s.fet("p", "M10", 480, -300, 2, 0.15, 1, "q", "clk", "VDD", "VDD")
s.text(-440, -420, "M7-M10 W/L 2/0.15: precharge\nwell inside half a clock")

# latch NMOS
s.fet("n", "M3", 0, -300, LATCH_N, 0.5, 2, "x", "y", "p", "VSS")
s.fet("n", "M4", 240, -300, LATCH_N, 0.5, 2, "y", "x", "q", "VSS")
s.text(40, -380, "M3 M4 W/L 8/0.5: matched,\nbehind the input gain")

# input pair and integrating capacitors
s.fet("n", "M1", 0, -100, PAIR_W, PAIR_L, PAIR_NF, "p", "inp", "tail", "VSS")
s.fet("n", "M2", 240, -100, PAIR_W, PAIR_L, PAIR_NF, "q", "inn", "tail", "VSS")
s.text(40, -190, f"M1 M2 W/L {PAIR_W}/{PAIR_L}: 40 um2 of gate\nfor about 1 mV offset sigma")
s.mim("C1", -140, -100, CAP, CAP, "p", "VSS")
s.mim("C2", 400, -100, CAP, CAP, "q", "VSS")
s.text(420, -60, f"C1 C2 {CAP}x{CAP} um: integrate long\nenough for 0.1 mV rms noise")

# clocked tail
s.fet("n", "M0", 120, 100, TAIL_W, TAIL_L, 1, "tail", "clk", "VSS", "VSS")
s.text(160, 140, f"M0 W/L {TAIL_W}/{TAIL_L}: limits the tail current,\nkeeps the pair in moderate inversion")

# SR latch holds the decision through precharge
s.std("inv_1", "x1", 740, -400, ["x"], "set")
s.std("inv_1", "x2", 740, -200, ["y"], "reset")
s.text(660, -500, "x1 x2: equal loads on x and y\nwhatever the latch holds")
s.std("nor2_1", "x3", 960, -400, ["reset", "outn"], "outp")
s.std("nor2_1", "x4", 960, -200, ["set", "outp"], "outn")
s.text(900, -500, "SR latch: holds the decision")

s.write(sys.argv[1])
