* ----------------------------------------------------------------------------
*  pips_ctrl_cosim.spice   conversion control in Icarus through d_cosim
* ----------------------------------------------------------------------------
*
* The ports are those of the synthesized netlist, build/cells/pips_ctrl.spice.
* VDD and VSS only set the output levels here.
*
* A deck that holds rst_n and en high from its operating point on starts long
* after enable: the co-simulated top (rtl/pips_ctrl_cosim.sv) then clocks the
* control through its wake count within the first nanosecond, on edges of its
* own that no analog node sees, and raises ready. Such a deck needs this file;
* the synthesized netlist counts its wake cycles on the deck's clock.

.model pips_ctrl_vvp   d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/pips_ctrl.vvp"]

* One threshold: a band between in_low and in_high gives Icarus an X step, so a
* clock edge would count twice (0 to X, then X to 1).
.model pips_to_logic   adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=50p fall_delay=50p
.model pips_from_logic dac_bridge out_low=0 out_high={vdd} t_rise=0.3n t_fall=0.3n
.model pips_not        d_inverter rise_delay=1p fall_delay=1p

.subckt pips_ctrl clk rst_n en trig gain3 gain2 gain1 gain0 wake5 wake4 wake3 wake2 wake1 wake0 cmp
+ int_rst hold track compare dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0
+ gain_code3 gain_code2 gain_code1 gain_code0 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
+ valid ready VDD VSS

abridge_in [clk rst_n en trig gain3 gain2 gain1 gain0 wake5 wake4 wake3 wake2 wake1 wake0 cmp]
+ [l_clk l_rst_n l_en l_trig l_g3 l_g2 l_g1 l_g0 l_w5 l_w4 l_w3 l_w2 l_w1 l_w0 l_cmp] pips_to_logic

actrl [l_clk l_rst_n l_en l_trig l_g3 l_g2 l_g1 l_g0 l_w5 l_w4 l_w3 l_w2 l_w1 l_w0 l_cmp]
+ [l_rst_b l_hold_b l_track_b l_compare l_d9 l_d8 l_d7 l_d6 l_d5 l_d4 l_d3 l_d2 l_d1 l_d0
+  l_gc3 l_gc2 l_gc1 l_gc0 l_c9 l_c8 l_c7 l_c6 l_c5 l_c4 l_c3 l_c2 l_c1 l_c0 l_valid l_ready] pips_ctrl_vvp

* Reset-high outputs, inverted in the co-simulated top
ainv_rst   l_rst_b   l_rst   pips_not
ainv_hold  l_hold_b  l_hold  pips_not
ainv_track l_track_b l_track pips_not

abridge_out [l_rst l_hold l_track l_compare l_d9 l_d8 l_d7 l_d6 l_d5 l_d4 l_d3 l_d2 l_d1 l_d0
+  l_gc3 l_gc2 l_gc1 l_gc0 l_c9 l_c8 l_c7 l_c6 l_c5 l_c4 l_c3 l_c2 l_c1 l_c0 l_valid l_ready]
+ [int_rst hold track compare dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0
+  gain_code3 gain_code2 gain_code1 gain_code0 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
+  valid ready] pips_from_logic

.ends pips_ctrl
