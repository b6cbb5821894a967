* ----------------------------------------------------------------------------
*  channel.spice   whole-channel bench fixture
* ----------------------------------------------------------------------------
*
* The deck sets vref_v and cdet, drives en, rst_n, trig and g3..g0, and pulls
* the anode pulse out of node anode.

.include benches/fixture.spice

* Clock, edges at 10 ns + n x 31.25 ns
vclk clk_source 0 pulse(0 {vdd} 10n 0.5n 0.5n {period/2 - 0.5n} {period})
xclk_driver clk_source 0 0 VDD_BENCH VDD_BENCH clk sky130_fd_sc_hd__buf_4

* Detector capacitance beside the anode
cdet anode 0 {cdet}

xdut anode vref clk rst_n en trig g3 g2 g1 g0
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 valid ready VDD 0 pipscint
