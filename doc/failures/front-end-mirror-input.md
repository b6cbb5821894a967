# Mirror input: x not held at vsum

The plan holds x at vsum (1.0 V) with a regulated or level-shifted mirror
input. Unit sizing in SKY130 shows why a plain regulator is hard here: the
pfet_01v8 unit (W/L 8/1) needs 0.84 V of VSG at its idle 42 nA and 1.34 V at
31 uA (tt), 1.43 V at ss_cold, so the unit gate swings from about 0.95 V down
to 0.3 V, crossing x. A common-gate regulator (flipped voltage follower) has
no headroom on either side of x, and an amplifier driving the gate must move
2 to 3 pC of gate charge in a few nanoseconds. Taking that charge from a rail
on one edge and from x on the other leaves an error of about 6/96 of it at
the output, near 8 % of the 8 pC signal.

The first cut uses a level-shifted diode instead: x sits one NMOS VGS above
the unit gate (MD, biased at 2 uA), and a 10 pF MIM capacitor across MD holds
the shift during the pulse, so the gate charge goes to and from x as in a
plain diode mirror. x is then 1.54 V at idle and about 0.95 V at 1.6 mA
(tt). The costs are:

- I_P has only about 0.26 V at idle, so it leaves saturation slightly and the
  idle current into the virtual ground is 145 nA instead of about 60 nA.
- M2's drain is only 0.13 V above its source at the 16 pC peak at tt.
- In power-down the gate is pulled to VDD, and on wake-up the 10 pF
  capacitor must recharge through the 2 uA bias. By hand that takes about
  4 us, longer than the wake budget; it has not been simulated yet.
- vsum is not used, since x follows the unit gate.

fe_gain at tt meets the gain row (-0.14 % at 5 ns, +0.22 % at 10 ns).

The level shift stays in the second cut, with three changes: units of 12/0.75 (half the
gate charge), MD widened to 600 um so that x idles lower and I_P stays saturated, and
a wake boost with x pulled to VDD while powered down. The attempts at a regulated
input are recorded in front-end-regulated-input.md.
