# Integrator: phase margin while integrating without the DAC

Integrating with only C_INT and the summing node's capacitance on out, the
loop crossed over at 150 to 250 MHz with 49 to 59 deg of phase margin (a return
ratio at tt, ss_cold and ff_cold from a deck that was not committed, now the
integrating state of ota_loop). The DAC-tracking and reset states
had over 90 deg.

A permanent 0.75 pF MIM load on out lowers the crossover to 75 to 130 MHz.
ota_loop now reads 67.3 deg at ff_cold, the worst corner, and 69 to 72 deg
elsewhere. The load raises the summing-node excursion by about 14 mV.
