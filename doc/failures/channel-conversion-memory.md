# Code depends on whether a conversion came just before

The wake bench at ss_cold (commit 809e7fc) converts the same 8 pC many times.
Conversions that follow idle read 451 and 452, while back-to-back conversions,
two idle cycles after the previous one, read 447 and 448. The channel therefore
remembers its previous conversion by about 4 LSB at ss_cold. The same bench at
tt on the first circuit showed no such step between its two settled codes.

The wake bench now compares each woken conversion with a settled one of the
same history and prints the difference as memory_lsb. The cause is not isolated
yet. The integrator's start level (vstart and the hold capacitor), which moves
with the reset kick of the previous conversion, is the first suspect, as in
integrator-shared-header.md.

With the 12/1.5 mirror units (commit 762a9d8), wake_gain at ss_cold and gain
code 15 reads 500 after idle and 495 after a conversion (memory_lsb 5), and the
first conversion after en returns from a drop reads 505, so the own row
first_conversion_gain misses with 5 LSB (clean-clone CI run of that commit;
the other corners read 0 or 1). That error had its own cause, the anode's
level at the return, and is mended (channel-wake-after-drop.md); the memory
stayed at 5 LSB in all four of its attempts. Its cause is still not isolated.

## Cause and fix

`back_end_history` (Q/16 from an ideal source into the summing node, back
end alone) showed the same memory without the front end, so it lies in the
back end. The converter's top plates were reconnected to the integrator in
reset at the end of each conversion, carrying the last sample, and the reset
loop was still recovering at the next window (adc-top-plate-reconnect.md).
They now track only inside the window and rest at 5/9 VDD outside it.

`channel_history` compared 8 pC 20 cycles after 16 pC with 8 pC after idle,
and zero after 16 pC with zero after idle. Its figures in LSB, on the
schematic with the conveyor and gain mirror extracted, are given below. From
commit 2bcc882 the bench keeps only the windows of its two rows, so it no
longer gives memory_zero_lsb. In the clean-clone CI run of commit 9ebbf68
memory_lsb reads 0 to 1 at every corner.

| figure           | design                  | commit  | tt | ss_cold |
|------------------|-------------------------|---------|----|---------|
| memory_lsb       | first design            | 6d24986 | 2  | 7       |
| memory_zero_lsb  | first design            | 6d24986 | -3 | -8      |
| memory_lsb       | top plates mended       | 5186a78 | 1  | 1       |
| memory_zero_lsb  | top plates mended       | 5186a78 | 0  | 0       |
