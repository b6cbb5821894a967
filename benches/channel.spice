* ----------------------------------------------------------------------------
*  channel.spice   whole-channel bench fixture
* ----------------------------------------------------------------------------
*
* The deck sets vref_v and cdet, drives en, rst_n, trig and g3..g0, and pulls
* the anode pulse out of node anode.

.include benches/fixture.spice

* Clock, rising through vdd/2 at 10.25 ns + n x 31.25 ns
*
* A sine drives the kit buffer, which squares it. Each corner of a pulse
* source restarts the time step, and its four corners a cycle cost more than
* the conversions themselves.
*
* Each deck sets xtrtol = 3 before tran. XSPICE otherwise lowers trtol to 1 in
* any deck with A devices. With 3, conv8 at ss_cold and one pedestal run at tt
* gave the codes of trtol 1 in half the time points; with 7 the pedestal moved
* by 7 codes. The step limit stays at 2 ns, because 5 ns moved conv8's
* zero-charge code at ss_cold by 4.
vclk clk_source 0 sin({vdd/2} {vdd/2} {1/period} 0 0 {-360 * 10.25n / period})
xclk_driver clk_source 0 0 VDD_BENCH VDD_BENCH clk sky130_fd_sc_hd__buf_4

* Detector capacitance beside the anode
cdet anode 0 {cdet}

xdut anode vref clk rst_n en trig g3 g2 g1 g0
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 valid ready VDD 0 pipscint
