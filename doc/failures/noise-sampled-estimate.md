# Noise: sampled integrator noise taken at the wrong node and state

The first estimate of the integrator's sampled noise read 6.1 fC at the
anode (`noise` at tt), with 1.4, 0.8 and 0.8 fC of kT/C added by formula. It
had three faults.

1. It took the noise of out, not of the DAC top plates. The tracking switch
   and the 4.95 pF top plates filter the OTA's noise above about 100 MHz, so
   out read 173 uV rms where the top plates read 97 uV.
2. At the tracking operating point the floating booster gate (g12) settled
   to 0.05 V by leakage, where in the circuit it holds its reset value of
   0.51 V. M12 was off, so its noise and the 60 uA that it takes from the
   OTA's output at rest were missing.
3. The start sample, taken at release in the reset state, was counted as a
   second copy of the end sample with the weighting 2 (1 - cos 2 pi f T).
   The reset state has its own load and loop, and the C_INT and hold
   switches add their kT/C there.

The bench now runs the integrator twice more: tracking, with its noise taken
on the top plates and the booster gate held at its reset value by a
noiseless 100 Mohm, and in reset, with the start sample formed as
(noise gain) v(sum) - v(p) + v(vhold). The noise gain is measured by an ac
run in the tracking copy (1.46 at tt). The script pairs each device's two
densities as S_end + S_start - 2 sqrt(S_end S_start) cos(2 pi f T), so the
switches' kT/C comes out per device instead of by formula. At tt the
integrator then reads 4.53 fC in all, including the switches' kT/C, against
6.35 fC before, and qn_fc falls from 8.45 to 7.18 fC with the circuit
unchanged.

The booster gate is sampled at release and keeps that value through the
window, where the loop absorbs its effect as it did in reset, so the start
copy freezes it with a bench capacitor of 1 uF. What the reset loop does not
follow of the gate's noise at release is not counted.

The tracking and start copies first carried 0.5 pF on sum as an estimate of
the front end's drains there. A copy of the front end held at the summing
level measures 0.15 pF at tt, so the deck now sets that value with the top
level's 40 fF of wire on both copies. The noise gain fell from 1.47 to 1.26,
and the integrator from 2.78 to 2.50 fC. `ota_loop` carries 0.2 pF for the
same reason and keeps at least 84 deg.
