# First conversion after en returns from a drop

The own row first_conversion_gain read 5 LSB at ss_cold (wake_gain, clean-clone
CI of commit 762a9d8): at gain code 15 the first conversion after en returned
from a 1 us drop read 505, against 500 for the settled conversion after idle,
while the first conversion after enable from sleep read 501. At unity gain
(wake) the same conversion read 1 LSB high, so the error scaled with the
mirror's output units: an idle-current error of the front end, not of the
converter.

## Cause

A copy of the wake_gain run deck at ss_cold (commit fddd276) saved every node
up to edge 240, and the node voltages 51 edges after each enable were
compared. x, the mirror input, was 17.6 mV lower at the window after the drop
(1.2875 V against 1.3051 V after sleep; about 1.309 V between conversions) and
still rising. The states differed at the start of each wake in the anode: after
sleep the operating point leaves C_DET at 0 V; after the 1 us drop it still
held 0.704 V. On the wake from 0.704 V the I_B sink came up before the loop
held the anode (M1, gated by the anode, held g2 at 0.15 V while vbp was still
0.1 V from its level), and pulled the anode down to 0.33 V by 0.6 us after en.
The loop then recharged it through M2, drawing the charge from x about 0.2 us
later than the recharge from 0 V after sleep (x fell to 0.97 V at 0.62 us
against 0.42 us), and x, which takes about 1 us to return from that fall, had
less time before the window opened.

## Attempts (copies of the wake_gain run deck at ss_cold, commit fddd276)

| attempt | change | after sleep | after the drop | first_err_lsb |
|---|---|---|---|---|
| 0 | none | 501 | 505 | 5 |
| 1 | anode switch to VSS powered down (NMOS 2/0.15, gate en_b) | 501 | 502 | 2 |
| 2 | wake count 56 instead of 48, no switch | 501 | 503 | 3 |
| 3 | anode switch and wake count 56 | 501 | 501 | 1 |

The settled codes were 500 after idle and 495 after a conversion in every run
(memory_lsb 5, channel-conversion-memory.md). Attempt 1 makes every wake start
from an empty C_DET, as after sleep; the 1 LSB left between the two wakes was
not traced (the integrator's start state, sum, vstart and the hold capacitor,
still differs after a drop). Attempt 2 gives x 0.25 us more, which is not enough after the
anode's 0.37 V excursion.

## Fix

Attempt 3 is kept: MAOFF in the conveyor's schematic and layout script, and the
wake count 56 in the channel's top level. It meets the row at its limit (1 LSB)
at ss_cold; the wake benches were moved to the later first window, and the
pedestal deck opens its window at edge 62. Costs: wake_us is 2.38 us instead
of 2.13 (limit 3 us, the plan's target 2.1 us), and the design no longer does
what the plan says of power-down, that the anode keeps its voltage on C_DET so
that the wake needs no recharge: every wake now recharges C_DET from 0 V.

Not simulated: a drop shorter than about 0.2 us, which leaves the anode part of
the way down (the switch empties 30 pF in about 30 ns, 50 pF in about 50 ns).
