v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
pips_reference.sch   beta-multiplier bias reference with start-up
------------------------------------------------------------} -400 -700 0 0 0.4 0.4 {}
C {iopin.sym} -360 -560 0 0 {name=p1 lab=VDD}
C {iopin.sym} -360 -530 0 0 {name=p2 lab=VSS}
C {ipin.sym} -360 -500 0 0 {name=p3 lab=en}
C {opin.sym} -360 -470 0 0 {name=p4 lab=ib_fe}
C {opin.sym} -360 -440 0 0 {name=p5 lab=ib_mir}
C {opin.sym} -360 -410 0 0 {name=p6 lab=ib_ota}
C {opin.sym} -360 -380 0 0 {name=p7 lab=ib_int}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -300 0 0 {name=M1 L=2 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -330 2 0 {name=l8 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 -300 0 0 {name=l9 sig_type=std_logic lab=pg}
C {lab_pin.sym} 220 -300 2 0 {name=l10 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 -270 2 0 {name=l11 sig_type=std_logic lab=pg}
T {LVT, W/L 8/2: diode fits the 1.7 V stack at ss_cold} 260 -260 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -300 0 0 {name=M2 L=2 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 -330 2 0 {name=l12 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 480 -300 0 0 {name=l13 sig_type=std_logic lab=pg}
C {lab_pin.sym} 520 -300 2 0 {name=l14 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 520 -270 2 0 {name=l15 sig_type=std_logic lab=ng}
T {matched to M1} 560 -260 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -100 0 0 {name=M3[3:0] L=2 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -130 2 0 {name=l16 sig_type=std_logic lab=pg}
C {lab_pin.sym} 180 -100 0 0 {name=l17 sig_type=std_logic lab=ng}
C {lab_pin.sym} 220 -100 2 0 {name=l18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 -70 2 0 {name=l19 sig_type=std_logic lab=rs}
T {K = 4 units of M4, W/L 4/2 each} 260 -60 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -100 0 0 {name=M4 L=2 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -130 2 0 {name=l20 sig_type=std_logic lab=ng}
C {lab_pin.sym} 480 -100 0 0 {name=l21 sig_type=std_logic lab=ng}
C {lab_pin.sym} 520 -100 2 0 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 -70 2 0 {name=l23 sig_type=std_logic lab=VSS}
T {W/L 4/2: 10 uA in moderate inversion} 560 -60 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 220 100 0 0 {name=R1 W=1.41 L=38 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 220 70 2 0 {name=l24 sig_type=std_logic lab=rs}
C {lab_pin.sym} 200 100 0 0 {name=l25 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 130 2 0 {name=l26 sig_type=std_logic lab=VSS}
T {about 10 kohm: 10 uA at tt} 280 140 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -300 0 0 {name=M5 L=20 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -330 2 0 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 780 -300 0 0 {name=l28 sig_type=std_logic lab=enb}
C {lab_pin.sym} 820 -300 2 0 {name=l29 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 -270 2 0 {name=l30 sig_type=std_logic lab=su}
T {long pull-up, well under 1 uA} 860 -260 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -100 0 0 {name=M6 L=2 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -130 2 0 {name=l31 sig_type=std_logic lab=su}
C {lab_pin.sym} 780 -100 0 0 {name=l32 sig_type=std_logic lab=ng}
C {lab_pin.sym} 820 -100 2 0 {name=l33 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 -70 2 0 {name=l34 sig_type=std_logic lab=VSS}
T {copies the core current, pulls su low once running} 860 -60 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -100 0 0 {name=M7 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -130 2 0 {name=l35 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1080 -100 0 0 {name=l36 sig_type=std_logic lab=su}
C {lab_pin.sym} 1120 -100 2 0 {name=l37 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1120 -70 2 0 {name=l38 sig_type=std_logic lab=VSS}
T {injects into pg while the core is off} 1160 -60 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 100 0 0 {name=M8 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 70 2 0 {name=l39 sig_type=std_logic lab=su}
C {lab_pin.sym} 1080 100 0 0 {name=l40 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1120 100 2 0 {name=l41 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1120 130 2 0 {name=l42 sig_type=std_logic lab=VSS}
T {holds su low when disabled} 1160 140 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -300 0 0 {name=M9 L=0.5 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -330 2 0 {name=l43 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1380 -300 0 0 {name=l44 sig_type=std_logic lab=en}
C {lab_pin.sym} 1420 -300 2 0 {name=l45 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 -270 2 0 {name=l46 sig_type=std_logic lab=pg}
T {pg to VDD when disabled} 1460 -260 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -100 0 0 {name=M10 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -130 2 0 {name=l47 sig_type=std_logic lab=ng}
C {lab_pin.sym} 1380 -100 0 0 {name=l48 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1420 -100 2 0 {name=l49 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 -70 2 0 {name=l50 sig_type=std_logic lab=VSS}
T {ng to VSS when disabled} 1460 -60 0 0 0.3 0.3 {}
C {sky130_stdcells/inv_1.sym} 1450 100 0 0 {name=x1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1410 100 0 0 {name=l51 sig_type=std_logic lab=en}
C {lab_pin.sym} 1490 100 2 0 {name=l52 sig_type=std_logic lab=enb}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 400 0 0 {name=M11 L=2 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 370 2 0 {name=l53 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 180 400 0 0 {name=l54 sig_type=std_logic lab=pgf}
C {lab_pin.sym} 220 400 2 0 {name=l55 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 430 2 0 {name=l56 sig_type=std_logic lab=ib_fe}
T {outputs matched to M1, 10 uA each; the front end's two on pgf} 260 440 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 400 0 0 {name=M12 L=2 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 370 2 0 {name=l57 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 480 400 0 0 {name=l58 sig_type=std_logic lab=pgf}
C {lab_pin.sym} 520 400 2 0 {name=l59 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 520 430 2 0 {name=l60 sig_type=std_logic lab=ib_mir}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 400 0 0 {name=M13 L=2 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 370 2 0 {name=l61 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 780 400 0 0 {name=l62 sig_type=std_logic lab=pg}
C {lab_pin.sym} 820 400 2 0 {name=l63 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 430 2 0 {name=l64 sig_type=std_logic lab=ib_ota}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 400 0 0 {name=M14 L=2 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1120 370 2 0 {name=l65 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1080 400 0 0 {name=l66 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1120 400 2 0 {name=l67 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1120 430 2 0 {name=l68 sig_type=std_logic lab=ib_int}
C {capa.sym} 1400 400 0 0 {name=C1 m=1 value=20f footprint=1206 device="wire load"}
C {lab_pin.sym} 1400 370 2 0 {name=l69 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1400 430 2 0 {name=l70 sig_type=std_logic lab=VSS}
T {wire-load estimate, pg to the outputs} 1460 440 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 1700 400 0 0 {name=RF1 W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1700 370 2 0 {name=l71 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1680 400 0 0 {name=l72 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1700 430 2 0 {name=l73 sig_type=std_logic lab=rf}
C {sky130_fd_pr/res_high_po.sym} 1700 600 0 0 {name=RF2 W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1700 570 2 0 {name=l74 sig_type=std_logic lab=rf}
C {lab_pin.sym} 1680 600 0 0 {name=l75 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1700 630 2 0 {name=l76 sig_type=std_logic lab=pgf}
T {RF1, RF2 with CF: 200 kHz pole on the front end's gate line, against the core's thermal noise in the window} 1760 640 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 400 0 0 {name=CF W=32 L=32 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1900 370 2 0 {name=l77 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1900 430 2 0 {name=l78 sig_type=std_logic lab=pgf}
T {2 pF to VDD: small enough for the core to charge in the bypass time} 1960 440 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 400 0 0 {name=MB1 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 370 2 0 {name=l79 sig_type=std_logic lab=pg}
C {lab_pin.sym} 2080 400 0 0 {name=l80 sig_type=std_logic lab=byp}
C {lab_pin.sym} 2120 400 2 0 {name=l81 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 430 2 0 {name=l82 sig_type=std_logic lab=pgf}
T {bypass of RF1, RF2: closed powered down and for about 0.55 us after en, so pgf wakes with pg} 2160 460 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 400 0 0 {name=MB2 L=0.35 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 370 2 0 {name=l83 sig_type=std_logic lab=pg}
C {lab_pin.sym} 2380 400 0 0 {name=l84 sig_type=std_logic lab=byp_b}
C {lab_pin.sym} 2420 400 2 0 {name=l85 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2420 430 2 0 {name=l86 sig_type=std_logic lab=pgf}
T {W 8 and 2: channel charges about equal near 1 V, so opening moves pgf little} 2460 500 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 1700 800 0 0 {name=RD W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1700 770 2 0 {name=l87 sig_type=std_logic lab=en}
C {lab_pin.sym} 1680 800 0 0 {name=l88 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1700 830 2 0 {name=l89 sig_type=std_logic lab=dly}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 800 0 0 {name=CD W=45 L=45 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1900 770 2 0 {name=l90 sig_type=std_logic lab=dly}
C {lab_pin.sym} 1900 830 2 0 {name=l91 sig_type=std_logic lab=VSS}
T {RD, CD: en delayed by about 0.8 us, past the core's start-up overshoot} 1760 860 0 0 0.3 0.3 {}
C {sky130_stdcells/inv_1.sym} 2100 800 0 0 {name=x2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 2060 800 0 0 {name=l92 sig_type=std_logic lab=dly}
C {lab_pin.sym} 2140 800 2 0 {name=l93 sig_type=std_logic lab=byp}
C {sky130_stdcells/inv_1.sym} 2400 800 0 0 {name=x3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 2360 800 0 0 {name=l94 sig_type=std_logic lab=byp}
C {lab_pin.sym} 2440 800 2 0 {name=l95 sig_type=std_logic lab=byp_b}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1000 0 0 {name=MD L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 970 2 0 {name=l96 sig_type=std_logic lab=dly}
C {lab_pin.sym} 2080 1000 0 0 {name=l97 sig_type=std_logic lab=enb}
C {lab_pin.sym} 2120 1000 2 0 {name=l98 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 1030 2 0 {name=l99 sig_type=std_logic lab=VSS}
T {empties CD as en falls, so a short drop of en still gets the whole bypass time} 2160 1040 0 0 0.3 0.3 {}
