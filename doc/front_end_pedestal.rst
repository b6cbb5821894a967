.. ----------------------------------------------------------------------------
..  front_end_pedestal.rst   mismatch record of the front end's pedestal
.. ----------------------------------------------------------------------------

============================
Front-end pedestal mismatch
============================

1. Run
======

The conveyor and gain mirror at gain code 0 were simulated into a virtual
ground at the summing level, with the reference replaced by two 10 uA bench
sources (``benches/fe_pedestal.sp``). The net no-signal current into the
summing node, cancel included, is integrated over the 187.5 ns window and
counted in codes of 16.2 fC at the anode. The run was
``signoff sim signoff/pipscint.toml fe_pedestal --corner tt --samples 30``
on the schematic, 30 fixed-seed mismatch samples at tt.

2. Result
=========

The figures of the 30 samples are given below.

=================  ========  =====
Figure             Value     Unit
=================  ========  =====
idle current mean  145       nA
pedestal mean      26.9      LSB
pedestal sigma     3.43      LSB
pedestal range     19.2-34.3 LSB
=================  ========  =====

The plan's budget for the front end's share of the pedestal spread is 2.0 LSB
(I_B - I_P) plus 0.5 LSB (mirror ratio), so this first cut is over it, while
the whole channel's spread (``pedestal``, 30 samples) is 4.05 LSB against the
specification's 5 LSB. The mean sits above the plan's code 16 because I_P
leaves saturation at idle with x near 1.54 V, which raises the idle current
from the intended 86 nA to 145 nA.
