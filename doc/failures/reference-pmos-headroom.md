# Reference: PMOS mirror out of headroom at 1.7 V

The first cut of the beta multiplier used pfet_01v8 for its mirror. A device
sweep at ss_cold showed that pfet_01v8 needs 1.35 V of source-gate voltage at
10 uA (W/L 4/1), and 1.19 V even at W/L 40/1, so the diode branch and the
NMOS diode below it (0.77 V) do not fit in 1.7 V.

The mirror and the four outputs now use pfet_01v8_lvt (0.92 V at ss_cold).
The same sweep at tt and ff_hot, and ref_start at every corner, cover it.
