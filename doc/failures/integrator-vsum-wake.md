# Integrator: vsum too slow after enable

The first vsum divider used 21 kohm units (47 kohm Thevenin) into its 6 pF
decoupling capacitor, a time constant near 300 ns. 1.5 us after enable, which
is when the first window can open, vsum was still 7 mV short at tt and 16 mV
at ss_cold, and rising. Any change of vsum during the window reaches out
multiplied by 1 + C_sum/C_INT (about 1.9), which would have put the first
conversion 13 to 25 LSB off. Shown by an enable transient at tt and ss_cold
in a deck that was not committed. The committed benches that cover the case
are wake and wake_gain at every corner.

The vsum chain now uses 6.7 kohm units (30 uA) and a wider header. vsum is
within 5 uV of its final value 1.5 us after enable at ss_cold. The vstart
chain was left at 21 kohm, because p and the hold capacitor sample it
together.
