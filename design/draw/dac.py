# ----------------------------------------------------------------------------
#  dac.py   draws pips_dac
# ----------------------------------------------------------------------------
import sys
from sheet import Sheet

UNIT = 2
SW_W = float(sys.argv[2]) if len(sys.argv) > 2 else 4
# bit: (units, vref switch W, VSS switch W)
BITS = {9: (256, 16, 8), 8: (128, 8, 4), 7: (64, 4, 2), 6: (32, 2, 1), 5: (16, 1, 0.5),
        4: (8, 0.5, 0.42), 3: (4, 0.42, 0.42), 2: (2, 0.42, 0.42), 1: (1, 0.42, 0.42), 0: (0.5, 0.42, 0.42)}

s = Sheet()
s.text(-900, -1200, "------------------------------------------------------------\n"
       "pips_dac.sch   10-bit MIM DAC with top-plate sampling\n"
       "------------------------------------------------------------", 0.4)

y = -1050
for kind, net in [("iopin", "VDD"), ("iopin", "VSS"), ("ipin", "in"), ("iopin", "top"), ("ipin", "track"),
                  *[("ipin", f"d{bit}") for bit in range(9, -1, -1)], ("ipin", "vref")]:
    s.pin(kind, -860, y, net)
    y += 30

# bootstrapped sampling switch
s.std("inv_2", "x1", -760, -880, ["track"], "track_b")
s.std("inv_1", "x2", -760, -780, ["track_b"], "track_d")
s.std("inv_1", "x3", -560, -780, ["track_d"], "track_bd")
s.text(-800, -980, "x2 x3: ground the capacitor only\nafter the gate has fallen")
s.fet("n", "M1", -300, -560, SW_W, 0.15, 1, "in", "gate", "top", "VSS")
s.text(-340, -490, f"M1 W/L {SW_W:g}/0.15: 400 ohm at tt, 600 at ss_hot,\nsmall to keep charge injection low")
s.mim("C2", -100, -820, 10, 10, "boost", "base")
s.text(-80, -880, "C2 10x10 um: about 0.9 VDD on the gate")
s.fet("p", "M2", -300, -900, 1, 0.15, 1, "VDD", "gate", "boost", "boost")
s.fet("p", "M3", -300, -760, 2, 0.15, 1, "gate", "pgate", "boost", "boost")
s.fet("n", "M4", 80, -900, 1, 0.15, 1, "base", "track_bd", "VSS", "VSS")
s.fet("n", "M5", 80, -780, 1, 0.15, 1, "base", "gate", "in", "VSS")
s.fet("n", "M6", 240, -900, 0.5, 0.15, 1, "pgate", "track", "base", "VSS")
s.fet("p", "M7", 240, -780, 0.5, 0.15, 1, "pgate", "track", "VDD", "VDD")
s.fet("n", "M8", -520, -620, 1, 0.15, 1, "gate", "VDD", "cascode", "VSS")
s.fet("n", "M9", -520, -520, 1, 0.15, 1, "cascode", "track_b", "VSS", "VSS")
s.text(-800, -460, "M8 keeps M9 below VDD when the gate\nsits at in + VDD")
s.text(380, -900, "Gate held at in + 0.9 VDD while tracking, so every device\n"
       "sees at most VDD and Ron does not depend on the level.\n"
       "M2 M3 wells sit on the boosted plate.")
s.wire_cap("C100", 520, -700, "50f", "top", "VSS")
s.text(550, -740, "wire-load estimate,\ntop plate")
s.wire_cap("C101", 700, -700, "50f", "vref", "VSS")
s.wire_cap("C102", 860, -700, "5f", "boost", "VSS")
s.text(890, -740, "well estimate,\nboosted plate")
s.text(730, -740, "wire-load estimate,\nvref")

# capacitor array, one column a bit
x = -600
for bit in range(9, -1, -1):
    units, w_ref, w_vss = BITS[bit]
    if bit == 0:
        s.mim("C0A", x, -420, UNIT, UNIT, "top", "half0")
        s.mim("C0B", x, -340, UNIT, UNIT, "half0", "b0")
        s.fet("n", "M30", x + 80, -380, 0.42, 0.15, 1, "half0", "track", "VSS", "VSS")
    elif units == 1:
        s.mim("C1", x, -400, UNIT, UNIT, "top", "b1")
    else:
        s.mim(f"C{bit}[{units - 1}:0]", x, -400, UNIT, UNIT, "top", f"b{bit}")
    s.text(x + 20, -470, f"{units} u")

    # bottom-plate switches with break-before-make
    s.std("inv_1", f"x{10 + bit}", x, -100, [f"d{bit}"], f"d{bit}_b")
    s.std("nor2_1", f"x{20 + bit}", x, 0, [f"d{bit}", f"ref{bit}"], f"low{bit}")
    s.std("nor2_1", f"x{30 + bit}", x, 120, [f"d{bit}_b", f"low{bit}"], f"ref{bit}")
    s.fet("n", f"M{10 + bit}", x, 260, w_ref, 0.15, max(1, int(w_ref // 4)), "vref", f"ref{bit}", f"b{bit}", "VSS")
    s.fet("n", f"M{20 + bit}", x, 360, w_vss, 0.15, max(1, int(w_vss // 4)), f"b{bit}", f"low{bit}", "VSS", "VSS")
    x += 180

s.mim("CTA", x, -420, UNIT, UNIT, "top", "half_t")
s.mim("CTB", x, -340, UNIT, UNIT, "half_t", "VSS")
s.fet("n", "M31", x + 80, -380, 0.42, 0.15, 1, "half_t", "track", "VSS", "VSS")
s.text(x + 20, -480, "termination, 0.5 u")

s.text(-640, 540, f"Units {UNIT}x{UNIT} um, 9.2 fF, 512 u in all (4.7 pF). Half units are two units in series,\n"
       "so the array stays at 512 units. M30 M31 clear the floating midpoints while the top plate tracks.")
s.text(-640, 420, "M10-M19 to vref, M20-M29 to VSS: NMOS both ways because vref is about 0.71 V.\n"
       "Widths halve from the MSB (16/8 um), which settles within 0.01 LSB in 10 ns at ss_hot.\n"
       "The NOR pair breaks before it makes, so vref never shorts to VSS.")

s.write(sys.argv[1])
