# Whole channel compresses at full scale after the mirror units were shortened

The signoff run of conv6 at tt on commit e80a2e6 (the drawn front end with
12/0.75 mirror units, extracted) read codes 29, 228, 426, 619, 817 and 1005 for
0, 3.2, 6.4, 9.6, 12.8 and 16 pC, a worst residual of 4.24 LSB against 2. The
steps are 199, 198, 193, 198 and 188 codes, so the 16 pC point lands about
10 codes low. The first circuit, with 12/1.5 units, read 0.48 LSB on the same
bench.

The front end alone into a held summing node (fe_full_scale) loses no more than
1.4 % at 16 pC at any corner, so the loss comes with the real summing node. Its
rise at the 5 ns full-scale peak (about 90 mV in the first circuit) reaches the
output units' drains, and the failure note on the mirror's output resistance
shows that a shorter unit loses charge to exactly that. Units of 12/0.75 were
chosen to halve the gate charge and keep M2's drain above the anode, so the two
pull in opposite directions.

Not mended yet. The candidates are a cascode on the output units (the summing
node's rise then no longer reaches the unit drains), or more sink current in
the integrator's booster so that the summing node rises less.
