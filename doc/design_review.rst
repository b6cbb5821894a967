.. ----------------------------------------------------------------------------
..  design_review.rst   review findings of the pipscint plan
.. ----------------------------------------------------------------------------

=======================
pipscint design review
=======================

1. Findings
===========

The plan was reviewed before design work by reviewers who had no part in it,
working from the specification and the plan alone. A second set of cases was
found later by reading the plan and the specification. Each case below held
for the plan, and the table gives the failing case, its severity, the fix and
the bench or run that covers it. Bench names are those of
``signoff/pipscint.toml``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The whole 64 uA of M2's bias passed the divide-by-16, so four devices
       idling at 4 uA referred 256 times their noise power to the anode
       (8 to 9 fC against 4 fC).
     - Serious
     - M2's bias is returned at x by I_P, matched to I_B, so only 4 uA enters
       the mirror, and the divider and gain are one PMOS unit array.
     - ``noise`` (.noise at tt, each device's share printed)
   * - R2
     - 4 uA of idle current integrated over the window is 750 LSB, so 0.4 %
       matching through weak-inversion mirrors gave 19 to 38 LSB of pedestal
       spread.
     - Serious
     - The idle current is the difference of I_B and I_P, two no-signal
       sources at high overdrive with degeneration and large area.
     - ``pedestal`` (30 samples, whole channel at tt)
   * - R3
     - The low MIM corner raises the code by 13.2 %; with the front end's
       3 % the 8 pC code left a +/-15 % window and 100 p.e. clipped at ff.
     - Serious
     - 16.2 fC a code at tt (19 codes to spare); the corner conversion is an
       untrimmed check within +/-20 %; vref is the gain trim elsewhere.
     - ``conv8`` (zero and 8 pC at every corner, vref fixed)
   * - R4
     - Powered down, M1 and Rc kept drawing 120 uA because C_DET holds the
       anode; a gated clock tree drew a further 2 to 4 uA.
     - Serious
     - A PMOS header cuts Rc's supply and M2's gate is pulled low; the
       start-up circuit is disabled by en; one static gate stops the clock.
     - ``sleep`` (ff_hot, 10 us after en falls during a conversion)
   * - R5
     - en dropped during a conversion froze the sequence, which then
       finished with a wrong code on wake.
     - Serious
     - en low resets the sequencer and wake counter at once; the release is
       synchronized.
     - ``logic`` (en dropped at every cycle), ``wake`` (en dropped in a SAR)
   * - R6
     - An open break at M2's gate read 89 deg where the return ratio gives
       44 deg.
     - Serious
     - The margin is a return ratio by Tian's method, with a small-step
       overshoot at 10 pF as cross-check.
     - ``conv_loop``
   * - R7
     - A class-A folded cascode at 0.45 mW delivers 110 to 125 uA, short of
       the 190 uA peak.
     - Serious
     - The OTA is budgeted at 0.8 mW.
     - ``active_power``, ``conv6`` (16 pC point)
   * - R8
     - At ss_cold a plain Rc keeps 0.2 V of drop, loop gain falls to about 5
       and M2's gate has no swing left for the 3 mA peak.
     - Serious
     - M1 gets a current source beside Rc and M2 is sized for the peak at
       ss_cold. The first cut holds x one NMOS VGS above the mirror gate
       instead of at the summing level, so M2 keeps 0.12 to 0.15 V of drain
       margin at the peak, short of the plan's 0.25 V.
     - ``conv_zin`` and ``fe_gain`` at ss_cold, 5 ns pulse
   * - M1
     - A 10 times full-scale pulse pulls the anode below VSS.
     - Minor
     - An anode clamp above 0.2 V; a guard ring in the layout.
     - Over-range make target (not built yet, listed as pending)
   * - M2
     - A 48-cycle wake count plus a conversion is 2.06 us, above the 1 us
       stretch.
     - Minor
     - The wake count is a port of the logic. The channel ties it to 56
       (C6), so the first settled conversion ends 2.38 us after enable.
     - ``wake_time_stretch`` (printed)
   * - M3
     - The sequence table called the window's last cycles both integrating
       and held.
     - Minor
     - Fixed in the plan.
     - ``logic``
   * - M4
     - ref_start had one fast ramp and no bench changed the gain code.
     - Minor
     - Ramps of 10 us and 1 ms; a gain change applied outside the window.
     - ``ref_start``; ``wake_gain``
   * - M5
     - CI took 80 to 170 CPU-minutes.
     - Minor
     - The wake deck's reference conversion is short.
     - CI run time in the closing record
   * - M6
     - 0.25 LSB of comparator noise is itself 4 fC at the anode.
     - Minor
     - Target 0.15 LSB, carried by the model.
     - Model (not built yet, listed as pending)
   * - S1
     - A gain code applied only during reset left the first conversion after
       enable, or after a gain change in idle, at the old gain (3.5 times too
       small from code 0).
     - Serious
     - The gain code is loaded on every cycle outside the window, during
       wake and idle too, and frozen from the trigger edge to the sample.
       It must be stable two cycles before trig.
     - ``logic`` (gain frozen and loaded), ``wake_gain`` (gain 15 from enable)
   * - S2
     - A fixed cancel sink against an I_B - I_P that moves at a corner can
       put the pedestal below code 0, so the first photoelectron is lost
       while every row passes.
     - Serious
     - The cancel sink is derived from the same bias as I_B and I_P, and a
       row holds the zero-charge code three pedestal sigmas above 0.
     - ``pedestal_margin`` (``conv8.zero_code`` at every corner; met at 15 to
       48 codes, but the ss_cold figure is read during the level-shift
       recharge after enable, which is still open and listed)
   * - S3
     - The OTA integrates the pulse with neither the DAC nor the hold
       capacitor on its output, so a margin taken with the DAC load can
       fall from 65 to about 27 deg.
     - Serious
     - The OTA's margin is taken in every switch state and the worst is
       reported.
     - ``ota_loop`` (integrating, tracking and reset states)
   * - S4
     - The loop that holds x had no stability check, and its current rises
       750 times during a pulse.
     - Serious
     - A return-ratio bench at 4 uA, 0.3 mA and 3 mA chooses the input
       structure; the conveyor's margin is also taken at those currents.
     - ``mirror_loop``, ``conv_loop``

2. Review of the first circuit
==============================

The first whole-channel circuit was read as netlists and as waveforms of the
conv6 deck at tt, with the sign-off run of its landing. The table below gives
each case found there, in the same form as above.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - M2 had 26 to 52 mV of drain voltage at the 16 pC, 5 ns peak at every
       corner, because x followed the unit gates through a floating level
       shift and fell onto the anode while the signal charged the gates.
     - Serious
     - Not mended. x is not held at vsum: three regulated inputs let x fall
       onto the anode within 1 to 2 ns, latched or overdrove. Units of
       12/0.75 halved the gate charge and gave M2 0.17 V at ss_cold, but
       bent the conversion with pulse width (conv6 4.33 LSB against 2), so
       the units are 12/1.5 again and M2 keeps 19 to 62 mV at the 16 pC
       peak (fe_full_scale). The 16 pC gain stays within 1.8 % of nominal:
       the charge arrives inside the window. Open as a known limitation;
       failures/channel-full-scale-compression.md has the trade.
     - ``fe_gain_full_scale`` (``fe_full_scale``, 16 pC in 5 ns, 10 and
       50 pF, every corner, m2_vds_min_v printed)
   * - C2
     - x idled at 0.90 V 1.9 us after enable and was still rising 4 us later,
       so wake, the first conversion and convert_corners at ss_cold read an
       unsettled front end.
     - Serious
     - x is pulled to VDD powered down, so no drain junction conducts, and
       for about 0.15 us after en rises a boost pulls the unit gates and the
       conveyor's bias lines towards their levels. Its delay empties at once
       when en falls.
     - ``fe_wake`` (front end alone), ``wake``, ``wake_gain``, ``conv8``
   * - C3
     - The wake bench took its third conversion, 3.3 us after enable, as the
       settled code, so wake_us could not exceed 3.32 us and first_err_lsb
       compared two unsettled codes.
     - Serious
     - The settled code is taken from two conversions more than 20 us after
       en returns, with the clock paused in between. wake_us is the end of
       the first conversion from which every later one is within 1 LSB of
       it, and no figure is printed when the two settled conversions differ
       by more than 1 LSB or when no woken conversion qualifies.
     - ``wake``, ``wake_gain``
   * - C4
     - Noise was 8.45 fC against 4 fC: the front end gave 5.6 fC, led by bias
       lines whose noise does not cancel between I_B and I_P, and the
       integrator's sampled OTA noise 6.1 fC.
     - Serious
     - The reference's front-end gate line is filtered (pole near 200 kHz)
       and bypassed for 0.55 us after en. The sampled noise is now taken on
       the DAC top plates with the integrator's own start sample, and the
       OTA's input pair is balanced by a sampled source beside the sink
       booster. The conveyor's I_P reference and diode grew from 5 to 15
       units, so their noise reaches I_P times 31/15. The row reads 3.85 fC
       at tt (front end 2.98, integrator 2.44 fC, extracted front end).
     - ``noise`` (per-device lists for the front end and the integrator)
   * - C5
     - The gain codes were checked at DC only.
     - Minor
     - A front-end bench prints every code's charge gain at the charge that
       gives the integrated current of 8 pC at unity, against 1 + code/6,
       at every corner.
     - ``gain_pulsed`` (a figure, not a row, until it meets 3 %)
   * - C6
     - The first conversion after en returned from a 1 us drop read 5 LSB
       high at gain code 15 and ss_cold: the anode still held its level, the
       I_B sink pulled it down before the loop held it, and the loop's
       recharge through M2 left x unsettled at the window.
     - Serious
     - The anode is switched to VSS powered down, so every wake recharges
       C_DET from 0 V as after sleep, and the wake count is 56 (1 LSB at
       ss_cold). This departs from the plan, which keeps the anode's voltage
       powered down. Three attempts in failures/channel-wake-after-drop.md.
     - ``wake_gain`` (``first_conversion_gain``), ``wake``

3. Review of the drawn front end and of the small-charge budget
===============================================================

The drawn front end and its out-of-CI records were read, and whole-channel
decks outside the project were run at tt and ss_cold. The budget for charge
left outside the window that followed was reviewed by reading, from the
specification and the plan alone. The table below gives each case and the
bench that now measures it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - At tt, 1 and 2 p.e. read about 18 % below the line through zero and
       8 pC, and 5 to 20 p.e. about 3 codes below it. The tail sits on the
       units' gate g, where 96 input units idle in weak inversion (85 uS
       against about 5 pF), 49 to 58 ns between 100 and 187.5 ns after the
       edge.
     - Serious
     - Not mended. The worst departure at the anode is 20.9 to 85.6 fC
       against 0.5 LSB (7.8 fC). A front end with 2.2 times the idle
       current, degenerated input units and a code-following cancel reached
       1.8 to 18.5 fC but broke the noise row (case F1) and was reverted.
       Three attempts in failures/front-end-small-charge.md, a fourth
       under D4. On the extracted front end the row reads 55.3 to 144.6 fC
       (clean-clone CI run of 9ebbf68), because the wiring adds about
       1.2 pF to x and g.
     - ``small_charge`` (own row, every corner; pending)
   * - D2
     - More idle current breaks the noise limit: three times today's puts
       the output units' shot noise at 4.2 fC at tt.
     - Serious
     - The lever is capped at about 2.2 times unless the same noise power is
       saved elsewhere. The 2.2 times attempt read 4.48 fC with its cancel
       sinks (noise at tt on its schematic).
     - ``noise``, ``small_charge``
   * - D3
     - A longer window doubles the pedestal spread and puts noise at 4.7 fC.
     - Serious
     - The window stays at 6 cycles.
     - ``pedestal``, ``noise``
   * - D4
     - A gate drive stable at the 3 mA peak needs about 35 mS, so about
       2.2 mW.
     - Serious
     - Tried on netlist copies only: MD as a follower from VDD with 70 uA
       beside the units (0.126 mW) and a damper from x to gd. small_charge
       read 6.2 fC at tt but 26.7 at ff_cold, and noise 4.20 fC against 4,
       so it was not drawn (``failures/front-end-small-charge-drive.md``).
       fe_full_scale and mirror_pm stayed met on the copies.
     - ``small_charge``, ``noise``, ``fe_full_scale``, ``mirror_pm`` on the
       copies; ``power`` not run
   * - D5
     - Shorter or narrower units bend conv6 or take M2's drain margin below
       zero.
     - Serious
     - The units stay 12/1.5.
     - ``conv6``, ``fe_full_scale`` (m2_vds_min_v)
   * - D6
     - 8 pC at 40 ns read 6 codes below 8 pC at 10 ns, and back-to-back
       conversions at ss_cold read 4 to 5 LSB off conversions after idle,
       more than the idle tail explains.
     - Serious
     - The memory was the converter's. Its top plates were reconnected to
       the integrator in reset with the last sample on them, so they now
       track only inside the window and rest at 5/9 VDD outside it
       (failures/adc-top-plate-reconnect.md). The arrival error is not
       mended: the back end alone reads within 1 LSB, the front end into a
       virtual ground loses 11 to 25 fC (1.6 codes at most), so most of the
       7 to 8 codes is not located yet (failures/channel-arrival-time.md).
     - ``back_end_history`` (no row), ``channel_history``
       (``conversion_memory``; ``arrival_time``, pending)
   * - D7
     - Biased from the reference (6.5 uA at ss_cold), the extracted conveyor
       read 205 ohm at ss_cold against 200.
     - Minor
     - M1 at W/L 120/0.5: 170 ohm
       (failures/front-end-conveyor-impedance-bias.md).
     - ``conv_zin``, ``conv_loop``, biased from the reference

4. Review of the tried small-charge front end
=============================================

The front end with 2.2 times the idle current, 58 ohm in each input unit's
source and a cancel at the summing node that follows the gain code was
reviewed by reading its schematic and its runs, before any drawing. It was
not drawn, and the channel keeps the earlier front end. The findings stand
for the next attempt.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - The extra idle current alone uses the noise margin (about 4.0 fC at
       tt), and the cancel's 45 nA sinks and diode line add 1.5 to 1.7 fC
       at the anode. The schematic read 4.48 fC against 4 fC.
     - Serious
     - Reverted. The next attempt saves the same noise power elsewhere or
       takes the unmirrored gate drive.
     - ``noise`` (per-device list)
   * - F2
     - Each 1 um wide poly resistor of 58 ohm carries about 97 ohm of
       contacts that neither the schematic nor the extraction models, which
       moves 10 and 30 p.e. by -27 to -36 fC.
     - Serious
     - Reverted. One shared strap resistor of about 0.6 ohm, drawn and
       extracted, gives the same I R.
     - ``small_charge`` on the extracted mirror
   * - F3
     - The 0.42/4 cancel sinks mismatch by 10 to 12 % each, which adds 2.3
       to 2.7 LSB to the pedestal sigma at unity code.
     - Minor
     - Four to eight times the area, common-centroid with their diodes.
     - ``fe_pedestal``, ``pedestal``
   * - F4
     - A code change of 0 to 15 pulls the cancel line down by about 90 mV
       and leaves about 1.8 LSB at the next window.
     - Minor
     - Precharge the switched sink gates, with the fix of the gain change.
     - ``make gain-change``
   * - F5
     - Degenerating the input units only takes up to 5 mV from M2's 20 to
       40 mV margin at 16 pC and makes the array's units unequal.
     - Minor
     - Dummy resistors in the output units, or the shared strap of F2.
     - ``fe_full_scale``, LVS of the redrawn mirror

5. Review of the converter's rest level
=======================================

The converter whose top plates track only inside the window and rest at
5/9 VDD outside it was reviewed by reading its SPICE, the control's RTL and
its runs. No serious case was found. The step at cycle 4 is the one of the
earlier converter, whose plates tracked out at the summing level in reset,
the window gate and the rest switch never overlap, and powered down the
header and the rest switch leave the plates at 0 V.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - With trig held high the control starts a window every 19 cycles, not
       20, so the plates have 62.5 ns to rest instead of 94 ns and keep
       17 % of their last distance (83 mV after full scale) at cycle 4.
     - Minor
     - None in the circuit. The history benches run at 20 cycles, and the
       19-cycle case is not run yet.
     - ``back_end_history`` with 19 cycles (not run)
   * - B2
     - The divider's 60 uA adds 0.11 mW, above the plan's 0.05 mW line for
       the comparator and DAC.
     - Minor
     - None. Active power reads 1.61 mW against 2.5 mW (power at tt,
       commit 5186a78, schematic with the front end extracted).
     - ``power``
