# Transmission gate could not track mid-range levels

The first cut of pips_dac sampled the top plate through a transmission gate
(NMOS 4 um, PMOS 8 um). In the tt run of adc_static the level of 300 LSB came out
as code 291 and fit_lsb was 3.25 LSB. The top plate still sat 3.4 mV above the input
when tracking ended.

At 1.0 V both devices of the gate are nearly off, because the NMOS loses its
overdrive and the PMOS carries a large body effect. A DC sweep of the gate gave
2.8 kohm at 1.0 V at tt and 65 kohm at 0.9 V at ss_cold. Wider devices and a PMOS
well tied to the input did not close the gap at ss_cold.

The gate was replaced by a bootstrapped NMOS switch (4 um) with a 0.2 pF boost
capacitor. It holds its gate at the input plus about 0.9 VDD while tracking. The
sampling error is now a nearly constant -0.8 to -1.7 mV across 0.5 V to 1.2 V at
every corner, and adc_static meets its row at all five corners.
