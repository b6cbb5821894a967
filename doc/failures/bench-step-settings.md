# Cheaper time steps that moved the channel's codes

CI took 245 CPU-minutes, so the whole-channel decks were run with cheaper
clock sources and time-step settings. The settings below moved a figure by
more than 1 LSB (1 % for a gain), or stopped the run, and were not kept. Every
run is `signoff sim` of a copy of the committed deck at commit 40eb59e with the
setting changed, with the conveyor and the gain mirror extracted and the other
blocks from their schematics. The old settings were a pulse clock, trtol 1
(XSPICE lowers it to 1 in any deck with A devices) and a 2 ns step limit.

## Results

The pedestal runs below have no mismatch (tt, window at edge 62). The codes
that the old settings gave are 26 for that pedestal, 16 and 449 for conv8 at
ss_cold, and first_err_lsb 1 for wake_gain at tt and at ss_cold.

| clock | trtol | step limit | bench, corner | result |
|---|---|---|---|---|
| sine | 3 | 2 ns | pedestal, tt | 26, in 1922 time points against 9341 (kept) |
| sine | 3 | 2 ns | conv8, ss_cold | 16 and 449 (kept) |
| sine | 3 | 5 ns | pedestal, tt | 26 without mismatch, but samples 1 to 9 read 22, 32, 29, 26, 20, 25, 32, 15 and 23 against 29, 28, 28, 30, 20, 26, 31, 21 and 31, and the 30 samples' sigma 5.41 against 3.75 LSB |
| sine | 3 | 5 ns | conv8, ss_cold | 20 and 451 |
| sine | 3 | 5 ns | wake, tt | first_err_lsb 2 and wake_us 4.16, against 1 and 2.38 |
| sine | 3 | 10 ns | pedestal, tt | 27 |
| sine | 7 | 2 ns | pedestal, tt | 33 |
| sine | 3 | 2 ns | wake_gain, tt and ss_cold | first_err_lsb 2 at both |
| sine | 2 | 2 ns | wake_gain, ss_cold | no wake_us (the fourth conversion 2 LSB from the settled 496) |
| sine | 2 | 2 ns, settled codes 5 us after en returns | wake_gain, ss_cold | no wake_us, as above |
| sine | 1 | 2 ns | wake_gain, tt and ss_cold | same figures as the old deck (first_err_lsb 0, wake_us 2.38), but 540 and 551 s, as long as the old deck |
| pulse | 3 | 2 ns | pedestal, tt | 25 |
| pulse | 3 | 2 ns | conv8, ss_cold | 15 and 450 |

Two changes of the stimulus failed as well.

- conv8 with en high from the start, so that the run begins at the operating
  point, stopped at ss_cold 1.19 ns into the run with "Timestep too small"
  (sine clock, trtol 3, 2 ns). conv8 still wakes the channel from sleep.
- channel_history, which starts at the operating point, stopped at ss_cold
  2.7 ns into the run with "Timestep too small" with trtol 3 (sine clock,
  2 ns, commit 33afaf3 with the setting added). It read the same codes as
  with trtol 1 within 1 LSB at tt and ran at the other corners, but it keeps
  trtol 1, about 320 s a corner against 200 s.
- adc_static with the sine clock and trtol 3, together with the converter
  whose top plates rest at 5/9 VDD, read fit_lsb 1.418 at ff_cold against its
  limit of 1 in the clean-clone CI run of commit e6dd1ab (0.43 to 0.60 at the
  other corners). With the pulse clock and trtol 1 again it reads 0.39 at
  ff_cold and 0.47 to 0.58 elsewhere (`signoff sim` at every corner, the next
  commit), so it keeps those settings.
- The pedestal with its wake count on a 4 ns clock, so that the window opened
  0.28 us after the start instead of 1.97 us, read 20 against 26. d_cosim
  holds the control's outputs low at the operating point (q_rst, q_hold and
  q_track read 0 V in the initial solution), so the integrator and the top
  plates start from their integrating state and settle after the reset. A code
  taken from the operating point depends on the real time before its window,
  not on the number of clock edges.

## Cause and what was kept

The cause was not traced. A sine has no corners, so only truncation error sets
the time step through the clock's edges, and a coarser trtol or step limit
resolves the edges that open the window and strobe the comparator less
finely. The pedestal's samples and the wake rows, which sit at their limit of
1 LSB, moved with settings that left conv8 unchanged.

The pedestal keeps the 2 ns step limit (samples 1 to 3 then read 29, 28 and
28, as before). wake and wake_gain keep their pulse clock, trtol 1 and the
20 us pause, because no cheaper setting kept their figures.
