.. ----------------------------------------------------------------------------
..  datasheet.rst   pipscint readout channel datasheet
.. ----------------------------------------------------------------------------

=================================================
pipscint: 10-bit photomultiplier readout channel
=================================================

1. Description
==============

pipscint converts the charge of one anode pulse of a multi-anode
photomultiplier into a 10-bit code. A 5 to 10 ns pulse of 1 to 100
photoelectrons (16 pC full scale at unity gain) is converted within 1 us. The
channel is built in SKY130 for a 1.7 to 1.9 V supply and -40 to 85 C, and it
sleeps between bursts and wakes in 2.4 us.

The anode current enters a super common-gate current conveyor. Its input device
M2 sits inside the loop of a common-source amplifier (M1 with Rc), which holds
the anode at a low, resistive impedance with 10 to 50 pF of detector
capacitance beside it. M2's bias is returned at its drain by a matched source,
so only the signal and a small idle current reach the gain mirror, one PMOS unit
array that divides by 16 and applies the 4-bit gain 1 + code/6. A gated
integrator on a folded-cascode OTA collects the charge on a 1.5 pF MIM
capacitor. A 10-bit top-plate-sampling MIM DAC with a StrongARM comparator
converts it by successive approximation against the start level held at the
window's release. A beta-multiplier reference biases every block, and the
conversion control is synthesisable SystemVerilog.

2. Block diagram
================

The signal path and the control are shown below.

::

                  I_P (no signal)                       vref (board)
                     |                                     |
  anode --+--[M2]--x-+--[gain mirror (6+code)/96]--sum--[integrator]--out--[DAC + StrongARM]--code[9:0]
          |    ^                    g[3:0]          |     C_INT 1.5 pF          |       ^
        C_DET [M1, Rc]                              |   start level --vhold-----+       |
         I_B sink                                cancel                        [pips_ctrl]
                  bias: [pips_reference] <- en              clk trig en gain -> logic

The blocks and their sources are listed below.

.. list-table::
   :header-rows: 1
   :widths: 22 14 64

   * - Block
     - Source
     - Contents
   * - ``pips_conveyor``
     - xschem, Magic
     - M1, M2, Rc, the I_B and I_P unit arrays, the anode clamp and switch,
       the wake boost
   * - ``pips_gain_mirror``
     - xschem, Magic
     - 96 input units, 6 fixed and 15 switched output units of 12/1.5, the
       level shift of x
   * - ``pips_reference``
     - xschem
     - beta multiplier with start-up, one bias line per block
   * - ``pips_ota``
     - xschem
     - folded-cascode OTA with its sink booster
   * - ``pips_integrator``
     - SPICE
     - OTA, C_INT, reset and start-level switches, start-level hold
   * - ``pips_dac``, ``pips_comparator``
     - xschem
     - binary MIM DAC with top-plate sampling, StrongARM comparator
   * - ``pips_ctrl``
     - SystemVerilog
     - window, hold, SAR, wake count, code register

3. Ports
========

The channel's ports are listed below.

.. list-table::
   :header-rows: 1
   :widths: 16 10 14 60

   * - Signal
     - Direction
     - Domain
     - Description
   * - ``anode``
     - in
     - analog current
     - PMT anode, held near 0.72 V; the pulse pulls current out of this node
   * - ``vref``
     - in
     - analog
     - DAC reference from the board (0.712 V at tt); sets the scale
   * - ``clk``
     - in
     - 32 MHz
     - conversion clock, gated by ``en`` at the input
   * - ``rst_n``
     - in
     - asynchronous
     - reset of the control, active low
   * - ``en``
     - in
     - asynchronous
     - enable; low powers the channel down, empties C_DET and resets the
       sequence
   * - ``trig``
     - in
     - ``clk``
     - opens the window on the first rising edge that samples it high
   * - ``g3`` to ``g0``
     - in
     - ``clk``
     - gain code, gain 1 + code/6, stable two cycles before ``trig``
   * - ``code9`` to ``code0``
     - out
     - ``clk``
     - conversion result, registered 17 cycles after the window opens
   * - ``valid``
     - out
     - ``clk``
     - high for the cycle in which a new code is registered
   * - ``ready``
     - out
     - ``clk``
     - high once the wake count (56 cycles, 1.75 us) has passed after ``en``
   * - ``VDD``, ``VSS``
     - supply
     -
     - 1.7 to 1.9 V

4. Conversion timing
====================

The sequence is given below in clock cycles from the edge that opens the
window. The anode pulse must begin 0 to 40 ns after that edge. A conversion
takes 18 cycles (560 ns) from trigger to valid code, and windows can follow
every 19 cycles.

.. list-table::
   :header-rows: 1
   :widths: 12 40 48

   * - Cycle
     - Integrator
     - DAC and comparator
   * - idle
     - reset, start level tracked
     - top plates track, bottom plates at VSS
   * - 0 to 3
     - integrating
     - top plates disconnected
   * - 4 to 5
     - integrating
     - top plates track the integrator output
   * - 6
     - held
     - top plates sampled
   * - 7 to 16
     - reset
     - one bit a cycle, MSB first
   * - 17
     - reset
     - code registered, ``valid`` high

After ``en`` rises, ``ready`` stays low for two synchronizer stages and the
wake count, so the first window can open on the 60th clock edge. Powered down,
the clock is stopped at the input gate, every bias line is pulled to its rail,
x is held at VDD and the anode at VSS.

5. Electrical characteristics
=============================

ELECTRICAL_TABLE

6. Typical curves
=================

The curves below are drawn by ``make curves`` (``doc/plot_curves.py``) from
the run folders of the signoff run named in section 5.

.. figure:: curve_transfer.png

   Code against anode charge at tt and unity gain, six charges from zero to
   16 pC in 5 ns with 30 pF at the anode, and the residual from their
   straight-line fit (bench conv6, whole channel on transistors).

.. figure:: curve_wake.png

   The first four conversions after enable, each against the settled code of
   the same history, at the five corners (benches wake and wake_gain). The
   band is 1 LSB, the line the 3 us limit.

.. figure:: curve_noise.png

   Input-referred noise at tt with 30 pF, the largest device shares of the
   front end (fe) and the integrator (int), estimated from .noise (bench
   noise).

The layouts of the drawn front end are shown below (``make plots``, from the
GDS that ``make layout`` writes).

.. figure:: pips_conveyor_layout.png

   ``pips_conveyor``: the I_B and I_P unit arrays interdigitated with their
   diodes inside a guard ring, M2, the loop's Rc and its MIM capacitor.

.. figure:: pips_gain_mirror_layout.png

   ``pips_gain_mirror``: 96 input and 21 output units common-centroid with
   dummies, and the level-shift capacitor.

7. Use and trim
===============

The scale is set by ``vref``. At 0.712 V a code is 16.2 fC at tt, and
16 pC lands near code 1000 above a zero-charge code of about 26. The MIM
corners move C_INT by about -12 to +13 %, so ``vref`` is trimmed once per part
to bring 100 photoelectrons to code 1000. The zero-charge code (pedestal) is
measured with ``trig`` and no light and subtracted downstream, and it stays at
least 15 codes above zero at every corner, so the first photoelectron is not
lost. A gain code applies to the window that follows it and must be stable two
cycles before ``trig``.

``en`` can drop at any time. A conversion in progress is discarded, and the
first conversion accepted after ``ready`` rises is within 1 LSB of a settled
one. Over-range pulses clip at code 1023.

8. Known limitations
====================

LIMITATIONS
