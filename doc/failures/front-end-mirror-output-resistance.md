# Mirror output resistance sets a pulse-width error

With the gain mirror units at W/L 8/1, conv6 at tt gave codes 23, 223, 422, 621, 825
and 1016 and a worst residual of 4.62 LSB. The summing node rises by about 90 mV at
the 5 ns full-scale peak, and the output units' current falls with their drain
voltage, so 16 pC in 5 ns converts lower than 16 pC in 10 ns.

A PMOS cascode on each output group did not fit. The cascode gate was biased one
NMOS VGS below vsum (about 0.17 V at tt). At the 3 mA peak into an ideal virtual
ground the unit drains rose to 1.60 V, which left the units 0.2 V of drain voltage at
1.41 V of gate drive, so they fell into triode. fe_gain read -3.7 % at 5 ns and
-1.6 % at 10 ns (limit 3 %). The 0.8 V between VDD and the summing node already holds
the unit's own saturation voltage at the peak, and less at ss_cold.

Lengthening the input and output units at the same W/L was tried instead. W/L 16/2
gave codes 84, 169, 376, 612, 806 and 1002 (57 LSB), because the gate charge is four
times larger and the mirror tail outlasts the window. W/L 12/1.5 gave codes 22, 219,
417, 615, 813 and 1011, a residual of 0.48 LSB. With 12/1.5, fe_gain at tt reads
-1.13 % at 5 ns and -0.89 % at 10 ns, and gain_codes gives a smallest step of 1.000.
The cost is the drain margin of M2 at the 16 pC peak, which fell from 131 mV to 34 mV.
The 12/1.5 units are now drawn in front_end.py.
