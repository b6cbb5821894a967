# Front-end charge gain low at ss_hot

In the signoff run of this landing, fe_gain (conveyor and gain mirror into an ideal
summing node, 8 pC, unity code) read -3.30 % at ss_hot with a 5 ns pulse and -3.26 %
with a 10 ns pulse, against 3 %; the other corners read -1.70 to -0.30 %. The two
pulse widths lose the same share, so the loss is a static ratio error at that corner,
not the pulse-shape error of the mirror's output resistance. The idle current into
the summing node is also highest there (338 nA against 132 nA at tt).

The cause is not isolated yet. The conveyor was sized at tt, ss_cold and ff_cold, and
ss_hot is also where its loop margin (37 degrees at 50 pF) and input impedance
(214 ohm at 10 pF) miss, so the conveyor's signal split at that corner is the first
place to look. The row stays open and listed.
