# Unit gates driven beside the units

## 1. Drive tried

Case D4 of the review leaves one lever for the small-charge tail: a drive for the
units' gate g whose bias is not mirrored into sum. It was tried on netlist copies
of the gain mirror of commit 10f0e8b, with no schematic changed. The copy that
reached the best figures differs from the committed mirror as below.

| Device     | Change                              | Values |
|------------|-------------------------------------|--------|
| MD         | drain from x to VDD, body from VSS to its source gd | nfet_01v8 L 0.15, W 525 in 53 fingers, in an isolated p-well |
| MS         | 1 unit to 35 units at gd            | each W 2 L 8 on res_high_po 0.35 x 12, 2 uA from ib, 70 uA in all |
| MSX        | new, one unit at x                  | as one MS unit |
| CC         | 70 x 71 to 85 x 85 um               | cap_mim_m3_1 |
| RDMP, CDMP | new damper in series from x to gd   | 3 kohm and 20 pF, ideal elements in the copy |

MD is now a source follower whose current comes from VDD, so the charge that moves
the unit gates no longer passes through x. MSX takes from x the 2 uA that MD used
to take, so the input units keep their idle current. MD's width follows its
current (7.5 um per uA) so that its gate-source voltage, and with it x, stays where
the 2 uA diode held it. Its body is tied to its source because with the body at
VSS the same level needs about 2.6 times the committed width at 10 uA and about
18 times at 70 uA (interpolated in a sizing deck of MD alone at tt).

## 2. Figures

Every figure below comes from `signoff sim` on a scratch configuration that reads
the netlist copies, with `--schematic`, so all are schematic figures. The
small_charge deck is the committed one with the idle levels and supply currents
printed as well. "Before" is the committed mirror run the same way.

| Corner  | small_charge before (fC) | small_charge with the drive (fC) | Idle at sum before / after (nA) | x before / after (V) | Mirror supply before / after (uA) |
|---------|--------------------------|----------------------------------|---------------------------------|----------------------|-----------------------------------|
| tt      | 45.8                     | 6.2                              | 108.4 / 108.5                   | 1.4585 / 1.4530      | 4.96 / 75.08                      |
| ss_cold | 25.5                     | 21.3                             | 135.9 / 136.7                   | 1.2934 / 1.2864      | 5.28 / 75.04                      |
| ss_hot  | 85.6                     | 12.0                             | 163.2 / 164.7                   | 1.4371 / 1.4379      | 5.56 / 75.67                      |
| ff_cold | 20.9                     | 26.7                             | 77.8 / 79.2                     | 1.4381 / 1.4398      | 4.78 / 74.92                      |
| ff_hot  | 62.2                     | 11.5                             | 88.8 / 95.8                     | 1.5964 / 1.5995      | 4.92 / 75.32                      |

The drive adds about 70 uA at every corner, 0.126 mW at tt, which would take the
channel from the 1.61 mW recorded at tt to about 1.74 mW. The power deck itself was not run. At tt,
1 p.e. collects 1.013 of its charge against 0.862 before. 8 pC starting at 40 ns
reads -19.0, -30.3, -7.9, -33.9 and -12.2 fC against 10 ns (tt, ss_cold,
ss_hot, ff_cold, ff_hot), against -21.9, -17.1, -25.4, -11.1 and -20.7 fC before.

| Row                | Corner  | Before            | With the drive    | Limit      |
|--------------------|---------|-------------------|-------------------|------------|
| mirror_pm          | tt      | 104.0 deg         | 122.2 deg         | 50 deg     |
| mirror_pm          | ss_cold | 107.1 deg         | 116.1 deg         | 50 deg     |
| mirror_pm          | ss_hot  | 93.1 deg          | 123.4 deg         | 50 deg     |
| mirror_pm          | ff_cold | 108.9 deg         | 114.6 deg         | 50 deg     |
| mirror_pm          | ff_hot  | 99.9 deg          | 128.8 deg         | 50 deg     |
| fe_gain_full_scale | tt      | -0.89 %, -0.29 %  | -0.81 %, -0.63 %  | +-3 %      |
| fe_gain_full_scale | ss_cold | -0.80 %, -0.39 %  | -0.72 %, -0.62 %  | +-3 %      |
| noise              | tt      | 3.59 fC           | 4.20 fC           | 4 fC       |

The full-scale figures are at 10 and 50 pF. With the drive, M2's least
drain-source voltage over the 16 pC pulse at 10 pF is 67 mV against 21 mV before
at tt, and 44 mV against 19 mV at ss_cold, because x falls less.

## 3. What the sweep showed

The drive's bias (20 to 160 uA), CC (60 x 60 to 120 x 120 um) and the damper were
swept at tt first and at ss_hot for the better points. The worst error in fC:

| Copy                          | Bias (uA) | CC (um)   | tt    | ss_hot |
|-------------------------------|-----------|-----------|-------|--------|
| follower alone                | 20        | 70 x 71   | 102.2 |        |
| follower alone                | 40        | 70 x 71   | 34.6  |        |
| follower alone                | 80        | 70 x 71   | 13.7  | 74.7   |
| follower alone                | 120       | 70 x 71   | 38.9  |        |
| follower alone                | 160       | 70 x 71   | 40.4  |        |
| follower alone                | 60        | 60 x 60   | 12.1  | 80.3   |
| follower alone                | 40        | 85 x 85   | 71.2  | 58.5   |
| follower alone                | 70        | 85 x 85   | 16.3  | 36.2   |
| follower alone                | 80        | 85 x 85   | 17.2  | 40.7   |
| follower alone                | 100       | 85 x 85   | 13.9  | 55.6   |
| follower alone                | 70        | 100 x 100 | 44.8  | 43.0   |
| follower, 2 pF ideal at x     | 80        | 70 x 71   | 39.2  |        |
| follower, 3 pF ideal at x     | 60        | 70 x 71   | 47.3  |        |
| damper 3 kohm, 10 pF          | 70        | 85 x 85   | 11.6  | 24.2   |
| damper 5 kohm, 10 pF          | 70        | 85 x 85   | 1.6   | 21.0   |
| damper 3 kohm, 20 pF          | 70        | 85 x 85   | 6.2   | 12.0   |
| damper 5 kohm, 20 pF          | 70        | 85 x 85   | 10.9  | 12.6   |
| damper 8 kohm, 20 pF          | 70        | 85 x 85   | 9.8   | 17.8   |

The follower alone rings. A copy of mirror_loop with an AC current at the anode
(not committed) gives a closed-loop peak from anode to sum of 1.63 at 5.6 MHz at
tt and 2.02 at 7.1 MHz at ss_cold for 70 uA and 85 x 85 um, where mirror_pm
reads 86.7 and 80.4 deg. For 20 uA and 70 x 71 um, where mirror_pm reads 111
deg, the return ratio at the link between gd and g crosses 1 near 2.8 MHz and
then drops to 0.2 at 4 MHz while its phase falls from -66 to -229 deg. The
bench reads only the first crossing, so mirror_pm does not see this ringing. With a follower and a sink of constant current, a large pulse pulls
x down faster than CC pulls gd, MD turns off and the sinks slew g down. The units
are then driven past the pulse, and after 8 pC x overshoots its idle level by up
to 169 mV (120 uA, 70 x 71 um). The error then moves up and down with the bias
rather than falling with it. Capacitance at x damps the small-signal loop (no
peak with 3 pF) but holds its charge at the sample. The damper takes the
difference mode between x and gd without a DC path, and brought the peak to 1.16
at tt, 1.37 at ss_cold and 1.42 at ff_cold.

## 4. Limits

The row stays missed. The best copy reads 26.7 fC at ff_cold and 21.3 fC at
ss_cold against 7.8 fC. At the cold corners the error is negative and grows with
the charge, so the tail is no longer the only term left. The noise row is missed
at 4.20 fC, with the front end at 3.53 fC against 2.77 fC. The 0.707 point of
the anode-to-sum transfer moved from 2.5 to 11 MHz at tt, and the likely cause is
that the loop now passes front-end noise that the slow tail used to filter. The damper's
resistor accounts for only 0.02 fC of the front end's share (the same run with
it noiseless). At ff_hot the idle at sum rose by 7 nA, and the zero code was not
rerun.

The copy was not run through fe_wake, where MD no longer returns MBST's
overcharge of CC through x, nor through the power deck, the channel rows or any
extracted layout. The copy adds about
12,000 um² of MIM (CC from 4970 to 7225 um² and CDMP at about 10,000 um²), an
isolated p-well for MD, and a damper resistor that has still to be a kit
resistor.
