* ----------------------------------------------------------------------------
*  pipscint.spice   readout channel top level
* ----------------------------------------------------------------------------
*
* The deck that includes this file also includes pips_ctrl, the RTL in d_cosim
* (design/pips_ctrl_cosim.spice).

.subckt pipscint anode vref clk rst_n en trig g3 g2 g1 g0
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 valid ready VDD VSS

* ============================================================================
*  Front end and reference
* ============================================================================

xreference  VDD VSS en_a ib_fe ib_mir ib_ota ib_int pips_reference
xconveyor   VDD VSS anode x sum en_a ib_fe pips_conveyor
xmirror     VDD VSS x sum vsum gc3 gc2 gc1 gc0 en_a ib_mir pips_gain_mirror

* ============================================================================
*  Back end
* ============================================================================

xback_end clk rst_n en trig g3 g2 g1 g0 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
+ valid ready sum vsum vref ib_ota en_a gc3 gc2 gc1 gc0 VDD VSS pips_back_end

* Wire-load estimate
cw_x     x     VSS 60f

.ends pipscint

* ----------------------------------------------------------------------------
* The back end (control, its buffers, integrator and converter) is a
* subcircuit of its own, so a bench can drive sum without the front end.

.subckt pips_back_end clk rst_n en trig g3 g2 g1 g0 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
+ valid ready sum vsum vref ib_ota en_a gc3 gc2 gc1 gc0 VDD VSS

* ============================================================================
*  Enable, clock gate and wake count
* ============================================================================
* One static gate stops the clock powered down, so no flop sits on the free clock.

xen_buf    en VSS VSS VDD VDD en_a sky130_fd_sc_hd__buf_2
xclk_gate  clk en VSS VSS VDD VDD clk_g sky130_fd_sc_hd__and2_1
xclk_buf   clk_g VSS VSS VDD VDD clk_a sky130_fd_sc_hd__buf_2
xwake_tie  VSS VSS VDD VDD wake_hi wake_lo sky130_fd_sc_hd__conb_1

* ============================================================================
*  Conversion control
* ============================================================================
* Wake count 56 (111000): 1.75 us at 32 MHz. With 48 (the logic's default)
* the first window opened while x was still recovering from the anode's
* recharge: at gain code 15 and ss_cold the first conversion after en
* returned read 2 LSB high with the anode switch, 1 LSB with 56 (wake_gain).

xctrl clk_g rst_n en trig g3 g2 g1 g0 wake_hi wake_hi wake_hi wake_lo wake_lo wake_lo cmp
+ q_rst q_hold q_track q_compare q_d9 q_d8 q_d7 q_d6 q_d5 q_d4 q_d3 q_d2 q_d1 q_d0
+ q_gc3 q_gc2 q_gc1 q_gc0 code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 valid ready
+ VDD VSS pips_ctrl

* ============================================================================
*  Logic outputs into the analog blocks
* ============================================================================

xb_rst     q_rst     VSS VSS VDD VDD int_rst sky130_fd_sc_hd__buf_2
xb_hold    q_hold    VSS VSS VDD VDD hold    sky130_fd_sc_hd__buf_2
xb_track   q_track   VSS VSS VDD VDD track   sky130_fd_sc_hd__buf_2
xb_compare q_compare VSS VSS VDD VDD compare sky130_fd_sc_hd__buf_2
xb_d9      q_d9      VSS VSS VDD VDD d9      sky130_fd_sc_hd__buf_2
xb_d8      q_d8      VSS VSS VDD VDD d8      sky130_fd_sc_hd__buf_2
xb_d7      q_d7      VSS VSS VDD VDD d7      sky130_fd_sc_hd__buf_2
xb_d6      q_d6      VSS VSS VDD VDD d6      sky130_fd_sc_hd__buf_2
xb_d5      q_d5      VSS VSS VDD VDD d5      sky130_fd_sc_hd__buf_2
xb_d4      q_d4      VSS VSS VDD VDD d4      sky130_fd_sc_hd__buf_2
xb_d3      q_d3      VSS VSS VDD VDD d3      sky130_fd_sc_hd__buf_2
xb_d2      q_d2      VSS VSS VDD VDD d2      sky130_fd_sc_hd__buf_2
xb_d1      q_d1      VSS VSS VDD VDD d1      sky130_fd_sc_hd__buf_2
xb_d0      q_d0      VSS VSS VDD VDD d0      sky130_fd_sc_hd__buf_2
xb_gc3     q_gc3     VSS VSS VDD VDD gc3     sky130_fd_sc_hd__buf_2
xb_gc2     q_gc2     VSS VSS VDD VDD gc2     sky130_fd_sc_hd__buf_2
xb_gc1     q_gc1     VSS VSS VDD VDD gc1     sky130_fd_sc_hd__buf_2
xb_gc0     q_gc0     VSS VSS VDD VDD gc0     sky130_fd_sc_hd__buf_2

* ============================================================================
*  Analog blocks
* ============================================================================

xintegrator VDD VSS sum out vhold vsum int_rst hold en_a ib_ota pips_integrator
xadc        VDD VSS out vhold vref track int_rst hold en_a compare clk_a d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 cmp pips_adc

* Wire-load estimates
cw_sum   sum   VSS 40f
cw_out   out   VSS 60f
cw_vhold vhold VSS 40f
cw_vsum  vsum  VSS 40f

.ends pips_back_end
