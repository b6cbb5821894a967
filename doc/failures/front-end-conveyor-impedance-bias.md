# Conveyor impedance at the reference's lowest bias

conv_zin biased the conveyor and the gain mirror from ideal 10 uA sources and
held the summing node with an ideal source. With the bias of `pips_reference`,
wired as in `pipscint` and with the integrator holding `sum` in reset, the
extracted conveyor read 205.2 ohm at ss_cold against 200 (135.5 at tt, 167.8
at ss_hot, 140.7 at ff_cold, 93.9 at ff_hot). The same deck with ideal sources
read 162.1 ohm at ss_cold.

The cause is the reference's spread. The beta multiplier delivers 6.5 uA at
ss_cold against 9.9 uA at tt, so the conveyor runs at about two thirds of its
design bias there. From 3 to 20 MHz the impedance sits on a plateau set by the
loop gain gm1 Rc. At ss_cold M1 (W/L 40/0.5) carried 64 uA in moderate
inversion with gm1 of 1.30 mS, and the anode held M2's gate at 1.46 V, which
left the source MSRC 0.23 V of drain voltage against 0.17 V of saturation
voltage (output conductance 27 uS in parallel with Rc).

Each change below was run on copies of the extracted netlists, conv_zin at
every corner and small_charge (ideal 10 uA sources, the row's own bench) at
every corner. The small_charge row is a listed miss, and a change that
worsened it by more than a tenth at any corner was not kept.

| change                     | conv_zin ss_cold | small_charge, worst corner      | small_charge, ff_cold |
|----------------------------|------------------|---------------------------------|-----------------------|
| none                       | 205.2 ohm        | 144.6 fC (ss_hot)               | 55.3 fC               |
| Rc 1.2 times (L 12 um)     | 191.7 ohm        | 145.7 fC                        | 57.3 fC               |
| Rc 1.4 times (L 14 um)     | 181.1 ohm        | 146.4 fC                        | 58.8 fC               |
| Rc 2 times (L 20 um)       | 158.8 ohm        | 147.2 fC                        | 61.7 fC (+11 %)       |
| C_RC 10 pF                 | 198.9 ohm        | 139.7 fC                        | 55.5 fC               |
| M1 W/L 80/0.5              | 178.1 ohm        | 145.4 fC                        | 57.8 fC               |
| M1 W/L 120/0.5             | 169.7 ohm        | 146.1 fC                        | 59.0 fC               |
| M1 W/L 160/0.5             | 165.4 ohm        | 146.7 fC                        | 59.8 fC               |

A lower impedance comes with a higher output resistance of the conveyor at x,
since both follow from gm2 (1 + gm1 Rc) ro2, so the mirror's small-signal tail
is damped a little less and small_charge grows with the loop gain (this was
reasoned from the figures above, not measured apart). A wider M1 buys the
most impedance for that cost at ss_cold: it runs M1 nearer weak inversion, and
the anode and M2's gate sit about 50 mV lower, which gives MSRC its drain
voltage back. A longer Rc raises the loop gain alike at every corner and cost
a tenth of the ff_cold figure at twice the length. A smaller C_RC moves the
step in loop gain to a higher frequency but leaves the plateau, so alone it
falls short. M1 of 80/0.5 met on the extracted cells, but its schematic read
201.8 ohm at ss_cold, so 120/0.5 keeps margin in both views.

Fix: M1 is W/L 120/0.5 (twelve fingers of 10 um). At ss_cold, in the schematic
operating point, gm1 rises to 1.56 mS and MSRC keeps 0.29 V (16 uS). With the
redrawn conveyor, signoff sim of conv_zin reads 114.4 ohm at tt, 170.3 at
ss_cold, 145.0 at ss_hot, 111.5 at ff_cold and 76.0 at ff_hot. The schematic
reads 190.2 ohm at ss_cold (231.9 before); why the extracted cells read lower
than the schematic was not traced.
The other front-end figures, from signoff sim of the redrawn cells:

| figure                                  | before               | after                |
|-----------------------------------------|----------------------|----------------------|
| conveyor_pm, worst (ss_hot, 50 pF)      | 105.1 deg            | 103.9 deg            |
| fe_gain, worst (ss_hot)                 | -2.19 %              | -2.33 %              |
| fe_gain_full_scale, worst (ss_hot, 10 pF) | -1.76 %            | -1.83 %              |
| mirror_pm, worst (ss_hot)               | 92.1 deg             | 92.0 deg             |
| small_charge                            | 55.3 to 144.6 fC     | 58.9 to 146.0 fC     |
| noise at tt, cancel sink sensed         | 3.78 fC              | 3.72 fC              |
| arrival_time (channel_history), tt, ss_cold, ss_hot, ff_cold, ff_hot | 7, 6, 7, 8, 8 LSB | 7, 6, 7, 7, 8 LSB |
| gain_pulsed, worst code (ss_hot), a figure without a row | -8.56 % | -8.77 % |

The noise bench now senses the cancel sink's current with the mirror's, since
the cancel sits on the summing node; it read 3.69 fC without it before the
change.

In the first clean-clone CI run with the wider M1, wake_gain at tt gave no
wake time, because the bench's sample edge moved with the simulator's time
points. The wake decks now place a time point on the edges of every window
that they read (bench-step-settings.md); the channel's charge was the same in
every window.
