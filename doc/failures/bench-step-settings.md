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
28, as before). wake and wake_gain kept their pulse clock, trtol 1 and the
20 us pause, because no cheaper setting kept their figures, until the
control's operating point was mended (below).

## The control's operating point

d_cosim drives every control output low in the operating point, while the
control resets with int_rst, hold and track high. A deck that started from its
operating point (pedestal, channel_history) therefore began with the
integrator out of reset and the top plates off their track, a state the
control never has, and the first reset then set off a transient. This was the
cause of the failures above at the start of conv8 and channel_history, and of
the pedestal's dependence on real time before its window. The co-simulated
top now sends these three outputs inverted and design/pips_ctrl_cosim.spice
inverts them back, so the operating point is the control's reset state.
adc_static loads the co-simulated top through its own wrapper, which the
first commit of this change left without the inversion. In the clean-clone
CI run of commit d97e8a2 its codes then stuck at 1023, adc_linearity gave no
value at three corners (a division by a zero slope) and the planted fault
dac_bit8_half could not be judged. Its wrapper inverts the three outputs as
well since commit ef6ea87, and reads fit_lsb 0.486 at tt and 0.392 at
ff_cold (`signoff sim`).

With that, the channel benches (commit b71da05) take a sine squared by a
tanh for the clock in place of the kit buffer, hold the clock low through
idle stretches and while en is low, and used trtol 3, also in the wake
benches. The clean-clone CI run of commit d97e8a2 then missed two rows at
ff_cold, which the tt and ss_cold runs below had not shown, so the wake
benches went back to trtol 1. channel_history took 2 (last table) until the
clean-clone CI run of commit 0019881 read memory 2 LSB at ss_hot with it
(459 and 461), so it keeps trtol 1 as well. Each run below is `signoff sim` with the conveyor and the gain
mirror extracted; "old" is the deck of commit 10f0e8b.

| bench, corner | old | new |
|---|---|---|
| conv8, tt (zero, 8 pC) | 27, 514 | 27, 514 |
| conv8, ss_cold | 16, 447 | 16, 447 |
| pedestal, tt, no mismatch | 26 | 26 |
| pedestal, tt, samples 1 to 4 | 33, 26, 29, 30 | 25, 27, 25, 31 |
| channel_history, tt (8 pC idle, after 16 pC, late) | 517, 517, 510 | 518, 519, 510 |
| channel_history, ss_cold | 451, 451, 443 | 449, 449, 443 |

The pedestal samples and channel_history moved by more than 1 LSB, and the
operating point alone moved them. With the window at edge 160 in place of
62, samples 1 and 2 read 25 and 27 with either wrapper, so the old deck had
not settled by its window. channel_history with the old wrapper and every
other change read the old codes exactly at tt. Its figures at tt are now
arrival 9 and memory 1 LSB (7 and 0 before), and at ss_cold arrival 6 and
memory 0 (8 and 0).

The wake benches keep their sequence but convert three times after en rises
instead of four, and drop en in the fourth conversion. Their figures below
are first_err_lsb and wake_us, with the codes of the first woken
conversion, the first after en returns and the last settled one.

| bench, corner | old | new |
|---|---|---|
| wake, tt | 0, 2.38 us (513, 513, 514) | 0, 2.38 us (513, 513, 514) |
| wake, ss_cold | 0, 2.38 us (446, 446, 446) | 0, 2.38 us (446, 446, 447) |
| wake_gain, tt | 1, 2.38 us (622, 623, 623) | 1, 2.38 us (622, 623, 624) |
| wake_gain, ss_cold | 0, 2.38 us (501, 501, 501) | 1, 2.38 us (501, 502, 501) |

channel_history now keeps only the five windows its two rows read. The
three after them gave the zero-charge memory, which no row reads.

A step limit of 5 ns still moves the codes with the new operating point:
conv8 read 32 and 515 at tt and 18 and 448 at ss_cold, and pedestal samples
1 to 4 read 32, 31, 25 and 32. The limit stays at 2 ns.

The ff_cold runs below are `signoff sim` of copies of the decks of commit
d97e8a2 with trtol changed, and the old wake_gain deck of 10f0e8b with the
old wrapper for comparison, all with the mirror's rows facing alike.

| bench at ff_cold | trtol | codes | figures |
|---|---|---|---|
| channel_history | 3 (CI run) | 591, 593, 583 | memory 2, arrival 10 |
| channel_history | 2 | 591, 591, 583 | memory 0, arrival 8 |
| channel_history | 1 | 591, 591, 583 | memory 0, arrival 8 (kept) |
| wake_gain | 3 (CI run) | 728, 726, 727, 726, settled 726, 729, 727 | no figure, last two settled 2 LSB apart |
| wake_gain | 2 | 727, 728, 727, settled 726 | first_err 0, wake_us 3.57 |
| wake_gain | 1 | every code 727 | first_err 0, wake_us 2.38 (kept) |
| wake_gain, old deck | 1 | 727 and 728 | first_err 1, wake_us 2.38 |

At trtol 1 the wake benches take about 530 s a corner on a loaded machine,
against about 670 s for the old deck beside it, so the tanh clock, the
clock held low and the shorter sequence save a fifth of their cost.
