# Whole channel bends with pulse width after the mirror units were shortened

The signoff run of conv6 at tt on commit e80a2e6 (the drawn front end with
12/0.75 mirror units, extracted) read codes 29, 228, 426, 619, 817 and 1005 for
0, 3.2, 6.4, 9.6, 12.8 and 16 pC, a worst residual of 4.24 LSB against 2, and
the clean-clone run of the next landing read 4.33 LSB. The first circuit, with
12/1.5 units, read 0.48 LSB on the same bench.

## Cause

A copy of conv6's run deck at tt (not committed) saved the summing node and
the currents that the gain mirror and the conveyor's cancel sink push into it.
Codes were 29, 229, 427, 620, 819 and 1007. The mirror's charge in each window
departs from a straight line in the anode charge by -0.7, -0.8, +1.2, -1.5,
+6.2 and -4.4 fC: the 10 ns pulses (6.4 and 12.8 pC) land about 0.8 % above
the 5 ns ones. x idles at 1.5 V and falls to 0.84 V at the 16 pC peak, so the
input units' drain voltage follows the current while the output units sit at
VDD minus vsum. With L 0.75 the units' output conductance turns that into a
ratio that falls with the peak current, so the same charge in a shorter pulse
converts lower. The rest of the residual (up to 2.7 LSB against the net charge
at the summing node) comes from the integrator and converter.

## Attempts

All on copies of the same run deck at tt, conveyor and gain mirror extracted.

1. More sink current in the integrator's booster, so that the summing node
   rises less: rest current twice (xbp2 W 8) and four times (W 16), and M12
   and M13 twice as wide with M14 to match. The summing node's peak at 16 pC
   fell from 184 to 155 mV, but the codes stayed within 2 of the first run
   (1008, 1009 and 1005 at 16 pC) and the worst residual stayed above 4 LSB.
   The summing node's rise is not the cause. Not kept.
2. Mirror units of 12/1.0: codes 27, 225, 422, 616, 814, 1003, worst
   residual 3.48 LSB. Units of 12/1.25: codes 26, 222, 419, 613, 810, 1001,
   worst residual 2.24 LSB. Both still miss.
3. Mirror units of 12/1.5: codes 25, 219, 415, 610, 806, 1000, worst
   residual 0.74 LSB. Kept: the schematic and the layout script draw 12/1.5.

## Cost

The longer units carry twice the gate charge, which the signal delivers
through x, so x falls further at the full-scale peak. fe_full_scale on the
schematic with 12/1.5 units reads an M2 drain margin of 19 mV at ss_cold and
23 mV at ss_hot with 10 pF (31 and 38 mV with 50 pF), against 0.17 V with
12/0.75 and the plan's 0.25 V. The charge still arrives inside the window:
the 16 pC gain reads -0.83 % at ss_cold and -1.35 % at ss_hot, within the
3 % of fe_gain_full_scale. Units of 12/1.25 keep 38 mV at ss_cold. The margin
and convert_typical pull in opposite directions on the unit length; the
locked row is met, and the margin stands as a known limitation.
