# Integrator: output drift read as slow DAC settling

Out appeared to be still moving 25 ns after the DAC top plates connected, by
2.3 mV at zero charge and 4.6 mV at 16 pC (front end, integrator and pips_dac
at tt). The same deck with the top plates left open showed the same slope,
about -0.1 mV/ns at every charge and already before the plates connect. It is
a net no-signal current of about 0.15 uA into sum from the front end,
integrated on C_INT, and it only offsets every code alike.

Compared against the open-plate deck, out settles to a fixed shift of 0.13 to
0.43 mV, and moves by less than 0.01 mV between E6 - 6 ns and E6 at tt,
ss_cold and ff_cold. No change to the OTA was needed for settling.

At ff_cold the two decks already differ by up to 0.75 mV before the plates
connect, after identical stimuli. The difference appears in the release
transient, so it comes from time-step control and not from the circuit. A
run with reltol 1e-4 moved single codes by up to 0.3 mV at tt and stopped with
a time step too small. Comparisons below 1 mV must keep the same time grid.
