* ----------------------------------------------------------------------------
*  fixture.spice   supplies and reference of the channel benches
* ----------------------------------------------------------------------------

.include design/pips_integrator.spice
.include design/pips_adc.spice
.include design/pipscint.spice

.model pips_ctrl_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/pips_ctrl.vvp"]

.param period = 31.25n

* KLU solves these transient runs about a fifth faster than the default
* sparse solver, with the same figures at tt. .noise decks keep the default.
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
