# Integrator: balance source leaking powered down

`sleep` at ff_hot read 1.89 uA against 0.034 uA before the balance source
M14 was added. Powered down, the integrator is held in reset, so M14's
sampling switch is closed, but its diode node d14 rises to within 30 mV of
VDD with no current in xm12s. The NMOS switch cannot pass that voltage, so
M14's gate stopped at 1.59 V, and the LVT device, 40 um wide, conducted
1.83 uA from VDD through out and S_fb into the summing node. A copy of the
same bench with the devices' currents saved, not committed, showed it.

A minimum PMOS driven by en now pulls M14's gate to VDD while en is low, as
the booster's own off switches do. `sleep` at ff_hot reads 0.049 uA.
