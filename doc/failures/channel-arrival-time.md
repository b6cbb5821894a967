# 8 pC at 40 ns reads lower than at the window edge

The own row arrival_time compares 8 pC starting at the window edge with 8 pC
starting 40 ns later, both 20 cycles after 16 pC (`channel_history`). It
misses at tt and ss_cold, while conversion_memory is met at both.

## Split between front end and back end

`back_end_history` drives the summing node with Q/16 from an ideal source.
Its arrival figure (40 ns against 10 ns) reads -1 LSB at tt and ss_cold on
the first design (commit 6d24986) and -1 LSB at both with the converter
mended, which is within a code of quantization. A copy of that deck, not
committed, moved the ideal pulse's start through 0, 3, 6, 10, 20 and 40 ns
at tt and read 436, 524, 524, 524, 524 and 524. The back end loses only
what reaches the summing node within about 1.5 ns of the edge, before the
reset switch opens, and the front end delays its output past that.

A copy of `channel_history`, not committed, saved out and vhold at tt with
the converter's first mend (commit 30a5806). At E6, where the top plates
are sampled, out - vhold read -347.4 mV after the pulse at the edge and
-342.6 mV after the pulse at 40 ns (7 LSB). Over cycle 6 the later pulse
still fell 1.2 mV faster, so its charge is still arriving at the sample.
The error is the front end's tail left outside the window, which this
branch does not change (conveyor and gain mirror).

## Attempts

Each row below is `channel_history` on the schematic, conveyor and gain
mirror extracted, in LSB.

| design                                                  | commit  | tt | ss_cold |
|---------------------------------------------------------|---------|----|---------|
| first design                                            | 6d24986 | 7  | 5       |
| top plates track only in the window, rest at 4/9 VDD    | 30a5806 | 7  | 6       |
| rest at 5/9 VDD (kept)                                  | 5186a78 | 8  | 6       |

None of the three moves the figure by more than a code, because none acts
on the charge that arrives after the sample. The row stays on the pending
list until the front end's tail is shortened.

With the control's operating point mended and the gain mirror's rows facing
alike, the clean-clone CI run of commit 9ebbf68 reads 7, 6, 7, 8 and 8 LSB
at tt, ss_cold, ss_hot, ff_cold and ff_hot. The extracted front end's tail
is about a quarter longer than the schematic's (front-end-small-charge.md,
section 4), which is the likeliest part of what was not located below.

## What is not located

The front end alone does not explain the whole figure. `small_charge` puts
the conveyor and the gain mirror into a virtual ground and reads 8 pC at
40 ns 21.9 fC below 8 pC at 10 ns at tt and 17.1 fC at ss_cold (commit
dca2cc8, schematic), 1.4 and 1.1 codes. The channel loses 7 to 8 codes
between the same starts. The rest must come from the front end loaded by
the integrator rather than by an ideal source, or from the two blocks
together, and that case has not been run.

