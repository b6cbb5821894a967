# Comparator offset above its target

The first comparator had an input pair of W/L 40/0.5 (20 um2 each). Twenty mismatch
samples of the comparator alone at tt, with a slow input ramp, gave an offset sigma
of 1.49 mV against a target of about 1 mV.

The input pair dominates the offset, so the pair was widened. At W/L 60/0.5 the
sigma fell to 1.22 mV and at 80/0.5 to 1.05 mV, which was kept. The wider pair
raises the common-mode kickback from 20 mV to 29 mV and the top plate capacitance
by about 45 fF, so vref was retuned to 0.712 V. The decision time for 0.3 mV is
7.3 ns at ss_hot.
