# Integrator: OTA cannot sink the full-scale pulse

With a class-A folded cascode the output can sink no more than the folding
current on the inp side (140 uA in the first cut, 210 uA after resizing).
Charge arriving faster than that lifted sum, which pushed out upwards through
C_INT, and sum rose by 0.6 to 0.7 V on a 1.037 pC, 5 ns pulse at tt (0.74 V at
ss_cold). A fold-node slew booster did not help, because the inp-side fold node
was already at the supply.

The integrator now has a sink booster: an LVT NMOS whose gate is set to its
30 uA bias during reset and then follows sum through a 0.65 pF MIM capacitor.
Its current grows exponentially while sum is high. With it, sum rises by
132 mV at tt and 151 mV at ss_cold, still above the 50 mV aimed for. The
integrator's charge error stays at -0.13 to -0.21 % from 0.1 to 1.0 pC.
Shown by transients at tt and ss_cold in decks that were not committed. The
committed benches that cover the case are conv6 at tt (16 pC in 5 ns) and
fe_gain_full_scale for the front end's part.
