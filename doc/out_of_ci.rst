.. ----------------------------------------------------------------------------
..  out_of_ci.rst   records of the runs that CI leaves out
.. ----------------------------------------------------------------------------

===========================
pipscint runs outside CI
===========================

1. Over-range pulses
====================

``make overrange`` converts, at unity gain and 30 pF, a zero charge, 8 pC,
48 pC (3 times full scale), 8 pC, 160 pC (10 times full scale) and 8 pC, each
pulse 5 ns long, in windows 20 cycles apart. The table below gives the run at
tt on commit 809e7fc, with the conveyor and gain mirror extracted from their
layout and every other block on its schematic.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - zero-charge code
     - 29
   * - 8 pC before any over-range pulse
     - 523
   * - 48 pC, then 160 pC
     - 1023, 1023
   * - 8 pC after 48 pC
     - 515
   * - 8 pC after 160 pC
     - 515
   * - worst 8 pC code against the one before (recovery_err_lsb)
     - 8 LSB
   * - lowest anode voltage from the 48 pC pulse on (anode_min_v)
     - -0.10 V

Both over-range pulses clip at code 1023 as they should, but the conversion
that follows reads 8 LSB low, and the anode falls 0.1 V below VSS at 10 times
full scale, so the clamp does not hold it above 0.2 V. Both are failures of
the case and are described in ``failures/front-end-overrange.md``. The run was
not repeated at other corners.

2. Gain change between conversions
==================================

``make gain-change`` converts 8 pC twice at code 0, then 8/3.5 pC twice at
code 15 (the same charge at the summing node), then 8 pC at code 0 again. Each
change is applied 2.5 cycles before the trigger is sampled. The run at tt on
commit 809e7fc gave the codes below.

.. list-table::
   :header-rows: 1

   * - Conversion
     - Code
   * - code 0, second conversion
     - 521
   * - code 15, first after the change
     - 616
   * - code 15, second
     - 658
   * - code 0, first after the change back
     - 519

The code 15 conversions read higher than the code 0 ones because the mirror's
idle current scales with the gain (21/6 of its unity value) while the cancel
sink does not, so the pedestal rises with the code. The first conversion after
the change to code 15 reads 42 LSB below the next one (change_err_lsb 42).
The switched units and their gate switches have not settled in the cycles
left before the window, so a gain change needs more time than the interface
allows today. This is a failure of the case, described in
``failures/front-end-gain-change.md``.

3. Crossed corners
==================

``make crossings`` runs each block's shortest bench at four corners that cross
what the locked corners keep together (``benches/crossings.toml``): ss at
1.7 V and -40 C, ff at 1.7 V and 85 C, ff with high resistors and capacitors,
and ss with low ones. The conveyor and the gain mirror are simulated from
their extraction, every other block from its schematic. The run below is
``make crossings`` on the design files of commit a6edeb9 (exit 0: every run
gave its figures).

.. list-table::
   :header-rows: 1

   * - Block, bench, figure (limit of its row)
     - ss_cold
     - ff_hot_1v7
     - ff_passives_high
     - ss_passives_low
   * - reference, ref_start, start_us (at most 10)
     - 0.086
     - 0.060
     - 0.042
     - 0.088
   * - gain mirror, gain_codes, min_step (at least 0.001)
     - 1.000
     - 1.000
     - 1.000
     - 1.000
   * - front end, fe_gain, gain_err_pct at 5 / 10 ns (-3 to 3)
     - -1.00 / -0.87
     - -1.84 / -1.70
     - -0.74 / -0.57
     - -2.24 / -2.06
   * - OTA, ota_loop, pm_deg (at least 60)
     - 86.6
     - 87.4
     - 83.8
     - 90.0
   * - converter, adc_static, fit_lsb (at most 1)
     - 0.53
     - 0.53
     - 0.23
     - 0.41
   * - conveyor, conv_zin, zin_max_ohm (at most 200)
     - 170
     - 85
     - 161
     - 90
   * - conveyor, conv_loop, pm_deg at 10 / 50 pF (at least 50)
     - 122 / 111
     - 122 / 112
     - 118 / 110
     - 122 / 103

No block stops working at a crossing, and every figure is inside the limit of
its row. The closest are the conveyor's input impedance at ss_cold (170 ohm
against 200), where the reference gives its lowest current, and the
front-end gain with low passives at ss and 85 C (-2.2 % against -3 %). The
same fe_gain bench at the locked ss_hot corner (slow transistors at 85 C and
1.7 V with high passives) read -2.33 % in signoff sim of commit a6edeb9, so the
slow hot transistors rather than the passives set the front-end figure.
conv_zin biases the conveyor from the reference and reads its own impedance
(voltage over the current into it), which the capacitance beside the anode
does not change, so both capacitances give the same figure.

4. Mismatch of the gain steps
=============================

``signoff sim signoff/pipscint.toml gain_codes --corner tt --samples 30``
draws 30 mismatch samples of the gain mirror (12/1.5 units) at tt and takes
the mirror's gain at 0.3 mA for every code, with the conveyor and the gain
mirror extracted from their layouts. The run was made on the working tree just before commit 762a9d8, with the
same design files. Each step is the change of gain between
adjacent codes as a share of the ideal step, 1/6 of the unity gain.

.. list-table::
   :header-rows: 1

   * - Figure (30 samples)
     - Mean
     - Sigma
     - Lowest
     - Highest
   * - gain at code 0 against 1/16 (gain_code0_rel)
     - 1.0044
     - 0.0069
     - 0.9880
     - 1.0197
   * - gain at code 15 against 21/96 (gain_code15_rel)
     - 1.0036
     - 0.0047
     - 0.9963
     - 1.0150
   * - smallest step (min_step)
     - 0.952
     - 0.036
     - 0.857
     - 0.991
   * - largest step (max_step)
     - 1.054
     - 0.036
     - 1.016
     - 1.181

Every sample is monotonic: the smallest step of any sample is 0.86 of the
ideal one, against the gain_monotonic row's 0.001. The unity gain spreads by
0.69 % (sigma), which the trim takes out.

5. Back end alone
=================

The bench ``back_end_history`` drives the summing node with Q/16 from an
ideal current source and runs the integrator, the converter and the control
without the front end, in windows 20 cycles apart. No row uses it, so CI does
not run it. It is run with
``signoff sim signoff/pipscint.toml back_end_history --corner tt``. The table
below gives its figures in LSB on commit 5186a78 (schematic), as the code
after the history named minus the code after idle.

.. list-table::
   :header-rows: 1

   * - Figure
     - History
     - tt
     - ss_cold
   * - memory_lsb
     - 8 pC's worth 20 cycles after 16 pC's worth
     - 1
     - 1
   * - memory_zero_lsb
     - zero 20 cycles after 16 pC's worth
     - 0
     - -1
   * - arrival_lsb
     - 8 pC's worth at 40 ns against 10 ns, both after 16 pC's worth
     - -1
     - -1

The back end alone keeps its error within 1 LSB in each case, so the 4 to
8 LSB of the channel's own row arrival_time come from the front end or from
the two together (``failures/channel-arrival-time.md``). It was not run at
the other three corners.
