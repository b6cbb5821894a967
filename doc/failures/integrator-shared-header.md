# Integrator: conversion memory through the divider header

In the first cut the vsum and vstart dividers shared one PMOS header. At the
start of reset, p returns from the output level to vstart and dumps up to
1 pC into vstart. The header's resistance passed part of that kick to vsum,
which was still 0.5 mV low at the next window, so a 0.1 pC conversion that
followed a full-scale one read 0.53 mV (0.8 LSB) low. Shown by a run of
three conversions at tt with the DAC load, in a deck that was not committed.
The committed bench nearest to it is conv6 at tt, whose charges follow one
another.

Each divider now has its own header. The error after a full-scale conversion
is 0.10 mV (0.15 LSB) and is gone one conversion later. What is left follows
the OTA's offset in reset while vstart is still recovering.
