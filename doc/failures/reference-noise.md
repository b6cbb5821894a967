# Reference: core noise on the front end's bias lines

The reference's core (M1 to M4 and R1) gave 4.4 fC at the anode through
ib_fe (`noise` at tt), most of it thermal noise inside the window's band.
The front end's two outputs (M11 and M12) now take their gates from pgf,
which follows pg through 0.4 Mohm of res_high_po into 2 pF to VDD (a pole
near 200 kHz). A transmission gate bypasses the resistors while powered down
and for about 0.55 us after en, timed by a res_high_po and 4 pF delay and
a kit inverter, so pgf wakes with pg.

The bypass needed three attempts, each checked by an enable transient at
tt with ib_fe loaded by its diode, in a deck that was not committed
(ref_start now times the filtered output).

1. W 4 and 8 um (NMOS and PMOS) closing for 0.3 us. The bypass opened while
   pg was still recovering from the start-up kick, and its charge left pgf
   14 mV from pg, so ib_fe stayed more than 1 % off for 2.7 us.
2. One minimum NMOS, to cut its charge. It could not pull pgf down from VDD,
   and the charge on the filter capacitor held pg up for 0.5 us.
3. NMOS W 2 um and PMOS W 2 um, closing for 0.55 us. ib_fe is within 0.2 %
   of its final value 0.6 us after en at tt, 0.6 % at ss_cold and 1.0 % at
   ff_cold, and `ref_start` reads at most 0.096 us over its corners (ss_hot),
   with the front end's output timed as well.

With the filter the reference gives 1.44 fC in all, and the front end
reads 3.66 fC against 5.57 fC. The largest reference terms left are M11
itself (0.79 fC), which the filter cannot reach, and M4's flicker below the
pole (0.78 fC).

M3 and M4 were tried at W/L 8/4 to halve M4's flicker, and left at 4/2.
Drawn as single fingers 8 um wide, they stopped `wake` at ss_cold 1.4 ns
into the run, before en rises, with a time step too small at en_a. In two
fingers of 4 um they ran and saved 0.3 fC on M4, but their gate
capacitance slowed the core's settling after en to about 0.6 us, so the
bypass opened early and ib_fe was still 1.7 % high 0.8 us after en. The
first conversion in `wake` at tt then read 13 codes above the settled one,
against 4 with the original core.

The delay first emptied through RD alone. `wake` at ss_cold drops en for
1 us, which left CD above the inverter's threshold, so the bypass opened
too soon after en returned and the conversion after it read code 0
(first_err_lsb 368). An NMOS driven by enb now empties CD as en falls. `wake` now reads
first_err_lsb 4 at tt, 27 at ss_cold and 44 at ff_cold, where the circuit
before these changes read 5, 30 (a copy of the same bench, not committed) and 46,
so what is left is the front end's own wake error.
