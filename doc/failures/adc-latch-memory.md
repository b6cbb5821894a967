# Comparator repeated its previous decision

The first comparator drove its SR latch (two kit nand2 cells) straight from the
StrongARM outputs x and y. In a deck of the comparator alone at tt, with the input
alternating between +0.3 mV and -0.3 mV, it returned outp high every time. That
deck was not committed. The committed bench that covers the case is adc_static,
whose known levels step through every code at each corner.

A nand2 input loads its node differently depending on the level at its other
input, so the latch state made one StrongARM output heavier than the other. The
side that had won the last decision was the lighter one and won again, which
amounts to a hysteresis of more than 0.3 mV.

Each of x and y now drives one kit inverter, and the inverters feed a NOR latch.
The loads are equal whatever the latch holds, and the same deck decided both signs
correctly (6.5 ns at tt, 9.7 ns at ss_hot, 1.7 V).
