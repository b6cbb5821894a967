# Over-range pulse pulls the anode below VSS and leaves the next code low

`make overrange` at tt (the overrange bench, commit 809e7fc) put 48 pC and then
160 pC into the anode, 5 ns each. The anode fell to -0.10 V after the 160 pC
pulse, so the clamp (MCL, W/L 2/0.5 from VDD, gate on the ib line) does not keep
it above the 0.2 V that the plan asks for, and the anode's junctions inject into
the substrate. The 8 pC conversion after either over-range pulse read 515
against 523 before them, 8 LSB low.

No fix was made yet. A clamp sized for 32 mA (a wider device, or one whose gate
is held a threshold above 0.2 V by its own diode) is the first thing to try,
then the recovery of the level shift and the integrator after a clipped
conversion.
