# Integrator: recycling folded cascode too slow and too low in gain

The first OTA was a recycling folded cascode (K = 3) with pfet_01v8_lvt
recycling mirrors. In the integrator's own connections at tt its phase margin
was 44 deg integrating and 22 deg in reset, and its DC gain was 53 dB.

Three quarters of the signal passes through the PMOS recycling mirrors, whose
gate node is slow, and pfet_01v8_lvt has a low output resistance near 0.3 V of
drain voltage. The OTA is now a plain folded cascode: pfet_01v8 folding
sources with L = 1, pfet_01v8_lvt cascodes and an NMOS wide-swing cascode
mirror. Its gain is 1700 to 2100 from 0.5 V to 1.0 V out. Shown by
return-ratio and DC sweeps at tt and ss_cold in decks that were not committed.
The committed bench that covers the OTA's loop is ota_loop at every corner.
