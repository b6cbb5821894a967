# Reference: core noise on the front end's bias lines

The reference's core (M1 to M4 and R1) gave 4.4 fC at the anode through
ib_fe (`noise` at tt), most of it thermal noise inside the window's band.
The front end's two outputs (M11 and M12) now take their gates from pgf,
which follows pg through 0.4 Mohm of res_high_po into 2 pF to VDD (a pole
near 200 kHz). A transmission gate bypasses the resistors while powered down
and for about 0.55 us after en, timed by a res_high_po and 4 pF delay and
a kit inverter, so pgf wakes with pg.

The bypass needed three attempts, each checked by a scratch enable
transient at tt with ib_fe loaded by its diode.

1. W 4 and 8 um (NMOS and PMOS) closing for 0.3 us. The bypass opened while
   pg was still recovering from the start-up kick, and its charge left pgf
   14 mV from pg, so ib_fe stayed more than 1 % off for 2.7 us.
2. One minimum NMOS, to cut its charge. It could not pull pgf down from VDD,
   and the charge on the filter capacitor held pg up for 0.5 us.
3. NMOS W 2 um and PMOS W 2 um, closing for 0.55 us. ib_fe is within 0.1 %
   of its final value 0.5 us after en at tt, and `ref_start` reads at most
   0.15 us over its corners (ss_cold, 10 us ramp), with the front end's
   output timed as well.

M3 and M4 went from W/L 4/2 to 8/4, which halves M4's flicker, the largest
term left below the pole. Drawn as single fingers 8 um wide, they stopped
`wake` at ss_cold 1.4 ns into the run, before en rises, with a time step
too small at en_a. The same area in two fingers of 4 um runs, so the
devices are drawn that way. The reference current moved from 9.89 to
10.04 uA at tt. With both changes the reference gives about 1.2 fC, and the
front end reads 3.58 fC in all against 5.52 fC. The largest reference term
is now M11 itself (0.78 fC), which the filter cannot reach.

The delay first emptied through RD alone. `wake` at ss_cold drops en for
1 us, which left CD above the inverter's threshold, so the bypass opened
too soon after en returned and the conversion after it read code 0
(first_err_lsb 368). An NMOS driven by enb now empties CD as en falls, and
the conversion after the drop reads within 1 code of the first one (342
against 343, first_err_lsb 26 against the settled 368, which is the front
end's own wake error).
