* ----------------------------------------------------------------------------
*  pips_integrator.spice   gated integrator with offset-cancelling reset
* ----------------------------------------------------------------------------

.subckt pips_integrator VDD VSS sum out vhold vsum rst hold en ib
xloop VDD VSS sum out out vhold vsum rst hold en ib pips_integrator_loop
.ends pips_integrator

* The OTA output (drive) is a port of its own here, so the loop bench can break
* the loop at the OTA pin. Everything else sits on out.

.subckt pips_integrator_loop VDD VSS sum drive out vhold vsum rst hold en ib

* ============================================================================
*  OTA and integration capacitor
* ============================================================================

xota    VDD VSS vsum sum drive en ib pips_ota

* 1.5 pF, top plate on sum: 0.69 V full scale for 1.037 pC
xcint   sum p sky130_fd_pr__cap_mim_m3_1 W=27.2 L=27.2 MF=1

* Integrating with 1.5 pF alone leaves under 60 deg, so out always carries 0.75 pF.
xcload  out VSS sky130_fd_pr__cap_mim_m3_1 W=19 L=19 MF=1

* ============================================================================
*  Reset and integrate switches
* ============================================================================
* Reset closes out to sum and p to vstart. Integrate closes p to out. LVT pairs
* conduct at 1.0 V with a 1.7 V supply.

* S_fb, out to sum: 2 to 4 kohm, reset has at least 13 cycles to settle
xfb_n   out phr   sum    VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfb_p   out phr_b sum    VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* S_rp, p to vstart: 2 kohm, 3 ns into C_INT
xrp_n   p   phr   vstart VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrp_p   p   phr_b vstart VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* S_int carries the whole integrated current (up to 0.25 mA): 50 to 350 ohm
xint_n  p   phi   out    VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xint_p  p   phi_b out    VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=40 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74

* Reset load: 20 pF on out in reset only, through a switch as wide as S_int.
* The start level is sampled when S_fb opens, so the reset loop's bandwidth
* sets how much OTA noise the start sample carries. It opens with S_fb,
* before S_int closes, so the pulse never sees it.
xrl_n   out phr   rl     VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=20 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xrl_p   out phr_b rl     VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=40 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xcrl    rl  VSS sky130_fd_pr__cap_mim_m3_1 W=100 L=100 MF=1

* ============================================================================
*  Break-before-make from rst
* ============================================================================
* Each phase waits for the other's delayed copy, so S_fb and S_rp open before
* S_int closes, and S_int opens before they close again.

xinv_r  rst     VSS VSS VDD VDD rst_b sky130_fd_sc_hd__inv_1
xnor_r  rst_b phi_d VSS VSS VDD VDD phr sky130_fd_sc_hd__nor2_1
xnor_i  rst   phr_d VSS VSS VDD VDD phi sky130_fd_sc_hd__nor2_1
xinv_r1 phr     VSS VSS VDD VDD phr_b sky130_fd_sc_hd__inv_1
xinv_r2 phr_b   VSS VSS VDD VDD phr_d sky130_fd_sc_hd__inv_1
xinv_i1 phi     VSS VSS VDD VDD phi_b sky130_fd_sc_hd__inv_1
xinv_i2 phi_b   VSS VSS VDD VDD phi_d sky130_fd_sc_hd__inv_1

* ============================================================================
*  Start-level hold
* ============================================================================
* p and the hold capacitor sample vstart at the same edge, so a slow drift of
* vstart between conversions cancels. The hold switch (450 ohm into 4.1 pF)
* follows vstart with about the lag of S_rp into C_INT.

xinv_h1 hold    VSS VSS VDD VDD hold_b sky130_fd_sc_hd__inv_1
xinv_h2 hold_b  VSS VSS VDD VDD hold_p sky130_fd_sc_hd__inv_1
xh_n    vhold hold_p vstart VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xh_p    vhold hold_b vstart VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
* 4.1 pF: kT/C well under 0.1 LSB
xchold  vhold VSS sky130_fd_pr__cap_mim_m3_1 W=45 L=45 MF=1

* ============================================================================
*  vsum and vstart dividers
* ============================================================================
* vsum = 5/9 VDD from 3.35 kohm units (60 uA), vstart = 2/3 VDD from 21 kohm
* units (9.5 uA). Each chain has its own header: through a shared one the
* reset kick on vstart reached vsum and left 0.5 mV on the next conversion.

xinv_en en      VSS VSS VDD VDD en_b sky130_fd_sc_hd__inv_1

* headers: about 20 mV drop
xhdr_s  top_s en_b VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=32 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
xhdr_t  top_t en_b VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

xrs1    top_s  s1     VSS sky130_fd_pr__res_high_po W=0.69 L=7
xrs2    s1     s2     VSS sky130_fd_pr__res_high_po W=0.69 L=7
xrs3    s2     s3     VSS sky130_fd_pr__res_high_po W=0.69 L=7
xrs4    s3     vsum   VSS sky130_fd_pr__res_high_po W=0.69 L=7
xrs5    vsum   s5     VSS sky130_fd_pr__res_high_po W=0.69 L=7
xrs6    s5     s6     VSS sky130_fd_pr__res_high_po W=0.69 L=7
xrs7    s6     s7     VSS sky130_fd_pr__res_high_po W=0.69 L=7
xrs8    s7     s8     VSS sky130_fd_pr__res_high_po W=0.69 L=7
xrs9    s8     VSS    VSS sky130_fd_pr__res_high_po W=0.69 L=7

xrt1    top_t  t1     VSS sky130_fd_pr__res_high_po W=0.69 L=44
xrt2    t1     t2     VSS sky130_fd_pr__res_high_po W=0.69 L=44
xrt3    t2     vstart VSS sky130_fd_pr__res_high_po W=0.69 L=44
xrt4    vstart t4     VSS sky130_fd_pr__res_high_po W=0.69 L=44
xrt5    t4     t5     VSS sky130_fd_pr__res_high_po W=0.69 L=44
xrt6    t5     t6     VSS sky130_fd_pr__res_high_po W=0.69 L=44
xrt7    t6     t7     VSS sky130_fd_pr__res_high_po W=0.69 L=44
xrt8    t7     t8     VSS sky130_fd_pr__res_high_po W=0.69 L=44
xrt9    t8     VSS    VSS sky130_fd_pr__res_high_po W=0.69 L=44

* vsum feeds the OTA and the gain mirror, and its noise and drift reach out
* times the noise gain. 12 pF on 7.5 kohm keeps the 90 ns time constant of
* 6 pF on 15 kohm and halves its kT/C.
xcsum   vsum   VSS sky130_fd_pr__cap_mim_m3_1 W=77.5 L=77.5 MF=1

* 2 pF takes part of the reset kick off vstart
xcstart vstart VSS sky130_fd_pr__cap_mim_m3_1 W=31 L=31 MF=1

* ============================================================================
*  Sink booster
* ============================================================================
* The folded cascode alone lets sum rise well past 0.2 V on a full-scale pulse.
* M12's gate is sampled at its bias in reset and then follows sum through cff,
* so its current grows exponentially while sum is high. No resistor holds the
* gate during the window, which avoids a slow pole-zero pair.

* 0.65 pF against 0.1 pF of gate: 85 % of the rise on sum reaches M12
xcff    sum g12 sky130_fd_pr__cap_mim_m3_1 W=18 L=18 MF=1
* minimum switch, little injection into g12
xbst_sw g12 phr v12 VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* 60 uA at rest in weak inversion. The first 2 ns of a 5 ns pulse outrun the
* OTA, so the rest current sets how far sum rises (91 mV at 16 pC, against
* 140 mV with 30 uA). M13 cascodes it, so out keeps its output resistance.
xm12    d12 g12 VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.3 W=120 nf=12 ad=17.4 as=20.3 pd=123.48 ps=144.06
xm13    out vbc d12 VSS sky130_fd_pr__nfet_01v8_lvt L=0.3 W=120 nf=12 ad=17.4 as=20.3 pd=123.48 ps=144.06

* booster bias, 5 uA branches from ib. M12r is one twelfth of M12, vbc
* leaves M12 0.3 V of drain at rest.
xbn1    bp  ib  VSS VSS sky130_fd_pr__nfet_01v8     L=1   W=2  nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbp1    bp  bp  VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1   W=4  nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbp2    v12 bp  VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1   W=4  nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbp3    vbc bp  VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1   W=4  nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm12r   v12 v12 VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.3 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmbc    vbc vbc VSS VSS sky130_fd_pr__nfet_01v8_lvt L=2   W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* 2 pF filters the bias chain's noise on M13's gate
xcvbc   vbc VSS sky130_fd_pr__cap_mim_m3_1 W=32 L=32 MF=1

* booster off with en low
xoff_bp bp  en   VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff_v  v12 en_b VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff_c  vbc en_b VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ============================================================================
*  Balance source
* ============================================================================
* M14 returns M12's rest current to out, so the OTA's input pair idles
* balanced and the tail's and folding sources' noise cancels between its
* halves. Its gate is sampled with g12 and frozen through the window, so
* its bias noise cancels against the start level too.

* W/L 40/2 against 4/2, because xm12s sits at a higher drain voltage than
* M12r and copies 1.25 times its current. LVT for headroom at ss_cold. Its gm
* is about a third of one input device's.
xm14    out g14 VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2   W=40 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
xm14r   d14 d14 VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2   W=4  nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* copy of M12r, 5 uA
xm12s   d14 v12 VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.3 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* NMOS like the booster's switch: g14 sits within 1.3 V of VDD, where a PMOS
* switch is off at ss_cold
xbal_sw g14 phr   d14 VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* M14 off with en low. Powered down d14 rises to VDD, which the NMOS switch
* cannot pass, and M14 leaked 1.8 uA at ff_hot.
xoff_g  g14 en    VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ============================================================================
*  Wire loads (estimates)
* ============================================================================

cw_out  out    VSS 30f
cw_sum  sum    VSS 20f
cw_p    p      VSS 10f
cw_vst  vstart VSS 30f

.ends pips_integrator_loop
