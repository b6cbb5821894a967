# Mirror level shift recharges slowly after enable

With the front end into an ideal virtual ground at gain code 15 (tt, in a deck that
was not committed; fe_wake covers the case now), the
summing-node idle current was 781 nA 1.5 us after en rose and reached its final
981.5 nA only after about 5 us. x sat at 0.94 V just after enable and climbed to
1.55 V over 4 us: the 10 pF level-shift capacitor CC between x and the unit gates
lost its voltage powered down (the gates were pulled to VDD and x followed them, up
to 2.27 V, which forward-biased the PMOS drains) and was recharged only by the 2 uA
level-shift bias. The same recharge is what conv8 read at ss_cold (-41.5 % against
-20 %).

Two wake boosts were tried on a netlist copy first: ten more 2 uA units sinking at
the gates for one RC delay after enable (0.5 us, then 2 us). Both were too weak
(891 nA and 965 nA 1.5 us after enable), and after a 1 us power-down the RC had not
discharged, so the boost was cut short.

The front end now does three things. Powered down, x is pulled to VDD (MXOFF), so
it is defined and no junction conducts. For one RC delay after en rises (about
0.2 us), a strong sink (MBST) pulls the unit gates low and overcharges CC, and the
level-shift diode MD returns the excess within a few hundred ns. In the conveyor, the
bias lines were the next limit: vbp carries about 10 pF of gate and slewed from VDD
at its own 10 uA for about 1 us, so the anode was not charged until 0.7 us. MBVP and
MBIB pull vbp and ib towards their levels for the same delay. Both delays are reset
at once when en falls, so a short power-down gets a full boost.

fe_wake compares a front end enabled at 0.1 us (and again after a 1 us power-down)
with one enabled from the start, for an 8 pC pulse 1.0 us after each enable. With a
boost of about 0.2 us (2 pF delay capacitors) the first pulse differed by -0.85,
-0.09, -2.20, +0.22 and -0.86 LSB (tt, ss_cold, ss_hot, ff_cold, ff_hot): at ss_hot
MBVP held vbp 0.23 V low and the level shift 50 mV high when the boost ended, and
both were still settling at 1 us. With 1.2 pF delay capacitors (about 0.15 us) the
signoff run reads -0.03, +0.02, -0.04, +0.05 and -0.06 LSB, with x within 1.1 mV and
the idle current within 2.7 nA of the settled front end.
