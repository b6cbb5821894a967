# First conversion after a gain change reads low

`make gain-change` at tt (the gain_change bench, commit 809e7fc) changed the
gain code from 0 to 15 2.5 cycles before the trigger was sampled. The first
conversion at code 15 read 616 and the next 658, 42 LSB apart, while the
change back to code 0 read 519 against 521.

The gate switches of the newly connected units (up to 8 units of 12/0.75) charge
their gates from the unit gate line g, which the level shift holds with a 2 uA
bias and CC. The line takes longer than the two cycles that the interface gives
to recover, so part of the first window's charge is lost to it. Either the gain
code must be applied earlier (a longer set-up time before trig in the
interface) or the switched gates must be precharged from a low-impedance copy of
g. No fix was made yet.
