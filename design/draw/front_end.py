# ----------------------------------------------------------------------------
#  front_end.py   draws pips_conveyor and pips_gain_mirror
# ----------------------------------------------------------------------------
import sys
from sheet import Sheet

def conveyor():
    s = Sheet()
    for i, (kind, name) in enumerate([("iopin", "VDD"), ("iopin", "VSS"), ("iopin", "anode"), ("iopin", "x"),
                                      ("iopin", "cancel"), ("ipin", "en"), ("iopin", "ib")]):
        s.pin(kind, -400, -800 + 40 * i, name)
    s.text(-400, -880, "pips_conveyor: super common-gate input, bias away from the divider")
    s.std("inv_1", "x1", -200, -600, ["en"], "en_b")

    # bias reference
    s.fet("n", "MN0[4:0]", 0, 0, 2, 8, 1, "ib", "ib", "sn0[4:0]", "VSS")
    s.res("RN0[4:0]", 0, 120, 0.35, 12, "sn0[4:0]", "VSS", "VSS")
    s.text(-60, -80, "ib diode, 5 units of 2 uA; W/L 2/8: high overdrive, 16 um2")
    s.fet("n", "MNOFF", 200, 0, 1, 0.15, 1, "ib", "en_b", "VSS", "VSS")

    s.fet("n", "MIB[31:0]", 400, 0, 2, 8, 1, "anode", "ib", "sib[31:0]", "VSS")
    s.res("RIB[31:0]", 400, 120, 0.35, 12, "sib[31:0]", "VSS", "VSS")
    s.text(340, -80, "I_B 64 uA: 32 units, matched to ib")

    s.fet("n", "MNP[4:0]", 700, 0, 2, 8, 1, "vbp", "ib", "snp[4:0]", "VSS")
    s.res("RNP[4:0]", 700, 120, 0.35, 12, "snp[4:0]", "VSS", "VSS")
    s.fet("p", "MPD[4:0]", 900, -300, 8, 4, 1, "vbp", "vbp", "spd[4:0]", "VDD")
    s.res("RPD[4:0]", 920, -420, 0.35, 12, "VDD", "spd[4:0]", "VSS")
    s.text(640, -520, "PMOS diode, 5 units of 2 uA; W/L 8/4 keeps 0.16 V saturation for I_P")
    s.fet("p", "MPOFF", 1100, 0, 1, 0.15, 1, "vbp", "en", "VDD", "VDD")

    s.fet("p", "MIP[30:0]", 1300, -300, 8, 4, 1, "x", "vbp", "sip[30:0]", "VDD")
    s.res("RIP[30:0]", 1320, -420, 0.35, 12, "VDD", "sip[30:0]", "VSS")
    s.text(1240, -520, "I_P 62 uA: 31 units; I_B - I_P = 2 uA, plus 2 uA from the mirror's level shift")

    # amplifier M1 with its load
    s.fet("p", "MSRC", 1600, -300, 24, 0.5, 2, "g2", "vbp", "VDD", "VDD")
    s.text(1560, -380, "carries all of M1's 100 uA, so Rc needs no headroom")
    s.res("RC", 1800, -200, 1.41, 15, "g2", "rc", "VSS")
    s.mim("CRC", 1800, -40, 70, 71, "rc", "VSS")
    s.text(1860, -260, "Rc 3.6 kohm AC coupled: gm1 Rc near 7 at signal")
    s.text(1860, -230, "frequencies, 10 pF puts its zero below crossover at 50 pF")
    s.fet("n", "M1", 1600, 0, 40, 0.5, 4, "g2", "anode", "VSS", "VSS")
    s.text(1560, 60, "M1 W/L 40/0.5 at 100 uA: gm1 2 mS, pole at g2 well above crossover")
    s.metal("RW", 2100, -200, 1, 1, "g2", "g2m")
    s.text(2140, -220, "metal link: loop break point for the return-ratio bench")
    s.fet("n", "M2", 2300, 0, 240, 0.15, 16, "x", "g2m", "anode", "VSS")
    s.text(2260, 60, "M2 W/L 240/0.15: 3 mA peak at ss_cold within 1.7 V of gate")
    s.fet("n", "MG2OFF", 1900, 200, 1, 0.15, 1, "g2", "en_b", "VSS", "VSS")

    # clamp and cancel
    s.fet("n", "MCL", 2600, 0, 2, 0.5, 1, "VDD", "ib", "anode", "VSS")
    s.text(2560, 60, "anode clamp, conducts below about 0.2 V")
    s.fet("n", "MCN", 2900, 0, 0.42, 20, 1, "cancel", "ib", "scn", "VSS")
    s.res("RCN", 2900, 120, 0.35, 12, "scn", "VSS", "VSS")
    s.text(2860, 200, "cancel about 0.19 uA at tt, ratio of the ib diode")

    # estimated wire loads
    s.wire_cap("CWA", 3200, 0, "30f", "anode", "VSS")
    s.wire_cap("CWX", 3350, 0, "50f", "x", "VSS")
    s.wire_cap("CWG", 3500, 0, "20f", "g2", "VSS")
    s.text(3150, 80, "wire-load estimates")
    return s

def mirror():
    s = Sheet()
    for i, (kind, name) in enumerate([("iopin", "VDD"), ("iopin", "VSS"), ("iopin", "x"), ("iopin", "sum"),
                                      ("ipin", "vsum"), ("ipin", "g3"), ("ipin", "g2"), ("ipin", "g1"),
                                      ("ipin", "g0"), ("ipin", "en"), ("iopin", "ib")]):
        s.pin(kind, -400, -800 + 40 * i, name)
    s.text(-400, -880, "pips_gain_mirror: PMOS unit array, level-shifted input")
    s.std("inv_1", "x1", -200, -600, ["en"], "en_b")
    for k in range(4):
        s.std("inv_1", f"x{2 + k}", -200, -500 + 60 * k, [f"g{k}"], f"g{k}_b")

    s.fet("n", "MN0[4:0]", 0, 0, 2, 8, 1, "ib", "ib", "sn0[4:0]", "VSS")
    s.res("RN0[4:0]", 0, 120, 0.35, 12, "sn0[4:0]", "VSS", "VSS")
    s.fet("n", "MNOFF", 200, 0, 1, 0.15, 1, "ib", "en_b", "VSS", "VSS")
    s.fet("n", "MS", 400, 0, 2, 8, 1, "gd", "ib", "ss", "VSS")
    s.res("RS", 400, 120, 0.35, 12, "ss", "VSS", "VSS")
    s.text(340, 200, "level-shift bias 2 uA, one unit of the ib diode")

    s.fet("n", "MD", 700, 0, 40, 0.15, 4, "x", "x", "gd", "VSS")
    s.mim("CC", 900, 0, 70, 71, "x", "gd")
    s.text(640, -120, "x sits one NMOS VGS above the unit gate, so M2 keeps its drain")
    s.text(640, -90, "above the anode at the peak. CC 10 pF holds the shift during")
    s.text(640, -60, "the pulse and returns the gate charge to x, not to a rail.")
    s.fet("p", "MGOFF", 1100, 0, 2, 0.15, 1, "gd", "en", "VDD", "VDD")
    s.metal("RW", 1300, 0, 1, 1, "gd", "g")
    s.text(1340, -20, "metal link: loop break point for the return-ratio bench")

    s.fet("p", "MI[95:0]", 1600, 0, 12, 1.5, 1, "x", "g", "VDD", "VDD")
    s.text(1540, -80, "input, 96 units; unit W/L 12/1.5: overdrive of the 8/1 cut at 31 uA, ss_cold")
    s.fet("p", "MO[5:0]", 2000, 0, 12, 1.5, 1, "sum", "g", "VDD", "VDD")
    s.text(1940, -80, "output, 6 fixed units: 1/16 at code 0")
    s.text(1540, -200, "L is 1.5 for output resistance. sum rises about 90 mV at a 5 ns full-scale peak,")
    s.text(1540, -170, "and with L 1 that put 16 pC in 5 ns 5 LSB below 16 pC in 10 ns. L 2 at the same")
    s.text(1540, -140, "W/L quadruples the gate charge and the mirror tail outlasts the window.")
    for k in range(4):
        x0 = 2400 + 400 * k
        name = "MW0" if k == 0 else f"MW{k}[{2 ** k - 1}:0]"
        s.fet("p", name, x0, 0, 12, 1.5, 1, "sum", f"gs{k}", "VDD", "VDD")
        s.fet("n", f"MTN{k}", x0, 250, 1, 0.15, 1, "g", f"g{k}", f"gs{k}", "VSS")
        s.fet("p", f"MTP{k}", x0 + 150, 250, 1, 0.15, 1, f"gs{k}", f"g{k}_b", "g", "VDD")
        s.fet("p", f"MTU{k}", x0 + 150, 450, 1, 0.15, 1, f"gs{k}", f"g{k}", "VDD", "VDD")
        s.text(x0 - 60, -80, f"{2 ** k} switched unit{'s' if k else ''}")
    s.text(2340, 560, "Switched units are cut at the gate. A drain switch at the 1.0 V summing level")
    s.text(2340, 590, "can't be turned on at ss_cold (PMOS |Vth| near 1.0 V, NMOS body effect), and")
    s.text(2340, 620, "a gate switch carries no DC current, so it adds no ratio error.")
    s.text(2340, 650, "vsum is not used by this cut: x follows the gate through the level shift.")

    s.wire_cap("CWX", 4200, 0, "50f", "x", "VSS")
    s.wire_cap("CWG", 4350, 0, "30f", "g", "VSS")
    s.wire_cap("CWS", 4500, 0, "30f", "sum", "VSS")
    s.text(4150, 80, "wire-load estimates")
    return s

conveyor().write(sys.argv[1] + "/pips_conveyor.sch")
mirror().write(sys.argv[1] + "/pips_gain_mirror.sch")
