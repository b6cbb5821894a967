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

## Decks that start with the control ready (commit 4ad4684)

The decks that start at the operating point with en high (pedestal,
channel_history) still simulated the control's wake count: 56 cycles after
rst_n rose, about 60 of the pedestal's 80 cycles. The co-simulated top
(rtl/pips_ctrl_cosim.sv) now gives the control 64 edges of its own, 10 ps
apart, in the first nanosecond of a deck that holds rst_n and en high from
its operating point on, so that it is ready there, the state of a channel
long after enable. No analog node sees these edges. conv8 and conv6, which
woke the channel from sleep before their first window only because the old
operating point could not start them (above), now start so too. Every such
deck opens its first window at edge 8. The wake, power and sleep decks
still wake from sleep.

Each run below is `signoff sim` of commit 4ad4684 against the clean-clone CI
run of commit 3d7e439 ("old"), with the conveyor and the gain mirror
extracted. Data rows are the accepted time points of the run.

| bench, corner | old | new | data rows, old and new |
|---|---|---|---|
| pedestal, tt, 30 samples | sigma 2.59 LSB | sigma 2.69 LSB (samples 8 and 11 read 1 higher, 28 the same) | 1876 and 982 (sample 1, by hand) |
| channel_history, tt (8 pC idle, after 16 pC, late) | 517, 518, 511 | 517, 518, 511 | 9609 and 7830 |
| channel_history, ss_cold | 450, 449, 443 | 450, 449, 443 | |
| conv8, tt (zero, 8 pC) | 27, 515, -1.18 % | 26, 514, -1.18 % | 2775 and 1851 |
| conv8, ss_cold | 16, 447, -12.72 % | 16, 447, -12.72 % | |
| conv6, tt | 27, 219, 416, 612, 810, 1004; fit 1.92 LSB | 26, 220, 417, 612, 810, 1004; fit 1.38 LSB | 6232 and 5314 |

Sample 1 of the pedestal took 7366 Newton iterations against 13167, by hand
with signoff's start-up settings.

In the clean-clone CI run of commit bde6b37 the other corners moved by 1 LSB
at most against that of 3d7e439: zero-charge code 29 and 28 at ss_hot and
ff_cold (28 and 27), conv8's gain -13.33 % at ss_hot (-13.13 %), arrival
8 and memory 0 LSB at ff_hot (9 and 1).

## Time points at the edges of the windows that the wake decks read

In the clean-clone CI run of commit 321bef7 (the conveyor with M1 of W/L
120/0.5), wake_gain at tt gave no wake time: its seven codes read 620, 620,
619, 620, 619, 621 and 621, so the third woken conversion stood 2 LSB from the
settled one. The charge was the same in every window. A copy of that run
folder that printed the start level less the integrator output just before
cycle 6 read 415.07 to 415.55 mV (0.7 LSB), and the start level less the top
plates just after the sample read 416.71 to 417.82 mV. The difference
followed the time at which the sample edge fell, which moved between 189.77
and 190.64 ns after the window opened. The control sees the clock through an
adc_bridge, which acts only at the simulator's time points, so the edge fell
at whichever time point first passed the crossing, while the top plates still
moved by about 1 mV/ns.

With a source whose corners put a time point at cycles 0, 4 and 6 of each
window read (`vmark` in `benches/wake.spice`), the same copy read all seven
codes at 620, and the sample edge within 0.1 ns. A copy of the CI run folder
of commit e73d3e9 (M1 of W/L 40/0.5) read 624, 624, 624, 625, 625, 624, 624
without the corners and 624 seven times with them. `signoff sim` of wake and
wake_gain with the corners, at every corner:

| bench | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| wake, first_err_lsb and wake_us | 0, 2.38 | 1, 2.38 | 0, 2.38 | 0, 2.38 | 0, 2.38 |
| wake_gain, first_err_lsb and wake_us | 0, 2.38 | 1, 2.38 | 0, 2.38 | 0, 2.38 | 1, 2.38 |

The two benches took 2183 and 2132 s of user time for their five corners,
run side by side, against 2894 and 3343 s of elapsed time in the CI run. The
other whole-channel decks (pedestal, conv8, conv6, channel_history, power,
sleep) have no such corners, so their codes keep this sensitivity.

## Settings tried for the CPU budget that were not kept

Each is a hand run of a run folder of the clean-clone CI run of commit
3d7e439, with signoff's start-up settings, or a `signoff sim` where said.

- `.option bypass=1` (skip a device whose voltages moved less than the
  tolerances) in the channel fixture, `signoff sim` at commit 2cdc362: the
  pedestal's sample 1 ran in 60 % of the time but read 26 against 25;
  channel_history read 592, 592, 585 at ff_cold against 591, 591, 583, and
  461, 461, 455 at ss_hot against 460, 460, 453; wake_gain at tt read its
  third woken conversion at 630 against a settled 625, so no wake time was
  given.
- A step limit of 5 ns (10 ns) in the wake benches at trtol 1: wake_gain at
  ff_cold read every code 727 but one 726 (every code 727), in 8 % (11 %)
  fewer Newton iterations; wake_gain at tt read the conversion after en
  returned and the settled one after idle at 623 against 625. channel_history
  at ss_hot with 5 ns read its codes unchanged with 7 % fewer time points.
- The wake count on a clock 2, 4 or 8 times as fast for the pedestal: the
  same code, and about as many Newton iterations (11232 to 12348 against
  13167), since each fast edge cost as much as the slow cycle it replaced.
- The integration method gear on the pedestal: 23250 iterations against
  12650, with the same code.
- Newton limits (itl4 4 or 25) and looser abstol (1e-10) or vntol (1e-5):
  the same iterations within 6 %.
- A second transient in the same deck, with or without `reset`, for a
  settled reference from the operating point: d_cosim does not restart the
  control, which then never raised ready or valid.

## Cost of parallel runs

Eight copies of one pedestal run side by side took 59 to 67 s of user time
each, four copies 47 to 57 s, and one alone 41 s at one time and 55 s at
another on the same idle machine. signoff runs eight simulations at once, so
the CPU time of CI is about 1.5 times the sum of the runs' own, and varies
from run to run by a fifth or more on this machine.
