# First conversion after a gain change reads low

`make gain-change` at tt (the gain_change bench, commit 809e7fc) changed the
gain code from 0 to 15 2.5 cycles before the trigger was sampled. The first
conversion at code 15 read 616 and the next 658, 42 LSB apart, while the
change back to code 0 read 519 against 521.

The likely cause, not yet isolated by a run, is the gate line g: the newly
connected units (up to 15 units of 12/0.75) take their gate charge from g, which
the level shift holds with a 2 uA bias and CC, and g may take longer than the
two cycles that the interface gives to recover. Either the gain
code must be applied earlier (a longer set-up time before trig in the
interface) or the switched gates must be precharged from a low-impedance copy of
g. No fix was made yet.
