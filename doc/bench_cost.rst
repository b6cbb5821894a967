.. ----------------------------------------------------------------------------
..  bench_cost.rst   time of each bench in one sign-off run
.. ----------------------------------------------------------------------------

=====================
pipscint bench costs
=====================

1. Sign-off run of commit bde6b37
=================================

The tables below come from the clean-clone CI run of commit bde6b37 on this
8-core machine (2026-12-24, signoff 1.6c), in which signoff ran eight
simulations at a time. They were made by ``doc/bench_cost.py`` in that
clone, from the project root::

    python3 doc/bench_cost.py build/signoff/pipscint
    python3 doc/bench_cost.py build/signoff/front_end

Each figure is a run's elapsed time in seconds, from its first command line to
its last file. The whole run took 9908 s of user and 176 s of system time
(168 CPU-minutes) and 24.8 minutes of wall time, against budgets of 100
CPU-minutes and 30 minutes. The planted faults' reruns (135 s of wall time)
and the builds are not in the tables.

Since the run of section 2, the pedestal, channel_history, conv8 and conv6
decks start with the control ready at the channel's operating point and open
their first window at edge 8 (``failures/bench-step-settings.md``). The
pedestal took 888 s against 1867, channel_history 1102 against 1442. The wake
decks did not change and took 2646 and 2517 s against 2962 and 2737, so this
run was about a tenth faster on the same work; they are now 54 % of the
table. Runs side by side cost more CPU time than alone: eight copies of one
pedestal run took 1.5 times the user time of one copy alone.

A second clean-clone CI run, of commit e9c03fc, which changes only text after
bde6b37, printed the same figures and took 11198 s of user and 191 s of system
time (190 CPU-minutes) and 27.8 minutes of wall time; its table sums to
10805 s against 9561 (pedestal 1089 s, wake 3126 and 2759 s).

Where the wake decks spend their time: a hand run of the wake_gain deck at
tt (commit 3d7e439, signoff's start-up settings, with up to two other runs beside it, time
stamps each microsecond) took about 305 s, of which 119 s for the wake from
sleep and the three woken conversions (0 to 4 us), 69 s for the drop of en
and the conversion after its return (4 to 8 us), 75 s for the 18 us pause
with the clock stopped, where the 2 ns step limit sets the time points, and
41 s for the three settled conversions. A settled reference taken from the
operating point in a run of its own would save most of the last two parts at
unity gain, but not at gain code 15: d_cosim's outputs are low at the
operating point, so the mirror would switch from code 0 to 15 at the start
and need its own settling time. The co-simulated top could send gain_code
XOR gain, which the wrapper XORs with the gain pins again, as it inverts
int_rst, hold and track, so that the operating point holds the gain code at
any gain. Neither was built; by the hand run above, together they would take
about a fifth off the wake decks (a settled run of 64 cycles, estimated at 45 s, in place of 116 s).

1.1 pipscint.toml
-----------------

===============  ===  =======  ======  =======  ======  ====  =====
bench            tt   ff_cold  ff_hot  ss_cold  ss_hot  runs  total
===============  ===  =======  ======  =======  ======  ====  =====
wake             529  602      536     534      445     5     2646
wake_gain        476  544      502     507      488     5     2517
channel_history  206  250      206     221      219     5     1102
pedestal         888                                    30    888
adc_static       70   82       74      64       62      5     351
conv8            68   77       62      76       66      5     348
conv_loop        68   67       73      61       75      15    344
small_charge     46   49       50      46       51      5     242
conv6            186                                    1     186
noise            167                                    1     167
power            147                                    1     147
fe_gain          25   27       26      23       20      5     121
flow             118                                    1     118
fe_full_scale    20   18       18      20       22      10    97
gain_codes       16   17       16      18       22      5     90
sleep                          76                       1     76
ref_start        9    9        10      8        9       5     46
ota_loop         9    7        7       8        8       5     38
mirror_loop      4    4        4       3        4       5     19
conv_zin         5    4        3       4        3       10    18
logic            0                                      1     0
===============  ===  =======  ======  =======  ======  ====  =====
total                                                   126   9561
===============  ===  =======  ======  =======  ======  ====  =====

1.2 front_end.toml
------------------

=======  ==  =======  ======  =======  ======  ====  =====
bench    tt  ff_cold  ff_hot  ss_cold  ss_hot  runs  total
=======  ==  =======  ======  =======  ======  ====  =====
fe_gain  24  23       27      21       21      5     116
=======  ==  =======  ======  =======  ======  ====  =====
total                                          5     116
=======  ==  =======  ======  =======  ======  ====  =====

2. Sign-off run of commit 9ebbf68
=================================

The tables below come from the clean-clone CI run of commit 9ebbf68 on this
8-core machine (2026-12-24, signoff 1.6c), in which signoff ran eight
simulations at a time. They were made by ``doc/bench_cost.py`` in that
clone, from the project root::

    python3 doc/bench_cost.py build/signoff/pipscint
    python3 doc/bench_cost.py build/signoff/front_end

Each figure is a run's elapsed time in seconds, from its first command line to
its last file. The whole run took 12386 s of user and 190 s of system time
(210 CPU-minutes) and 30.8 minutes of wall time, against budgets of 100
CPU-minutes and 30 minutes. The planted faults' reruns (143 s and 7 s) and
the builds are not in the tables.

The benches whose decks and cells did not change since the run of section 3
took 1.3 to 1.9 times as long in this run (conv_loop 420 s against 273,
ref_start 54 against 43, ota_loop 59 against 31), so the machine did the
same work more slowly, and the two runs compare only roughly. The decks that
changed are described in ``failures/bench-step-settings.md``. The wake decks
and channel_history run at trtol 1, since a coarser time step moved their
codes by 2 LSB at one corner or another.

2.1 pipscint.toml
-----------------

===============  ====  =======  ======  =======  ======  ====  =====
bench            tt    ff_cold  ff_hot  ss_cold  ss_hot  runs  total
===============  ====  =======  ======  =======  ======  ====  =====
wake             614   693      518     601      536     5     2962
wake_gain        561   628      528     522      497     5     2737
pedestal         1867                                    30    1867
channel_history  282   329      307     246      278     5     1442
adc_static       102   91       86      76       89      5     443
conv_loop        84    85       81      79       90      15    420
conv8            73    78       73      66       60      5     350
small_charge     62    62       49      61       73      5     307
power            211                                     1     211
noise            199                                     1     199
fe_gain          36    32       32      38       44      5     182
conv6            168                                     1     168
flow             137                                     1     137
fe_full_scale    24    28       27      19       22      10    120
gain_codes       16    23       19      16       23      5     96
sleep                           96                       1     96
ota_loop         10    12       14      10       14      5     59
ref_start        12    10       11      11       10      5     54
mirror_loop      5     5        5       4        4       5     23
conv_zin         4     4        4       4        4       10    20
logic            0                                       1     0
===============  ====  =======  ======  =======  ======  ====  =====
total                                                    126   11894
===============  ====  =======  ======  =======  ======  ====  =====

2.2 front_end.toml
------------------

=======  ==  =======  ======  =======  ======  ====  =====
bench    tt  ff_cold  ff_hot  ss_cold  ss_hot  runs  total
=======  ==  =======  ======  =======  ======  ====  =====
fe_gain  31  25       26      36       24      5     143
=======  ==  =======  ======  =======  ======  ====  =====
total                                          5     143
=======  ==  =======  ======  =======  ======  ====  =====

3. Sign-off run of commit e6dd1ab
=================================

The tables below come from the clean-clone CI run of commit e6dd1ab on this
8-core machine (2026-12-24, signoff 1.6c), in which signoff ran eight
simulations at a time. They were made by ``doc/bench_cost.py`` in that
clone, from the project root::

    python3 doc/bench_cost.py build/signoff/pipscint
    python3 doc/bench_cost.py build/signoff/front_end

Each figure is a run's elapsed time in seconds, from its first command line to
its last file, which equals its CPU time because every run had a core of its
own. The whole run took 11713 s of user and 175 s of system time (198
CPU-minutes) and 29.1 minutes of wall time, against the budget of 100
CPU-minutes. The planted faults' reruns (60 s and 5 s) and the builds are not
in the tables. In that run adc_static used a sine clock and trtol 3 and
missed its row at ff_cold, so it runs with a pulse clock and trtol 1 again
from the next commit (about 60 s a corner, ``failures/bench-step-settings.md``).

3.1 pipscint.toml
-----------------

===============  ====  =======  ======  =======  ======  ====  =====
bench            tt    ff_cold  ff_hot  ss_cold  ss_hot  runs  total
===============  ====  =======  ======  =======  ======  ====  =====
wake_gain        660   635      596     648      523     5     3061
wake             583   662      628     508      526     5     2907
channel_history  459   383      366     429      462     5     2099
pedestal         1473                                    30    1473
conv8            64    82       60      56       42      5     304
conv_loop        52    54       58      58       52      15    273
small_charge     48    47       48      43       49      5     234
adc_static       35    43       35      38       32      5     183
noise            169                                     1     169
power            134                                     1     134
flow             121                                     1     121
fe_full_scale    23    27       30      19       21      10    119
conv6            115                                     1     115
sleep                           106                      1     106
fe_gain          20    19       21      18       21      5     99
gain_codes       14    13       15      15       17      5     75
ref_start        8     8        9       8        10      5     43
ota_loop         6     7        6       7        6       5     31
mirror_loop      4     3        3       3        4       5     18
conv_zin         3     3        3       3        3       10    14
logic            0                                       1     0
===============  ====  =======  ======  =======  ======  ====  =====
total                                                    126   11579
===============  ====  =======  ======  =======  ======  ====  =====

3.2 front_end.toml
------------------

=======  ==  =======  ======  =======  ======  ====  =====
bench    tt  ff_cold  ff_hot  ss_cold  ss_hot  runs  total
=======  ==  =======  ======  =======  ======  ====  =====
fe_gain  19  18       18      18       21      5     95
=======  ==  =======  ======  =======  ======  ====  =====
total                                          5     95
=======  ==  =======  ======  =======  ======  ====  =====
