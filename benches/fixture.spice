* ----------------------------------------------------------------------------
*  fixture.spice   supplies and reference of the channel benches
* ----------------------------------------------------------------------------

.include design/pips_integrator.spice
.include design/pips_adc.spice
.include design/pipscint.spice

.param period = 31.25n

* gmin 100 pS (default 1 pS) across the junctions: powered down at ss_hot the
* default left the operating point to gmin stepping, and the transient then
* stopped at 1.4 ns with "timestep too small" (conv8 with the 12/1.5 mirror
* units). 100 pS is 100 pA at 1 V against the 0.1 uA idle currents and 41 ms
* on the 4.1 pF hold capacitor; conv8's codes moved by a code at most. Summed
* over the junctions it adds to the supply current: sleep at ff_hot read
* 0.12 uA with it and 0.005 uA without, so the powered-down figure is high.
.option gmin=1e-10

* KLU with that gmin: wake at tt and wake_gain at ss_cold (the case that
* stopped with KLU and the default gmin) gave the same figures as the default
* solver (wake at tt in 356 s of transient time against 538 s); conv8 at
* ss_hot gave the same codes.
.option klu

* Supply
vdd VDD 0 {vdd}

* The clock's kit driver sits on the bench's own supply, so its current is
* not the channel's. The deck that includes this file draws the clock source.
vdd_bench VDD_BENCH 0 {vdd}

* Reference voltage with its board decoupling
vref vref_source 0 {vref_v}
rref vref_source vref_board 10
cref vref_board 0 1n
rref_bond vref_board vref 2
