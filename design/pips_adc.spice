* ----------------------------------------------------------------------------
*  pips_adc.spice   SAR converter: DAC, comparator and strobe
* ----------------------------------------------------------------------------

.subckt pips_adc VDD VSS in vhold vref track compare clk d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 cmp

* DAC, top plate sampled from in
xdac     VDD VSS in top track d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 vref pips_dac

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
