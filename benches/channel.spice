* ----------------------------------------------------------------------------
*  channel.spice   whole-channel bench fixture
* ----------------------------------------------------------------------------
*
* The deck sets vref_v and cdet, drives en, rst_n, trig and g3..g0, and pulls
* the anode pulse out of node anode.

.include benches/fixture.spice

* Clock, rising through vdd/2 at 10.25 ns + n x 31.25 ns
*
* A sine squared by a tanh gives 0.4 ns edges with no corners. Each corner of
* a pulse source restarts the time step, and the kit buffer that squared the
* sine took a fifth of the idle channel's run time.
*
* Each deck but channel_history sets xtrtol = 3 before tran. XSPICE otherwise
* lowers trtol to 1 in any deck with A devices. With 3, conv8 at ss_cold and
* one pedestal run at tt gave the codes of trtol 1 in half the time points;
* with 7 the pedestal moved by 7 codes. channel_history keeps 1, because 2
* and 3 moved its codes by 2 LSB at one corner or another. The step limit
* stays at 2 ns, because 5 ns moved conv8's zero-charge code at ss_cold by 4.
vclk clk_sine 0 sin({vdd/2} {vdd/2} {1/period} 0 0 {-360 * 10.25n / period})
bclk clk 0 v = {vdd/2} * (1 + tanh(25 * (v(clk_sine) - {vdd/2}) / {vdd/2}))

* Detector capacitance beside the anode
cdet anode 0 {cdet}

xdut anode vref clk rst_n en trig g3 g2 g1 g0
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 valid ready VDD 0 pipscint
