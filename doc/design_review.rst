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
