# Conveyor ringing with Rc to VDD

The first conveyor had Rc (about 23 kohm) from VDD to M2's gate, beside the
PMOS current source, so gm1 Rc was near 38. After an 8 pC pulse the anode
rebounded, M1 pulled M2's gate down to 0.83 V and turned M2 off for about
30 ns. I_P then charged x towards VDD, I_P fell out of saturation, and the
extra mirror input current raised the charge gain by 5.7 % at tt.

The cause is the pole at M2's gate: with M2 and the source device on that
node, Rc C_g2 sat close to the loop's crossover, and a low Rc to VDD would
have drawn 150 uA or more. Rc is now 3.6 kohm in series with a 10 pF MIM
capacitor, so it sets the loop gain (gm1 Rc near 8) at signal frequencies and
draws no DC current; the PMOS source carries all of M1's current. A run of
fe_gain at tt (8 pC, 5 ns) went from +5.7 % to -0.2 %, and conv_loop
gives at least 82 degrees at tt.
