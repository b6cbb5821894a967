# Channel charge gain depends on pulse width and size

The conv6 run at tt gave a worst residual of 5.4 LSB. A deck of the front end into
the real integrator (integrator output step per pC, not committed) gave 41.74 mV/pC at
3.2 pC and 42.52 mV/pC at 16 pC in 10 ns.

The front end was not the main cause. The same deck with the conveyor and mirror
replaced by an ideal current of Q/16 into the summing node gave
41.72, 42.03, 42.21, 42.35 and 42.51 mV/pC for 3.2, 8, 12.8, 16 (5 ns) and 16 pC
(10 ns), the same spread of 1.9 %. The integrator output is still moving at the
sampling instant (8 to 12 mV between 150 ns and 186 ns after release), so the
sample depends on the size and timing of the charge. That has to be fixed in the
integrator.

Into an ideal virtual ground (the fixture of fe_gain) the front end delivers 0.9950 of the ideal charge
at 3.2 pC, 0.9962 at 8 pC, 0.9990 at 12.8 pC, 0.9996 at 16 pC in 5 ns and 0.9980 at
16 pC in 10 ns. A longer window recovers most of the 3.2 pC deficit (0.9990), so
the front end's own part is the mirror tail left after the window, about 15 to 30 fC
at the anode. The anode clamp carries less than 1e-20 C, and the anode dips by
0.11 V at most, so neither clamp conduction nor anode recovery takes part.

Lengthening the mirror units to W/L 16/2 (netlist copy only) brought the 5 ns and
10 ns results at 16 pC within 0.4 % of each other, but the 3.2 pC gain fell by 7 %
(longer tail) and M2 lost its drain margin (13 mV), so it was not kept.

The decks named above were not committed. The committed benches that cover the
case are conv6 at tt (the six charges) and fe_gain at every corner.
