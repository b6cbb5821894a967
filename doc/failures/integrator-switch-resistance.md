# Integrator: integrate switch too resistive

The first S_int (p to out) was a transmission gate of W = 4/8 um. The whole
integrated current, about 0.2 mA at full scale, flows through it, so p and out
were 0.18 V apart during the pulse and the output rang down to 0.34 V before
settling. Shown by a transient at tt with 1.037 pC in 5 ns, in a deck that was not
committed. conv6 at tt covers the case now.

S_int is now W = 20/40 um (four fingers each), 50 to 350 ohm over the
output range, and the output no longer rings. Its charge injection only adds
to the constant pedestal.
