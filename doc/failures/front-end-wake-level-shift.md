# Mirror level shift recharges slowly after enable

With the front end into an ideal virtual ground at gain code 15 (`wk2`, tt), the
summing-node idle current was 781 nA 1.5 us after en rose and reached its final
981.5 nA only after about 5 us. After a 1 us power-down it was 593 nA 1 us after
wake.

The gate node gd of the mirror units settles within 1.5 us (0.958 V against a final
0.948 V). The node x lags. It sits at 0.94 V just after enable and climbs to 1.55 V
over 4 us, because the 10 pF level-shift capacitor between x and gd holds no
voltage after power-down (gd is pulled to VDD and x follows it, up to 2.27 V after
1 us) and it is charged only by the imbalance current of the loop, about 1.5 uA.

No fix was verified in this pass. A wake boost of the 2 uA level-shift sink for the
first 0.5 us, timed by a kit RC and inverter, or a power-down state that holds x one
NMOS VGS above gd, are the candidates.

Two wake boosts were tried on a netlist copy only (`wk2` with /tmp/frontend2/nl, tt).
Ten more 2 uA units sink gd while en is high and a kit RC of en is still low (nor2_1).
With an RC of about 0.5 us the current was 891 nA 1.5 us after enable. With about
2 us it was 965 nA at 1.5 us and 980.8 nA at 2 us. After a 1 us power-down, the RC
has not discharged and the boost is cut short (582 nA 1 us after wake). The boost
must be reset quickly on power-down before it can be kept.

The same recharge is what conv8 reads at ss_cold (the signoff run of this landing,
-41.5 % against -20 %). A probe copy of that bench (the same deck with x, the anode,
the summing node and the integrator output saved) shows x and the anode together at
0.45 V at the first conversion, 1.9 us after enable, and 0.52 V at the 8 pC one,
rising about 0.12 V/us, so M2 has no drain voltage and the conveyor has not yet
reached its operating point when the charge arrives. The summing node itself sits at
0.906 V. The fix is the one above; it is still open and listed.
