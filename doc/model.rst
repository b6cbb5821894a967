.. ----------------------------------------------------------------------------
..  model.rst   model of the channel's errors and noise
.. ----------------------------------------------------------------------------

==================================
pipscint model of errors and noise
==================================

1. Transfer
===========

The model (``model/channel.py``) follows the charge of one pulse through the
channel. An anode charge q at gain code c puts the charge

    q_sum = G(q) q/16 m(c) + (I_mirror m(c) + I_cancel) T

on the summing node, where G(q) is the front end's collected share at code 0,
interpolated in log q between the charges of the front-end run, m(c) is the
static gain of code c against code 0, I_mirror is the mirror's idle current,
I_cancel the cancel sink's (negative) and T the 187.5 ns from release to
sample. The idle current scales with the code and its cancel does not.

The sampled level V = v(top) - v(vhold) is a cubic in q_sum through the five
levels of the integrator run. Its constant term holds the reset and sampling
injection, its slope is 1/C_INT and its higher terms are the swing.

The converter keeps bit b, MSB first, when V plus the kept weights plus the
weight w_b lies at or below the comparator's offset. Weights scale with vref.
The INL is taken from the code transitions of a noise-free conversion over
1 to 100 p.e. (0.16 to 16 pC, 40 000 charges), as the worst distance of the
transitions from their least-squares line. vref is trimmed at each corner to
the middle of the range that converts 16 pC to code 1000.

2. Parameters
=============

Every parameter comes from ngspice runs that the model bench makes at the
corner, in its own folder, from the kit models and cells that signoff gives
it. The conveyor and gain mirror are their extracted layouts, every other
block its schematic. The runs are listed below.

.. list-table::
   :header-rows: 1
   :widths: 22 40 38

   * - Run
     - Circuit
     - Parameters
   * - ``model_front_end``
     - reference, conveyor and gain mirror into a virtual ground at 5/9 VDD,
       30 pF anode, 5 ns pulses of 0.16 to 16 pC, then operating points
     - G(q) at eight charges, I_mirror, I_cancel, m(c) from the four code
       bits at 0.3 mA
   * - ``model_back_end``
     - reference, integrator and converter (DAC and comparator) with the
       control levels of the logic's cycle through kit buffers, 5 ns pulses
       of 0 to 1 pC at the summing node
     - the five sampled levels, the ten bit weights at vref 0.712 V
   * - ``model_comparator``
     - comparator alone, strobed at 32 MHz, inp ramped through inn at 0.1 mV
       a strobe, 4.9 pF on each input
     - offset, integration time, input pair gm
   * - ``model_noise``
     - the circuits of the noise bench, .noise at 5 points a decade
     - front-end and integrator noise charge at the anode
   * - ``model_channel``
     - the whole channel (``benches/channel.spice``) converting 8 pC at
       unity gain, vref 0.712 V
     - the transistor code of the agreement figure

The comparator's noise cannot be taken from .noise, because at the balanced
operating point of the evaluating latch the input pair sits in triode. It is
the input pair's thermal noise, 2 x 4kT/gm, averaged over the integration
time (strobe to p falling by a quarter of the supply). The front-end and
integrator noise follow the noise bench's weighting.

3. Figures
==========

The figures below come from ``signoff sim signoff/pipscint.toml model
--corner CORNER``, one run a corner, on commit ba28525. The model code is
that of 8 pC at the transistor run's vref (0.712 V). CPU time is that of the
command and its ngspice runs, as the bench prints it (cpu_s), the layout
extraction left out.

.. list-table::
   :header-rows: 1

   * - Corner
     - inl_lsb
     - agree_lsb
     - Model code
     - Transistor code
     - Trimmed vref (V)
     - G at 0.16 pC
     - CPU (s)
   * - tt
     - 1.26
     - 1
     - 513
     - 512
     - 0.7122
     - 0.840
     - 152
   * - ss_cold
     - 2.99
     - 2
     - 448
     - 446
     - 0.6247
     - 0.761
     - 174
   * - ss_hot
     - 1.86
     - 3
     - 458
     - 455
     - 0.6321
     - 0.751
     - 176
   * - ff_cold
     - 0.87
     - 2
     - 582
     - 584
     - 0.8103
     - 0.917
     - 281
   * - ff_hot
     - 1.72
     - 3
     - 596
     - 599
     - 0.8185
     - 0.881
     - 269

The INL misses the specification's 1.5 LSB at ss_cold, ss_hot and ff_hot.
Its cause is the front end at small charges: into a virtual ground it
collects only 75 to 92 % of a 0.16 pC pulse within the window, against 98 to
99 % at 8 pC, because the mirror's small-signal tail outlasts the window. The
loss grows to several codes by 5 p.e. and falls back above 4 pC, so it bends
the transfer at its low end. The agreement misses 2 LSB at ss_hot and ff_hot
by one code.

The noise figures at tt are 2.76 fC at the anode from the front end and
2.38 fC from the integrator samples (3.64 fC together, before quantization),
and 72 uV rms at the comparator input, 0.25 LSB of code noise in all.

4. What the model leaves out
============================

The front end is simulated into a fixed summing node and the integrator is
fed by bench pulses, so their interaction on the real summing node is not
modelled. At ff_hot the channel's sampled level for 8 pC was -0.39966 V in a
copy of ``model_channel`` that saved the top plate and vhold, within 0.1 LSB
of the model's -0.39973 V, so this part is small there.

The conversion is modelled with static bit weights and an offset taken with
equal bench capacitances on both comparator inputs. The channel's codes are
higher than the model's at ff and lower at ss while its sampled level agrees,
so the converter on transistors departs from its static weights and offset
by a few codes, in a way that follows the MIM corner. At ff_hot the channel's
zero-charge code was 44 (``conv8``) against the model's 42. Weights taken
while the comparator strobed gave agreements of 3, 3, 4, 2 and 1 LSB at tt,
ss_cold, ss_hot, ff_cold and ff_hot, and were left out because the strobe
decisions moved their baseline by up to 0.1 mV.

Mismatch is not simulated at the corners. The mismatch run of the model
(``make model-mismatch``) draws the DAC units with the kit's MIM matching of
0.47 % for 1 um2 and takes three sigmas from the project's mismatch records:
the mirror unit (1.64 %, from the unity-gain spread of 0.69 % in the
30-sample gain-step run), the idle current (18.6 nA, 30-sample front-end
pedestal run) and the comparator offset (1.05 mV, its 20-sample run).

5. Planted fault
================

The fault ``tests/faults/dac_bit7_long.patch`` draws the 64 unit capacitors
of DAC bit 7 at 2 x 2.2 um. It is a [[fault]] of ``signoff/pipscint.toml``
that must fail the inl row. Applied to a copy of commit ba28525 and run with
``signoff sim signoff/pipscint.toml model --corner tt``, it gave inl_lsb of
8.30 (1.26 without it) and agree_lsb of 1 (model 519, transistors 518), so
the model follows the faulty DAC as the transistors do. It was not run at the
other corners, where the row already fails at ss_cold, ss_hot and ff_hot.
