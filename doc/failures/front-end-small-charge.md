# Small charges settle after the sample

## 1. Cause

The small_charge bench puts the conveyor and the gain mirror into a virtual
ground at the summing level (as fe_gain does) and sends 1, 3, 10 and 30 p.e.
(0.16 pC each) in 5 ns, 40 ns after a window edge, then 8 pC at 10, 0 and
40 ns. Each window's charge at sum, less the idle charge of an equal window,
is compared at the anode with the line through zero and 8 pC at 10 ns. The
front end of commit 40eb59e gave the figures below (schematic, all five
corners, committed bench of dca2cc8).

| Corner  | Worst error (fC) | 1 p.e. collected | 8 pC at 40 ns against 10 ns (fC) | Tail at sum (ns) | g left (mV) | x left (mV) | Shift left (mV) | Anode left (mV) |
|---------|------------------|------------------|----------------------------------|------------------|-------------|-------------|-----------------|-----------------|
| tt      | -45.8 (10 p.e.)  | 0.862            | -21.9                            | 57.1             | -6.76       | -5.07       | +1.69           | +0.20           |
| ss_cold | -25.5 (3 p.e.)   | 0.907            | -17.1                            | 51.1             | -4.44       | -2.82       | +1.62           | +0.15           |
| ss_hot  | -85.6 (10 p.e.)  | 0.776            | -25.4                            | 58.4             | -5.96       | -5.45       | +0.51           | +0.11           |
| ff_cold | -20.9 (3 p.e.)   | 0.921            | -11.1                            | 49.2             | -4.62       | -1.17       | +3.45           | +0.20           |
| ff_hot  | -62.2 (10 p.e.)  | 0.828            | -20.7                            | 57.3             | -7.18       | -5.02       | +2.16           | +0.18           |

The tail and the "left" columns are read after 3 p.e., the time constant
from the sum current 100 and 187.5 ns after the edge, the voltages at the
sample. The tail sits on the units' gate g. x follows g through the level
shift MD/CC, which is left within 2 to 3 mV, and the conveyor's anode is back
within 0.2 mV, so neither the conveyor nor the shift's own recovery holds the
charge. The 96 input units idle at 4.7 uA (tt) in weak inversion with 85 uS
between them, against about 5 pF of unit gates plus x, and a small pulse
returns at that ratio. Late pulses also move 8 pC: 40 ns against 10 ns reads
11 to 25 fC low (0.7 to 1.6 codes), the front end's share of the code shift
seen at 40 ns in the whole channel.

A second, static cause showed once the tail was shortened. The mirror's ratio
falls as x drops towards vsum (channel-length modulation of the 12/1.5 units,
whose outputs sit at vsum), so the 8 pC point lies 0.2 to 0.5 % below 10 and
30 p.e. even 900 ns after the pulse. With the idle current doubled alone, 10
and 30 p.e. read 9 to 13 fC above the line at tt, ss_cold and ff_hot (a copy of
the bench with 1 ns steps, not committed).

## 2. Fix tried and taken back

The three changes below (commit 6e2eb3a) were run on the schematic and then
reverted, because the noise row read 4.48 fC at tt against 4 fC (front end
3.88 fC against 2.77 fC before). The cancel sinks sit in the mirror, so their
noise reaches sum beside the output units' own. Every other row stayed met.

| Change | Cell | Values |
|--------|------|--------|
| idle current through the input units 2.2 times | conveyor, mirror | I_P 29 units (58 uA), MS W 2.8 (2.8 uA), 8.8 uA nominal |
| source degeneration of the input units only | mirror | RSI, res_generic_po W 1 L 1.2 (58 ohm) in each of the 96 sources |
| cancel of the extra idle at sum for every gain code | mirror | MNC, MPC and MPCC feed 2 uA into 44 diode devices (MCD, W/L 0.42/4), 6 fixed sinks and 1, 2, 4, 8 sinks gated by the code bits |

The degeneration raises the units' gate drive by I R, so the ratio rises by
about gm R with current and offsets the fall from channel-length modulation.
Each sink takes 45 nA against 48 nA of extra idle a unit (every corner), so
the zero code can only rise. The idle current at sum with the cancel reads
110.8, 139.1, 154.7, 80.5 and 87.1 nA at code 0 (tt, ss_cold, ss_hot, ff_cold,
ff_hot) against 108.4, 135.9, 163.2, 77.8 and 88.8 nA before, and 858 nA at
code 15 at tt against 850 nA.

## 3. Attempts

The row (7.8 fC) is not met at ss_hot and ff_cold. Every figure below is the
worst error of the committed bench at the corner named, on the schematic.

| Attempt | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---------|----|---------|--------|---------|--------|
| 1. input units at 2.2 times the idle, with degeneration and cancel (kept) | 2.4 | 1.8 | -18.5 | 11.3 | 5.7 |
| 2. as 1, MD 1200 um wide to lower x | | | -18.6 | 11.0 | |
| 3. as 2, with 8 uA more level-shift bias from a PMOS source at x beside the units (MS 10.8 uA) | 3.5 | | -31.1 | 8.9 | |

Attempt 1 ran on a scratch configuration with the netlists of 6e2eb3a, and
attempts 2 and 3 on netlist copies that were not committed. A level-shift bias
of 16 to 36 uA without more idle in the units (ideal sources at x and g) left
tt at 42 to 51 fC, because x rose and the small-signal gain fell.

At ss_hot the small-signal gain (1 kHz) is 0.969 against 0.886 before, because
I_P has only 0.29 V at x at 1.7 V and 85 C, and the tail is 39.5 ns. At
ff_cold the tail is 19 ns, but the level shift's slow mode overshoots, so 3
to 10 p.e. collect 1 to 1.5 % more by the sample than in the end. A lower x
takes M2's drain margin at the 3 mA peak, and more level-shift bias raises x,
so neither was pursued further. The gate drive whose bias is not mirrored is
the lever left.

## 4. Extracted front end

The row runs on the extracted conveyor and gain mirror in CI. There it reads
109.3, 68.8, 149.7, 59.5 and 131.2 fC at tt, ss_cold, ss_hot, ff_cold and
ff_hot (clean-clone CI run of commit e6dd1ab), more than on the schematic.

Both views hold the same devices with the same sizes, and the same idle
current (4.96 uA through the mirror, 108.4 nA at sum, g at 0.939 V and x at
1.459 V at tt). The extraction adds about 1.2 pF of wiring and junction
capacitance on x and g, so the tail at sum grows from 57.1 to 71.1 ns at tt,
and the charge left at the sample roughly doubles. Scratch copies of the tt
deck (not committed) with each cell in either view split the difference.

| Conveyor | Gain mirror | Worst error at tt (fC) |
|----------|-------------|------------------------|
| schematic | schematic | 45.8 |
| extracted | schematic | 60.4 |
| schematic | extracted | 91.4 |
| extracted | extracted | 109.3 |
| schematic | extracted devices, no capacitors | 52.8 |

The mirror's share is spread over its 60 separate MD fingers (twice the
schematic's drain area on x and gd, about 7 fC), x's capacitance to the
supplies (about 20 fC) and g's (about 19 fC). The conveyor's x adds about
15 fC. In the mirror's rows every drain faced the next unit's source, so x
coupled to VDD. The rows now face drain to drain or source to source
(`face_alike` in the layout scripts), which takes x from 222 to 118 fF to
VDD. The row then reads 103.9, 65.0, 144.6, 55.3 and 125.2 fC at the five
corners (signoff sim of the extracted cells with both cells' rows turned,
and 103.9 and 144.6 fC at tt and ss_hot with the mirror's rows alone). The
conveyor keeps its rows, because with them turned conv8 at ss_cold stopped
with "Timestep too small" at ib_fe, which was not traced.

Layout cannot close the row, since the schematic alone reads 45.8 fC at tt.
The circuit lever left is a gate drive whose bias is not mirrored.
