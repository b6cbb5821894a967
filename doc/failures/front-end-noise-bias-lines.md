# Front-end noise from the bias lines

The noise row (.noise at tt, 30 pF) read 8.59 fC after the front-end changes of this
step, of which the front end gave 6.09 fC. The largest shares come from the bias lines
of I_B and I_P: the reference's devices (xm4 3.1, xm1 2.2, xm3 2.0, xr1 1.8 fC) and the
conveyor's own bias mirror (xmnp 2.1, xmpd 1.4, xmn0 1.1 fC). The split of xmnp shows
why: I_P is 31 units driven from a 5-unit diode, so MNP's and MPD's noise reaches x
multiplied by 6.2, while the same reference noise reaches I_B through one mirror and
I_P through two, with different bandwidths, and does not cancel within the window.

One attempt was simulated on a netlist copy: res_high_po filters of 300 kohm into
10 pF MIM (about 40 kHz) between the ib diode and the gates of MIB, MNP and MCN,
between the vbp diode and the gates of MIP, and between the mirror's ib diode and MS,
each bypassed by an NMOS switch while powered down and for two RC delays (about
0.6 us) after enable. At tt the front end fell from 6.09 to 3.85 fC and the row from
8.59 to 7.20 fC; the filter resistors themselves gave 1.4 and 0.8 fC, which only a
larger capacitor lowers (their in-band noise goes as kT/C). fe_gain did not move
(+0.70 % against +0.67 %). The wake did: the 10 pF on each line made ib and vbp slew
too slowly for the boost, vbp sat 0.23 V high when the bypass opened, the anode was
charged only after 1.2 us, and fe_wake read +424 LSB. The filters were not kept.

Left for the next step: a boost sized for the filter capacitance (or filter capacitors
that are disconnected, not discharged, while powered down), equal bandwidths for
I_B and I_P by driving MIB and MIP from filtered lines of equal time constant, and a
lower I_P ratio so that MNP and MPD are not multiplied by 6.2.

## Diode ratio, and why the filter was not retried

The noise row (`noise` at tt, extracted) read 4.52 fC, of which the front end gave
3.81 fC. On the schematic the leaders were still the I_P chain: xmnp 2.0, xmpd 1.3,
xmn0 1.0 and xrpd 0.8 fC. MNP and MPD now have 15 units each (30 uA) instead of 5,
so I_P is 31/15 of the diode current and the chain's own noise power falls by 3. The
larger diode current also moves the vbp pole up, so more of the ib noise reaches
I_B and I_P alike and cancels. On the schematic xmnp fell to 1.36, xmpd to 0.91,
xmn0 to 0.80 and the reference's xm4 from 0.8 to 0.66 fC, and the front end read
3.01 fC. Extracted, the front end reads 2.98 fC and the row 3.85 fC. The cost is
20 uA of supply current.

A bypassed RC filter on the I_P gates was not tried again, because of an estimate
that was not simulated. fe_wake integrates the idle current for 188 ns, and one LSB
at sum allows an idle error of about 5 nA there, or about 80 nA of I_P. The 31
degenerated MIP units have about 0.4 mS together, so the filtered gate line must be
within about 0.2 mV of its final level 1 us after enable. Any error that is left
when the bypass opens decays with the filter's own time constant (several us for a
pole low enough to help), and the diode alone needs well over 1 us to bring vbp
within 0.2 mV while it charges the filter capacitor.

With the 15-unit diode, fe_wake reads -0.11, +0.24, +0.65, +0.20 and -0.06 LSB
(tt, ss_cold, ss_hot, ff_cold, ff_hot). At ss_hot the idle current 1 us after enable is 13 nA above the settled
front end, against 2.7 nA with the 5-unit diode, so the wake boost now holds vbp a
little further from its level there and leaves less margin than before.
