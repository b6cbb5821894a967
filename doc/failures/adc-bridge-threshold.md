# Conversion control stepped twice a clock cycle

The first tt run of adc_static (`signoff sim signoff/pipscint.toml adc_static --corner tt`)
returned code 207 for a level of 10 LSB and 1023 for every other level. The control
opened the tracking window two edges after the trigger instead of four and finished
the search in five cycles.

The cause was the input bridge of d_cosim. With `in_low = 0.3*vdd` and
`in_high = 0.7*vdd`, the clock passes through the unknown state on every edge, and
Icarus counts both 0-to-x and x-to-1 as rising edges, so every always_ff block ran
twice a cycle.

The bench now uses one threshold (`in_low = in_high = 0.5*vdd`). The rerun at tt gave
code 10 for the first level with the control in step with the clock. Every deck that
runs pips_ctrl through d_cosim needs the same bridge model.
