# Integrator: full-scale charge depends on the pulse width

Referred to the held start level, a 16 pC pulse 10 ns wide ended 3.5 mV
(5.2 LSB) further from it than the same charge in 5 ns (tt, front end into
the integrator and pips_dac). Absolute out showed 6.5 mV, because the start
level itself falls by a few mV from one conversion to the next, which the
comparison against vhold cancels. The front end into an ideal summing node
gives 999.6 fC and 997.9 fC at the two widths, so the difference comes from
the integrator side. Sum rises by 140 mV within 2 ns of the 5 ns pulse,
because the OTA cannot follow the edge and only the sink booster answers
that fast.

A larger permanent load on out (1.9 pF instead of 0.75 pF) raised the peak to
175 mV. Doubling M12 with its mirror (rest current 30 uA, deeper weak
inversion) left the peak at 142 mV. Doubling M12 and M13 against the same
M12r (rest current 60 uA) cut the peak to 91 mV at tt, 79 mV at ss_cold and
91 mV at ff_cold, and this is kept. The width difference in absolute out only
fell from 6.5 to 6.1 mV at tt (7.1 to 6.8 at ss_cold, 5.7 to 5.4 at ff_cold),
and conv6 at tt went from 5.4 to 4.6 LSB. Holding the summing node 120 mV high
for the whole window costs about 0.5 % of the charge at both widths, which is
too little to explain the rest. The cause is still open.
