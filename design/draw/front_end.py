# ----------------------------------------------------------------------------
#  front_end.py   draws pips_conveyor and pips_gain_mirror
# ----------------------------------------------------------------------------
from schgen import *

def conveyor():
    s = Sheet()
    for i, (kind, name) in enumerate([("iopin", "VDD"), ("iopin", "VSS"), ("iopin", "anode"), ("iopin", "x"),
                                      ("iopin", "cancel"), ("ipin", "en"), ("iopin", "ib")]):
        s.pin(kind, name, -400, -800 + 40 * i)
    s.note(-400, -880, "pips_conveyor: super common-gate input, bias away from the divider")
    inv(s, -200, -600, "x1", "en", "en_b")

    # bias reference
    fet(s, "nfet", 0, 0, "MN0[4:0]", 2, 8, {"D": "ib", "G": "ib", "S": "sn0[4:0]", "B": "VSS"})
    res(s, 0, 120, "RN0[4:0]", 0.35, 12, {"P": "sn0[4:0]", "M": "VSS", "B": "VSS"})
    s.note(-60, -80, "ib diode, 5 units of 2 uA; W/L 2/8: high overdrive, 16 um2")
    fet(s, "nfet", 200, 0, "MNOFF", 1, 0.15, {"D": "ib", "G": "en_b", "S": "VSS", "B": "VSS"})

    fet(s, "nfet", 400, 0, "MIB[31:0]", 2, 8, {"D": "anode", "G": "ib", "S": "sib[31:0]", "B": "VSS"})
    res(s, 400, 120, "RIB[31:0]", 0.35, 12, {"P": "sib[31:0]", "M": "VSS", "B": "VSS"})
    s.note(340, -80, "I_B 64 uA: 32 units, matched to ib")

    fet(s, "nfet", 700, 0, "MNP[4:0]", 2, 8, {"D": "vbp", "G": "ib", "S": "snp[4:0]", "B": "VSS"})
    res(s, 700, 120, "RNP[4:0]", 0.35, 12, {"P": "snp[4:0]", "M": "VSS", "B": "VSS"})
    fet(s, "pfet", 900, -300, "MPD[4:0]", 8, 4, {"S": "spd[4:0]", "G": "vbp", "D": "vbp", "B": "VDD"})
    res(s, 920, -420, "RPD[4:0]", 0.35, 12, {"P": "VDD", "M": "spd[4:0]", "B": "VSS"})
    s.note(640, -520, "PMOS diode, 5 units of 2 uA; W/L 8/4 keeps 0.16 V saturation for I_P")
    fet(s, "pfet", 1100, 0, "MPOFF", 1, 0.15, {"S": "VDD", "G": "en", "D": "vbp", "B": "VDD"})

    fet(s, "pfet", 1300, -300, "MIP[30:0]", 8, 4, {"S": "sip[30:0]", "G": "vbp", "D": "x", "B": "VDD"})
    res(s, 1320, -420, "RIP[30:0]", 0.35, 12, {"P": "VDD", "M": "sip[30:0]", "B": "VSS"})
    s.note(1240, -520, "I_P 62 uA: 31 units; I_B - I_P = 2 uA, plus 2 uA from the mirror's level shift")

    # amplifier M1 with its load
    fet(s, "pfet", 1600, -300, "MSRC", 24, 0.5, {"S": "VDD", "G": "vbp", "D": "g2", "B": "VDD"}, nf=2)
    s.note(1560, -380, "carries all of M1's 100 uA, so Rc needs no headroom")
    res(s, 1800, -200, "RC", 1.41, 15, {"P": "g2", "M": "rc", "B": "VSS"})
    mim(s, 1800, -40, "CRC", 70, 71, {"c0": "rc", "c1": "VSS"})
    s.note(1860, -260, "Rc 3.6 kohm AC coupled: gm1 Rc near 7 at signal")
    s.note(1860, -230, "frequencies, 10 pF puts its zero below crossover at 50 pF")
    fet(s, "nfet", 1600, 0, "M1", 40, 0.5, {"D": "g2", "G": "anode", "S": "VSS", "B": "VSS"}, nf=4)
    s.note(1560, 60, "M1 W/L 40/0.5 at 100 uA: gm1 2 mS, pole at g2 well above crossover")
    s.device("mres", 2100, -200, {"name": "RW", "W": 1, "L": 1, "model": "res_generic_m1", "mult": 1},
             {"P": "g2", "M": "g2m"})
    s.note(2140, -220, "metal link: loop break point for the return-ratio bench")
    fet(s, "nfet", 2300, 0, "M2", 240, 0.15, {"D": "x", "G": "g2m", "S": "anode", "B": "VSS"}, nf=16)
    s.note(2260, 60, "M2 W/L 240/0.15: 3 mA peak at ss_cold within 1.7 V of gate")
    fet(s, "nfet", 1900, 200, "MG2OFF", 1, 0.15, {"D": "g2", "G": "en_b", "S": "VSS", "B": "VSS"})

    # clamp and cancel
    fet(s, "nfet", 2600, 0, "MCL", 2, 0.5, {"D": "VDD", "G": "ib", "S": "anode", "B": "VSS"})
    s.note(2560, 60, "anode clamp, conducts below about 0.2 V")
    fet(s, "nfet", 2900, 0, "MCN", 0.42, 20, {"D": "cancel", "G": "ib", "S": "scn", "B": "VSS"})
    res(s, 2900, 120, "RCN", 0.35, 12, {"P": "scn", "M": "VSS", "B": "VSS"})
    s.note(2860, 200, "cancel about 0.19 uA at tt, ratio of the ib diode")

    # estimated wire loads
    wire_load(s, 3200, 0, "CWA", "30f", "anode")
    wire_load(s, 3350, 0, "CWX", "50f", "x")
    wire_load(s, 3500, 0, "CWG", "20f", "g2")
    s.note(3150, 80, "wire-load estimates")
    return s.text()

def mirror():
    s = Sheet()
    for i, (kind, name) in enumerate([("iopin", "VDD"), ("iopin", "VSS"), ("iopin", "x"), ("iopin", "sum"),
                                      ("ipin", "vsum"), ("ipin", "g3"), ("ipin", "g2"), ("ipin", "g1"),
                                      ("ipin", "g0"), ("ipin", "en"), ("iopin", "ib")]):
        s.pin(kind, name, -400, -800 + 40 * i)
    s.note(-400, -880, "pips_gain_mirror: PMOS unit array, level-shifted input")
    inv(s, -200, -600, "x1", "en", "en_b")
    for k in range(4):
        inv(s, -200, -500 + 60 * k, f"x{2 + k}", f"g{k}", f"g{k}_b")

    fet(s, "nfet", 0, 0, "MN0[4:0]", 2, 8, {"D": "ib", "G": "ib", "S": "sn0[4:0]", "B": "VSS"})
    res(s, 0, 120, "RN0[4:0]", 0.35, 12, {"P": "sn0[4:0]", "M": "VSS", "B": "VSS"})
    fet(s, "nfet", 200, 0, "MNOFF", 1, 0.15, {"D": "ib", "G": "en_b", "S": "VSS", "B": "VSS"})
    fet(s, "nfet", 400, 0, "MS", 2, 8, {"D": "gd", "G": "ib", "S": "ss", "B": "VSS"})
    res(s, 400, 120, "RS", 0.35, 12, {"P": "ss", "M": "VSS", "B": "VSS"})
    s.note(340, 200, "level-shift bias 2 uA, one unit of the ib diode")

    fet(s, "nfet", 700, 0, "MD", 40, 0.15, {"D": "x", "G": "x", "S": "gd", "B": "VSS"}, nf=4)
    mim(s, 900, 0, "CC", 70, 71, {"c0": "x", "c1": "gd"})
    s.note(640, -120, "x sits one NMOS VGS above the unit gate, so M2 keeps its drain")
    s.note(640, -90, "above the anode at the peak. CC 10 pF holds the shift during")
    s.note(640, -60, "the pulse and returns the gate charge to x, not to a rail.")
    fet(s, "pfet", 1100, 0, "MGOFF", 2, 0.15, {"S": "VDD", "G": "en", "D": "gd", "B": "VDD"})
    s.device("mres", 1300, 0, {"name": "RW", "W": 1, "L": 1, "model": "res_generic_m1", "mult": 1},
             {"P": "gd", "M": "g"})
    s.note(1340, -20, "metal link: loop break point for the return-ratio bench")

    fet(s, "pfet", 1600, 0, "MI[95:0]", 12, 1.5, {"S": "VDD", "G": "g", "D": "x", "B": "VDD"})
    s.note(1540, -80, "input, 96 units; unit W/L 12/1.5: overdrive of the 8/1 cut at 31 uA, ss_cold")
    fet(s, "pfet", 2000, 0, "MO[5:0]", 12, 1.5, {"S": "VDD", "G": "g", "D": "sum", "B": "VDD"})
    s.note(1940, -80, "output, 6 fixed units: 1/16 at code 0")
    s.note(1540, -200, "L is 1.5 for output resistance. sum rises about 90 mV at a 5 ns full-scale peak,")
    s.note(1540, -170, "and with L 1 that put 16 pC in 5 ns 5 LSB below 16 pC in 10 ns. L 2 at the same")
    s.note(1540, -140, "W/L quadruples the gate charge and the mirror tail outlasts the window.")
    for k in range(4):
        x0 = 2400 + 400 * k
        name = "MW0" if k == 0 else f"MW{k}[{2 ** k - 1}:0]"
        fet(s, "pfet", x0, 0, name, 12, 1.5, {"S": "VDD", "G": f"gs{k}", "D": "sum", "B": "VDD"})
        fet(s, "nfet", x0, 250, f"MTN{k}", 1, 0.15, {"D": "g", "G": f"g{k}", "S": f"gs{k}", "B": "VSS"})
        fet(s, "pfet", x0 + 150, 250, f"MTP{k}", 1, 0.15, {"S": "g", "G": f"g{k}_b", "D": f"gs{k}", "B": "VDD"})
        fet(s, "pfet", x0 + 150, 450, f"MTU{k}", 1, 0.15, {"S": "VDD", "G": f"g{k}", "D": f"gs{k}", "B": "VDD"})
        s.note(x0 - 60, -80, f"{2 ** k} switched unit{'s' if k else ''}")
    s.note(2340, 560, "Switched units are cut at the gate. A drain switch at the 1.0 V summing level")
    s.note(2340, 590, "can't be turned on at ss_cold (PMOS |Vth| near 1.0 V, NMOS body effect), and")
    s.note(2340, 620, "a gate switch carries no DC current, so it adds no ratio error.")
    s.note(2340, 650, "vsum is not used by this cut: x follows the gate through the level shift.")

    wire_load(s, 4200, 0, "CWX", "50f", "x")
    wire_load(s, 4350, 0, "CWG", "30f", "g")
    wire_load(s, 4500, 0, "CWS", "30f", "sum")
    s.note(4150, 80, "wire-load estimates")
    return s.text()

import sys
open(sys.argv[1] + "/pips_conveyor.sch", "w").write(conveyor())
open(sys.argv[1] + "/pips_gain_mirror.sch", "w").write(mirror())
