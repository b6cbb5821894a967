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

The figures of the 30 samples of the front end with 12/0.75 mirror units, the
600 um level-shift diode and the wake boosts are given below, beside those of
the first cut.

=================  =========  =========  =====
Figure             This cut   First cut  Unit
=================  =========  =========  =====
idle current mean  130.5      145        nA
idle current sigma 18.6       --         nA
pedestal mean      24.2       26.9       LSB
pedestal sigma     3.44       3.43       LSB
pedestal range     17.6-30.4  19.2-34.3  LSB
=================  =========  =========  =====

The spread did not move: it is set by I_B against I_P and by the cancel sink,
not by the mirror units, whose shorter length would show here first. The plan's
budget for the front end's share is 2.0 LSB (I_B - I_P) plus 0.5 LSB (mirror
ratio), so the front end is still over it, while the specification's limit of
5 LSB applies to the whole channel (``pedestal``, 30 samples, not rerun with
this cut). The mean sits above the plan's code 16 because x idles at 1.35 to
1.5 V, where I_P is close to the edge of saturation.
