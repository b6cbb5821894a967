* ----------------------------------------------------------------------------
*  fixture.spice   supplies, clock and reference of the channel benches
* ----------------------------------------------------------------------------

.include design/pips_integrator.spice
.include design/pips_adc.spice
.include design/pipscint.spice

.model pips_ctrl_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/pips_ctrl.vvp"]

.param period = 31.25n

* Supply
vdd VDD 0 {vdd}

* Clock source, edges at 10 ns + n x 31.25 ns. Its kit driver sits on the
* bench's own supply, so its current is not the channel's.
vdd_bench VDD_BENCH 0 {vdd}
vclk clk_source 0 pulse(0 {vdd} 10n 0.5n 0.5n {period/2 - 0.5n} {period})

* Reference voltage with its board decoupling
vref vref_source 0 {vref_v}
rref vref_source vref_board 10
cref vref_board 0 1n
rref_bond vref_board vref 2
