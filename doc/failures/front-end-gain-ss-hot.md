# Front-end charge gain low at ss_hot

In the signoff run of the first landing, fe_gain (conveyor and gain mirror into an ideal
summing node, 8 pC, unity code) read -3.30 % at ss_hot with a 5 ns pulse and -3.26 %
with a 10 ns pulse, against 3 %; the other corners read -1.70 to -0.30 %.

The cause was the gate charge of the gain mirror. The 117 units of 12/1.5 hold about
12 pF of gate, which the signal charges through the level shift and which returns to
x only as the mirror's tail, with a time constant of gate capacitance over the units'
transconductance at the 4 uA idle current. At ss_hot that tail outlasts the 188 ns
window. The same netlist with units of 12/0.75 read -0.39 % and -1.07 % at ss_hot;
8/1 and 8/0.5 were also run at tt (-0.14 % and +2.8 %), the latter high through the
output conductance of the short units.

With 12/0.75 units (and the level shift and conveyor changes that followed) the signoff
run of fe_gain reads -1.15 % at ss_hot and -1.15 to +1.07 % over the five corners.
