v {xschem version=3.4.5 file_version=1.2
* ----------------------------------------------------------------------------
*  pips_reference.sch   beta-multiplier bias reference with start-up
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {Drawn by design/draw/reference.py: edit the script, then make schematics} -400 -1000 0 0 0.3 0.3 {}
C {iopin.sym} 40 -250 0 1 {name=p1 lab=VDD}
C {iopin.sym} 40 -220 0 1 {name=p2 lab=VSS}
C {ipin.sym} 40 -190 0 1 {name=p3 lab=en}
C {opin.sym} 40 -160 0 0 {name=p4 lab=ib_fe}
C {opin.sym} 40 -130 0 0 {name=p5 lab=ib_mir}
C {opin.sym} 40 -100 0 0 {name=p6 lab=ib_ota}
C {opin.sym} 40 -70 0 0 {name=p7 lab=ib_int}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -300 0 0 {name=M1 L=2 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -330 0 1 {name=l_M1_S lab=VDD}
C {lab_pin.sym} 180 -300 0 0 {name=l_M1_G lab=pg}
C {lab_pin.sym} 220 -270 0 1 {name=l_M1_D lab=pg}
C {lab_pin.sym} 220 -300 0 1 {name=l_M1_B lab=VDD}
T {LVT, W/L 8/2: diode fits the 1.7 V stack at ss_cold} 260 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -300 0 0 {name=M2 L=2 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 -330 0 1 {name=l_M2_S lab=VDD}
C {lab_pin.sym} 480 -300 0 0 {name=l_M2_G lab=pg}
C {lab_pin.sym} 520 -270 0 1 {name=l_M2_D lab=ng}
C {lab_pin.sym} 520 -300 0 1 {name=l_M2_B lab=VDD}
T {matched to M1} 560 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -100 0 0 {name=M3[3:0] L=2 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -130 0 1 {name=l_M3_D lab=pg}
C {lab_pin.sym} 180 -100 0 0 {name=l_M3_G lab=ng}
C {lab_pin.sym} 220 -70 0 1 {name=l_M3_S lab=rs}
C {lab_pin.sym} 220 -100 0 1 {name=l_M3_B lab=VSS}
T {K = 4 units of M4, W/L 4/2 each} 260 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -100 0 0 {name=M4 L=2 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -130 0 1 {name=l_M4_D lab=ng}
C {lab_pin.sym} 480 -100 0 0 {name=l_M4_G lab=ng}
C {lab_pin.sym} 520 -70 0 1 {name=l_M4_S lab=VSS}
C {lab_pin.sym} 520 -100 0 1 {name=l_M4_B lab=VSS}
T {W/L 4/2: 10 uA in moderate inversion} 560 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 220 100 0 0 {name=R1 W=1.41 L=38 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 220 70 0 1 {name=l_R1_P lab=rs}
C {lab_pin.sym} 220 130 0 1 {name=l_R1_M lab=VSS}
C {lab_pin.sym} 200 100 0 0 {name=l_R1_B lab=VSS}
T {about 10 kohm: 10 uA at tt} 280 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -300 0 0 {name=M5 L=20 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -330 0 1 {name=l_M5_S lab=VDD}
C {lab_pin.sym} 780 -300 0 0 {name=l_M5_G lab=enb}
C {lab_pin.sym} 820 -270 0 1 {name=l_M5_D lab=su}
C {lab_pin.sym} 820 -300 0 1 {name=l_M5_B lab=VDD}
T {long pull-up, well under 1 uA} 860 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -100 0 0 {name=M6 L=2 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -130 0 1 {name=l_M6_D lab=su}
C {lab_pin.sym} 780 -100 0 0 {name=l_M6_G lab=ng}
C {lab_pin.sym} 820 -70 0 1 {name=l_M6_S lab=VSS}
C {lab_pin.sym} 820 -100 0 1 {name=l_M6_B lab=VSS}
T {copies the core current, pulls su low once running} 860 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -100 0 0 {name=M7 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -130 0 1 {name=l_M7_D lab=pg}
C {lab_pin.sym} 1080 -100 0 0 {name=l_M7_G lab=su}
C {lab_pin.sym} 1120 -70 0 1 {name=l_M7_S lab=VSS}
C {lab_pin.sym} 1120 -100 0 1 {name=l_M7_B lab=VSS}
T {injects into pg while the core is off} 1160 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 100 0 0 {name=M8 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 70 0 1 {name=l_M8_D lab=su}
C {lab_pin.sym} 1080 100 0 0 {name=l_M8_G lab=enb}
C {lab_pin.sym} 1120 130 0 1 {name=l_M8_S lab=VSS}
C {lab_pin.sym} 1120 100 0 1 {name=l_M8_B lab=VSS}
T {holds su low when disabled} 1160 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -300 0 0 {name=M9 L=0.5 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -330 0 1 {name=l_M9_S lab=VDD}
C {lab_pin.sym} 1380 -300 0 0 {name=l_M9_G lab=en}
C {lab_pin.sym} 1420 -270 0 1 {name=l_M9_D lab=pg}
C {lab_pin.sym} 1420 -300 0 1 {name=l_M9_B lab=VDD}
T {pg to VDD when disabled} 1460 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -100 0 0 {name=M10 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -130 0 1 {name=l_M10_D lab=ng}
C {lab_pin.sym} 1380 -100 0 0 {name=l_M10_G lab=enb}
C {lab_pin.sym} 1420 -70 0 1 {name=l_M10_S lab=VSS}
C {lab_pin.sym} 1420 -100 0 1 {name=l_M10_B lab=VSS}
T {ng to VSS when disabled} 1460 -60 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 1450 100 0 0 {name=x1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1410 100 0 0 {name=l_x1_A lab=en}
C {lab_pin.sym} 1490 100 0 1 {name=l_x1_Y lab=enb}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 400 0 0 {name=M11 L=2 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 370 0 1 {name=l_M11_S lab=VDD}
C {lab_pin.sym} 180 400 0 0 {name=l_M11_G lab=pg}
C {lab_pin.sym} 220 430 0 1 {name=l_M11_D lab=ib_fe}
C {lab_pin.sym} 220 400 0 1 {name=l_M11_B lab=VDD}
T {outputs matched to M1, 10 uA each} 260 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 400 0 0 {name=M12 L=2 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 370 0 1 {name=l_M12_S lab=VDD}
C {lab_pin.sym} 480 400 0 0 {name=l_M12_G lab=pg}
C {lab_pin.sym} 520 430 0 1 {name=l_M12_D lab=ib_mir}
C {lab_pin.sym} 520 400 0 1 {name=l_M12_B lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 400 0 0 {name=M13 L=2 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 370 0 1 {name=l_M13_S lab=VDD}
C {lab_pin.sym} 780 400 0 0 {name=l_M13_G lab=pg}
C {lab_pin.sym} 820 430 0 1 {name=l_M13_D lab=ib_ota}
C {lab_pin.sym} 820 400 0 1 {name=l_M13_B lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 400 0 0 {name=M14 L=2 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1120 370 0 1 {name=l_M14_S lab=VDD}
C {lab_pin.sym} 1080 400 0 0 {name=l_M14_G lab=pg}
C {lab_pin.sym} 1120 430 0 1 {name=l_M14_D lab=ib_int}
C {lab_pin.sym} 1120 400 0 1 {name=l_M14_B lab=VDD}
C {capa.sym} 1400 400 0 0 {name=C1 m=1 value=20f}
C {lab_pin.sym} 1400 370 0 1 {name=l_C1_p lab=pg}
C {lab_pin.sym} 1400 430 0 1 {name=l_C1_m lab=VSS}
T {wire-load estimate, pg to the outputs} 1460 440 0 0 0.2 0.2 {}
