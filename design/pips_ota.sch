v {xschem version=3.4.5 file_version=1.2
* ----------------------------------------------------------------------------
*  pips_ota.sch   folded-cascode OTA of the gated integrator
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {Drawn by design/draw/ota.py: edit the script, then make schematics} -400 -1000 0 0 0.3 0.3 {}
C {iopin.sym} 40 -250 0 1 {name=p1 lab=VDD}
C {iopin.sym} 40 -220 0 1 {name=p2 lab=VSS}
C {ipin.sym} 40 -190 0 1 {name=p3 lab=inp}
C {ipin.sym} 40 -160 0 1 {name=p4 lab=inn}
C {opin.sym} 40 -130 0 0 {name=p5 lab=out}
C {ipin.sym} 40 -100 0 1 {name=p6 lab=en}
C {ipin.sym} 40 -70 0 1 {name=p7 lab=ib}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M20 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l_M20_D lab=ib}
C {lab_pin.sym} -20 300 0 0 {name=l_M20_G lab=ib}
C {lab_pin.sym} 20 330 0 1 {name=l_M20_S lab=VSS}
C {lab_pin.sym} 20 300 0 1 {name=l_M20_B lab=VSS}
T {ib diode, unit of the tail} 60 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=M21 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l_M21_D lab=vbp}
C {lab_pin.sym} -20 -100 0 0 {name=l_M21_G lab=ib}
C {lab_pin.sym} 20 -70 0 1 {name=l_M21_S lab=VSS}
C {lab_pin.sym} 20 -100 0 1 {name=l_M21_B lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -300 0 0 {name=M22 L=1 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l_M22_S lab=VDD}
C {lab_pin.sym} -20 -300 0 0 {name=l_M22_G lab=vbp}
C {lab_pin.sym} 20 -270 0 1 {name=l_M22_D lab=vbp}
C {lab_pin.sym} 20 -300 0 1 {name=l_M22_B lab=VDD}
T {W/L 1/1: fold nodes near VDD - 0.25 V} 60 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -100 0 0 {name=M23 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -130 0 1 {name=l_M23_D lab=pb}
C {lab_pin.sym} 280 -100 0 0 {name=l_M23_G lab=ib}
C {lab_pin.sym} 320 -70 0 1 {name=l_M23_S lab=VSS}
C {lab_pin.sym} 320 -100 0 1 {name=l_M23_B lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 -300 0 0 {name=M24 L=1 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -330 0 1 {name=l_M24_S lab=VDD}
C {lab_pin.sym} 280 -300 0 0 {name=l_M24_G lab=pb}
C {lab_pin.sym} 320 -270 0 1 {name=l_M24_D lab=pb}
C {lab_pin.sym} 320 -300 0 1 {name=l_M24_B lab=VDD}
T {one unit of M3, M4} 360 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -300 0 0 {name=M25 L=1 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -330 0 1 {name=l_M25_S lab=VDD}
C {lab_pin.sym} 580 -300 0 0 {name=l_M25_G lab=pb}
C {lab_pin.sym} 620 -270 0 1 {name=l_M25_D lab=vbn}
C {lab_pin.sym} 620 -300 0 1 {name=l_M25_B lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 -100 0 0 {name=M26 L=1.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -130 0 1 {name=l_M26_D lab=vbn}
C {lab_pin.sym} 580 -100 0 0 {name=l_M26_G lab=vbn}
C {lab_pin.sym} 620 -70 0 1 {name=l_M26_S lab=VSS}
C {lab_pin.sym} 620 -100 0 1 {name=l_M26_B lab=VSS}
T {weak diode: M7, M8 keep 0.25 V} 660 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 100 0 0 {name=M1 L=0.5 W=24 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 70 0 1 {name=l_M1_D lab=x1}
C {lab_pin.sym} 980 100 0 0 {name=l_M1_G lab=inp}
C {lab_pin.sym} 1020 130 0 1 {name=l_M1_S lab=tail}
C {lab_pin.sym} 1020 100 0 1 {name=l_M1_B lab=VSS}
T {LVT, 100 uA each: tail stays above 0.25 V at ss_cold} 1060 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 100 0 0 {name=M2 L=0.5 W=24 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 70 0 1 {name=l_M2_D lab=x2}
C {lab_pin.sym} 1380 100 0 0 {name=l_M2_G lab=inn}
C {lab_pin.sym} 1420 130 0 1 {name=l_M2_S lab=tail}
C {lab_pin.sym} 1420 100 0 1 {name=l_M2_B lab=VSS}
T {matched to M1} 1460 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=M0[19:0] L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=l_M0_D lab=tail}
C {lab_pin.sym} 1180 300 0 0 {name=l_M0_G lab=ib}
C {lab_pin.sym} 1220 330 0 1 {name=l_M0_S lab=VSS}
C {lab_pin.sym} 1220 300 0 1 {name=l_M0_B lab=VSS}
T {20 units, 200 uA at tt} 1260 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -300 0 0 {name=M3[20:0] L=1 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -330 0 1 {name=l_M3_S lab=VDD}
C {lab_pin.sym} 980 -300 0 0 {name=l_M3_G lab=pb}
C {lab_pin.sym} 1020 -270 0 1 {name=l_M3_D lab=x1}
C {lab_pin.sym} 1020 -300 0 1 {name=l_M3_B lab=VDD}
T {21 units, 210 uA: full tail current can fold} 1060 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -300 0 0 {name=M4[20:0] L=1 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -330 0 1 {name=l_M4_S lab=VDD}
C {lab_pin.sym} 1380 -300 0 0 {name=l_M4_G lab=pb}
C {lab_pin.sym} 1420 -270 0 1 {name=l_M4_D lab=x2}
C {lab_pin.sym} 1420 -300 0 1 {name=l_M4_B lab=VDD}
T {regular PMOS, L 1 for output resistance} 1460 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -120 0 0 {name=M5 L=1 W=60 nf=6 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 -150 0 1 {name=l_M5_S lab=x1}
C {lab_pin.sym} 980 -120 0 0 {name=l_M5_G lab=vbp}
C {lab_pin.sym} 1020 -90 0 1 {name=l_M5_D lab=y1}
C {lab_pin.sym} 1020 -120 0 1 {name=l_M5_B lab=VDD}
T {LVT cascodes, carry up to 210 uA} 1060 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -120 0 0 {name=M6 L=1 W=60 nf=6 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 -150 0 1 {name=l_M6_S lab=x2}
C {lab_pin.sym} 1380 -120 0 0 {name=l_M6_G lab=vbp}
C {lab_pin.sym} 1420 -90 0 1 {name=l_M6_D lab=out}
C {lab_pin.sym} 1420 -120 0 1 {name=l_M6_B lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 500 0 0 {name=M9 L=0.5 W=20 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 470 0 1 {name=l_M9_D lab=y1}
C {lab_pin.sym} 980 500 0 0 {name=l_M9_G lab=vbn}
C {lab_pin.sym} 1020 530 0 1 {name=l_M9_S lab=z1}
C {lab_pin.sym} 1020 500 0 1 {name=l_M9_B lab=VSS}
T {wide-swing cascode mirror} 1060 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 500 0 0 {name=M10 L=0.5 W=20 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 470 0 1 {name=l_M10_D lab=out}
C {lab_pin.sym} 1380 500 0 0 {name=l_M10_G lab=vbn}
C {lab_pin.sym} 1420 530 0 1 {name=l_M10_S lab=z2}
C {lab_pin.sym} 1420 500 0 1 {name=l_M10_B lab=VSS}
T {output reaches 0.4 V} 1460 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 700 0 0 {name=M7 L=1 W=16 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 670 0 1 {name=l_M7_D lab=z1}
C {lab_pin.sym} 980 700 0 0 {name=l_M7_G lab=y1}
C {lab_pin.sym} 1020 730 0 1 {name=l_M7_S lab=VSS}
C {lab_pin.sym} 1020 700 0 1 {name=l_M7_B lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 700 0 0 {name=M8 L=1 W=16 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 670 0 1 {name=l_M8_D lab=z2}
C {lab_pin.sym} 1380 700 0 0 {name=l_M8_G lab=y1}
C {lab_pin.sym} 1420 730 0 1 {name=l_M8_S lab=VSS}
C {lab_pin.sym} 1420 700 0 1 {name=l_M8_B lab=VSS}
C {sky130_stdcells/inv_1.sym} 2000 100 0 0 {name=x1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1960 100 0 0 {name=l_x1_A lab=en}
C {lab_pin.sym} 2040 100 0 1 {name=l_x1_Y lab=en_b}
C {sky130_fd_pr/nfet_01v8.sym} 1800 300 0 0 {name=M30 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 270 0 1 {name=l_M30_D lab=ib}
C {lab_pin.sym} 1780 300 0 0 {name=l_M30_G lab=en_b}
C {lab_pin.sym} 1820 330 0 1 {name=l_M30_S lab=VSS}
C {lab_pin.sym} 1820 300 0 1 {name=l_M30_B lab=VSS}
T {gates to the rails when en is low} 1860 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -300 0 0 {name=M31 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -330 0 1 {name=l_M31_S lab=VDD}
C {lab_pin.sym} 1780 -300 0 0 {name=l_M31_G lab=en}
C {lab_pin.sym} 1820 -270 0 1 {name=l_M31_D lab=pb}
C {lab_pin.sym} 1820 -300 0 1 {name=l_M31_B lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -300 0 0 {name=M32 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -330 0 1 {name=l_M32_S lab=VDD}
C {lab_pin.sym} 2080 -300 0 0 {name=l_M32_G lab=en}
C {lab_pin.sym} 2120 -270 0 1 {name=l_M32_D lab=vbp}
C {lab_pin.sym} 2120 -300 0 1 {name=l_M32_B lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2100 300 0 0 {name=M33 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 270 0 1 {name=l_M33_D lab=vbn}
C {lab_pin.sym} 2080 300 0 0 {name=l_M33_G lab=en_b}
C {lab_pin.sym} 2120 330 0 1 {name=l_M33_S lab=VSS}
C {lab_pin.sym} 2120 300 0 1 {name=l_M33_B lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2100 500 0 0 {name=M34 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 470 0 1 {name=l_M34_D lab=y1}
C {lab_pin.sym} 2080 500 0 0 {name=l_M34_G lab=en_b}
C {lab_pin.sym} 2120 530 0 1 {name=l_M34_S lab=VSS}
C {lab_pin.sym} 2120 500 0 1 {name=l_M34_B lab=VSS}
