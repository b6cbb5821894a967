# Conveyor loop margin at ss_hot with 50 pF

The first landing read conveyor_pm 37.1 deg at ss_hot "with 50 pF", but conv_loop and
conv_zin defined cdet=30p in their own .param line after the row's value, so every
cdet of the rows ran at 30 pF (a netlist copy of conv_loop printed 54.98 deg at both
10 and 50 pF). The decks now leave cdet to the row. conv_zin measures the conveyor's
own impedance, which does not depend on cdet, so its two values stay equal. With the anode really at 50 pF, the first
conveyor read -14 deg at ss_hot, idle.

The margin is set by x, not by the conveyor alone. With x held by an ideal source the
same loop read 97 deg. At idle, x is a high-impedance node behind the level shift, and
M2's drain conductance and gate-drain capacitance close a second path around the loop
near 20 MHz. The attempts, all at ss_hot, 50 pF, idle:

1. Rc 2.4 or 1.9 kohm with 20 pF in series (zero below crossover): 19 and 32 deg.
   M2 of 160 or 120 um, or with L 0.3 um: 32 to 36 deg. More M1 current: 19 deg.
2. 2 to 5 pF on x to VSS: 46 to 76 deg, but the charge that x gives up during the
   pulse returns after the window, and fe_gain at ss_hot fell to -3.2 to -5.5 %.
3. A wider level-shift diode MD (120 to 800 um): x idles lower, so I_P stays
   saturated and x's idle impedance falls. 600 um gives 64 deg with fe_gain at
   ss_hot -1.1 %.

The conveyor now has Rc of 2.4 kohm with 20 pF, and MD is 600 um. The signoff run
reads conveyor_pm 63.7 deg (ss_hot, 50 pF) and conveyor_zin 163 ohm (ff_cold, 10 pF)
at worst.
