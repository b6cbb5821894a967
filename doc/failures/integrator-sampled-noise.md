# Integrator: sampled OTA noise above its budget

With the estimate mended (noise-sampled-estimate.md) the integrator gave
4.53 fC at the anode (`noise` at tt), against 1.8 fC budgeted for the OTA and
sampling together. The start sample, taken in reset, carried more noise than
the end sample (3.7 against 2.0 fC), and the per-device list showed why.

1. The booster's 60 uA rest current left the OTA's input pair idling at
   130 and 70 uA, so the tail's and the bias line's noise no longer cancelled
   between its halves. The OTA's ib diode (M20), the tail and the reference's
   devices seen through ib_ota added up to about 2.7 fC. M14, a PMOS source at
   out whose gate is sampled in reset with the booster's gate, now returns the
   rest current. The pair idles within 3 to 12 uA of balance at tt, ss_cold
   and ff_cold. The integrator fell to 3.86 fC.
2. Flicker of the NMOS mirror M7 and M8 (W/L 16/1) led the start sample up
   to 5 MHz. At W/L 24/2 it fell to 3.76 fC. M8 keeps 0.10 V above its
   saturation voltage at tt.
3. The start sample is frozen when S_fb opens, so the reset loop's
   bandwidth sets its OTA noise. A reset-only load on out (10 pF behind a
   switch of 2 kohm) gave 3.23 fC, but the switch isolated the load above
   5 MHz. With a switch as wide as S_int it gave 3.05 fC, and with 20 pF
   2.81 fC. The reset loop crosses over at 4 to 10 MHz with 84 to 88 deg
   (`ota_loop`), a time constant of at most 40 ns against the 13 cycles
   (406 ns) of reset.
4. The first M14 was a regular PMOS with a PMOS sampling switch. At ss_cold
   the switch could not pass its gate voltage near 0.4 V and M14 carried
   8 uA instead of 32. It is now LVT with an NMOS switch, at 2.78 fC.
5. The vsum divider's resistors gave 0.79 fC together, because vsum's
   noise reaches out like the OTA's own and its 6 pF pole sat at 1.8 MHz,
   above what the start sample cancels. Half the resistance on twice the
   capacitance keeps the settling time and halves its kT/C. With the
   front end's measured capacitance on sum (noise-sampled-estimate.md) the
   integrator reads 2.43 fC at tt.

The integrator's 2.43 fC split as below (`noise` at tt, each group added
in quadrature from the per-device list).

| group                                        | fC   |
|----------------------------------------------|------|
| OTA devices, M12 and M14                     | 1.73 |
| kT/C of S_rp on C_INT, hold and DAC switches | 1.23 |
| S_fb                                         | 0.84 |
| vsum divider                                 | 0.58 |
| booster bias chain                           | 0.44 |
| reference through ib_ota                     | 0.26 |
| rest                                         | 0.32 |

The kT/C alone takes most of the 1.8 fC budget and cannot shrink without
larger hold and DAC capacitors or a smaller C_INT. S_fb's noise on the
summing island is suppressed less as the reset loop slows, so a larger reset
load trades OTA noise against it (40 pF gave 2.61 fC against 2.77 fC with
20 pF before step 5, and was not kept for its area). The end sample cannot
be filtered further in the sampling path without slowing the top plates'
tracking past 60 ns. conv6 at tt fits within 0.37 LSB, and active power at
tt is 1.48 mW.

The integrating copies of `ota_loop` had the same floating booster gate as
the noise bench, so M12 was off in them. With the booster's and M14's gates
held at their reset values through 100 Mohm, the booster's feedforward
raises the integrating margin from 67 to 73 deg to over 105 deg at every
corner, and the worst state is now reset (84.8 deg at ff_cold). The probe
breaks the OTA's output only, so the booster's own path from sum through
M12 to out stays closed inside the measured loop.
