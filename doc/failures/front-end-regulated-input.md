# Mirror input: x regulated at vsum

The plan holds x at vsum with a regulated mirror input, so that M2 keeps 0.25 V of
drain at the 16 pC peak at ss_cold and the input units see the output units' drain
voltage. Three regulated inputs were tried on netlist copies at tt, with fe_gain's
pulses (8 pC in 5 ns and 10 ns, 16 pC in 5 ns, 30 pF). None was kept.

1. A flipped voltage follower: a PMOS common-gate device from x to the unit gates,
   its gate one replica VSG below vsum, 16 uA sunk at the gates and returned into x
   by a matched PMOS source. An NMOS common-gate sense of x with a PMOS follower
   was added to pull the gates down on a pulse. x idled at 1.11 V and fell to the
   anode (0.46 V) within 6 ns of the 8 pC pulse. The follower could not take the
   gates below its gate plus |Vth|, about 0.8 V with its body at VDD, so the gates
   only reached 0.71 V. m2_vds_min_v read 0.4 mV, the 8 pC gain +2.4 %.

2. The same loop with the sense driving a PMOS inverter and an NMOS pull-down at the
   gates. With current-source loads it latched: the gates went to 0 V, x to 1.75 V,
   and the 8 pC gain read +5800 %. With 20 kohm loads the pull-down acted 4 ns after
   the pulse began, while x had fallen 0.4 V within 1.5 ns; the gains read -67 %,
   -84 % and +145 %.

3. A feed-forward from M2's gate through 0.5 pF onto an NMOS sink at the unit gates
   (16 uA at rest), with the follower of attempt 1 for DC. This needs a new port on
   both cells. M2's gate rose only 70 mV in the first 2 ns, while x had already
   fallen 0.4 V. Later the sink overdrove the gates and x rose to 1.76 V. The 8 pC
   gain read +92 %; with 8/0.5 units and 5 or 10 pF on x it read +59 % to +81 %.

The onset decides all three. At a 1 ns edge to 1.6 or 3.2 mA, x (about 2 pF) empties
in about 1 ns, while the unit gates need 1 to 6 pC that only the signal can deliver
that fast. A regulator sees x only after it has fallen and then needs milliamperes of
output current. The level shift was therefore kept, and the gate charge was cut
instead: units of 12/0.75 hold half the gate charge of 12/1.5. x is not held at vsum.
It idles 0.35 to 0.55 V above it and falls to 0.81 to 0.93 V at the 16 pC peak. In
the signoff run of fe_full_scale (16 pC in 5 ns, 10 and 50 pF) M2 keeps 0.17 V at
ss_cold, 0.21 V at ss_hot, 0.23 V at tt and 0.25 to 0.36 V at the fast corners
(26 to 52 mV before), against the plan's 0.25 V at ss_cold, and the charge gain is
within -1.35 to +0.19 %.

Later the 12/0.75 units were found to bend the whole conversion with pulse width
(conv6 4.33 LSB against 2), and the units went back to 12/1.5. fe_full_scale then
reads an M2 margin of 19 to 62 mV over the corners (sim runs of the extracted cells
with 12/1.5 units, 10 and 50 pF), with the 16 pC gain within -1.8 %. The trade and
its runs are in channel-full-scale-compression.md.
