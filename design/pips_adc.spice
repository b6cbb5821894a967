* ----------------------------------------------------------------------------
*  pips_adc.spice   SAR converter: DAC, comparator and strobe
* ----------------------------------------------------------------------------

.subckt pips_adc VDD VSS in vhold vref track rst hold en compare clk d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 cmp

* DAC, top plate sampled from in
xdac     VDD VSS in top sample d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 vref pips_dac

* ============================================================================
*  Sampling window and rest level
* ============================================================================
* The top plates follow in only while track is high inside the window
* (cycles 4 and 5), and rest at 5/9 VDD while hold is high. Tracking in
* reset, they were reconnected to in at the end of each conversion with the
* last sample on them, and the integrator's reset loop was still recovering
* from that charge at the next window three cycles later (back_end_history).
* Left floating instead, they kept the last sample until cycle 4, so the kick
* into the integrating loop there still depended on the last code.

* Four inverters hold the window shut past the trigger edge, where track
* falls as rst does.
xtrack_n track    VSS VSS VDD VDD track_n sky130_fd_sc_hd__inv_1
xrst_d1  rst      VSS VSS VDD VDD rst_d1  sky130_fd_sc_hd__inv_1
xrst_d2  rst_d1   VSS VSS VDD VDD rst_d2  sky130_fd_sc_hd__inv_1
xrst_d3  rst_d2   VSS VSS VDD VDD rst_d3  sky130_fd_sc_hd__inv_1
xrst_d4  rst_d3   VSS VSS VDD VDD rst_d4  sky130_fd_sc_hd__inv_1
xwindow  track_n rst rst_d4 VSS VSS VDD VDD window sky130_fd_sc_hd__nor3_1
xsample  window   VSS VSS VDD VDD sample  sky130_fd_sc_hd__buf_2

* rest switch, about 1 kohm at ss_cold
xhold_b  hold     VSS VSS VDD VDD hold_b  sky130_fd_sc_hd__inv_1
xhold_p  hold_b   VSS VSS VDD VDD hold_p  sky130_fd_sc_hd__inv_2
xrest_sw top hold_p rest VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Rest divider, 3.35 kohm units (60 uA, 7.4 kohm Thevenin). The top plates
* settle to 7 % of their last sample's distance within the three cycles
* before the next window.
xen_b    en       VSS VSS VDD VDD en_b    sky130_fd_sc_hd__inv_1
xhdr_r   top_r en_b VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=32 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
xrr1     top_r  r1     VSS sky130_fd_pr__res_high_po W=0.69 L=7
xrr2     r1     r2     VSS sky130_fd_pr__res_high_po W=0.69 L=7
xrr3     r2     r3     VSS sky130_fd_pr__res_high_po W=0.69 L=7
xrr4     r3     rest   VSS sky130_fd_pr__res_high_po W=0.69 L=7
xrr5     rest   r5     VSS sky130_fd_pr__res_high_po W=0.69 L=7
xrr6     r5     r6     VSS sky130_fd_pr__res_high_po W=0.69 L=7
xrr7     r6     r7     VSS sky130_fd_pr__res_high_po W=0.69 L=7
xrr8     r7     r8     VSS sky130_fd_pr__res_high_po W=0.69 L=7
xrr9     r8     VSS    VSS sky130_fd_pr__res_high_po W=0.69 L=7

* ============================================================================
*  Comparator and strobe
* ============================================================================

* comparator, top plate against the held start level
xcmp     VDD VSS top vhold strobe outp outn pips_comparator

* strobe = compare AND NOT clk, evaluates while clk is low
xclk_b   clk VSS VSS VDD VDD clk_b sky130_fd_sc_hd__inv_1
xstrobe  compare clk_b VSS VSS VDD VDD strobe sky130_fd_sc_hd__and2_2

* decision to the logic, and an equal load on outn
xcmp_buf outp VSS VSS VDD VDD cmp sky130_fd_sc_hd__buf_2
xoutn    outn VSS VSS VDD VDD outn_load sky130_fd_sc_hd__buf_2

* Kickback from the input pair is nearly common mode. This MIM raises the
* 4 pF hold node to the top plate's 4.9 pF, so both inputs move alike.
xbalance vhold VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1 m=1

.ends pips_adc
