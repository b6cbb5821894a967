v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
pips_ota.sch   folded-cascode OTA of the gated integrator
------------------------------------------------------------} -400 -700 0 0 0.4 0.4 {}
C {iopin.sym} -360 -560 0 0 {name=p1 lab=VDD}
C {iopin.sym} -360 -530 0 0 {name=p2 lab=VSS}
C {ipin.sym} -360 -500 0 0 {name=p3 lab=inp}
C {ipin.sym} -360 -470 0 0 {name=p4 lab=inn}
C {opin.sym} -360 -440 0 0 {name=p5 lab=out}
C {ipin.sym} -360 -410 0 0 {name=p6 lab=en}
C {ipin.sym} -360 -380 0 0 {name=p7 lab=ib}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M20 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 2 0 {name=l8 sig_type=std_logic lab=ib}
C {lab_pin.sym} -20 300 0 0 {name=l9 sig_type=std_logic lab=ib}
C {lab_pin.sym} 20 300 2 0 {name=l10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 330 2 0 {name=l11 sig_type=std_logic lab=VSS}
T {ib diode, unit of the tail} 60 340 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=M21 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -130 2 0 {name=l12 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -20 -100 0 0 {name=l13 sig_type=std_logic lab=ib}
C {lab_pin.sym} 20 -100 2 0 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -70 2 0 {name=l15 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -300 0 0 {name=M22 L=1 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -330 2 0 {name=l16 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 -300 0 0 {name=l17 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 20 -300 2 0 {name=l18 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -270 2 0 {name=l19 sig_type=std_logic lab=vbp}
T {W/L 1/1: fold nodes near VDD - 0.25 V} 60 -260 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -100 0 0 {name=M23 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -130 2 0 {name=l20 sig_type=std_logic lab=pb}
C {lab_pin.sym} 280 -100 0 0 {name=l21 sig_type=std_logic lab=ib}
C {lab_pin.sym} 320 -100 2 0 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 -70 2 0 {name=l23 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 -300 0 0 {name=M24 L=1 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -330 2 0 {name=l24 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 -300 0 0 {name=l25 sig_type=std_logic lab=pb}
C {lab_pin.sym} 320 -300 2 0 {name=l26 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 -270 2 0 {name=l27 sig_type=std_logic lab=pb}
T {one unit of M3, M4} 360 -260 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -300 0 0 {name=M25 L=1 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -330 2 0 {name=l28 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 580 -300 0 0 {name=l29 sig_type=std_logic lab=pb}
C {lab_pin.sym} 620 -300 2 0 {name=l30 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 -270 2 0 {name=l31 sig_type=std_logic lab=vbn}
C {sky130_fd_pr/nfet_01v8.sym} 600 -100 0 0 {name=M26 L=1.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -130 2 0 {name=l32 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 580 -100 0 0 {name=l33 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 620 -100 2 0 {name=l34 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 -70 2 0 {name=l35 sig_type=std_logic lab=VSS}
T {weak diode: M7, M8 keep 0.25 V} 660 -60 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 100 0 0 {name=M1 L=0.5 W=24 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 70 2 0 {name=l36 sig_type=std_logic lab=x1}
C {lab_pin.sym} 980 100 0 0 {name=l37 sig_type=std_logic lab=inp}
C {lab_pin.sym} 1020 100 2 0 {name=l38 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 130 2 0 {name=l39 sig_type=std_logic lab=tail}
T {LVT, 100 uA each: tail stays above 0.25 V at ss_cold} 1060 140 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 100 0 0 {name=M2 L=0.5 W=24 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 70 2 0 {name=l40 sig_type=std_logic lab=x2}
C {lab_pin.sym} 1380 100 0 0 {name=l41 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1420 100 2 0 {name=l42 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 130 2 0 {name=l43 sig_type=std_logic lab=tail}
T {matched to M1} 1460 140 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=M0[19:0] L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 270 2 0 {name=l44 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1180 300 0 0 {name=l45 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1220 300 2 0 {name=l46 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 330 2 0 {name=l47 sig_type=std_logic lab=VSS}
T {20 units, 200 uA at tt} 1260 340 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -300 0 0 {name=M3[20:0] L=1 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -330 2 0 {name=l48 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 980 -300 0 0 {name=l49 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1020 -300 2 0 {name=l50 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 -270 2 0 {name=l51 sig_type=std_logic lab=x1}
T {21 units, 210 uA: full tail current can fold} 1060 -260 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -300 0 0 {name=M4[20:0] L=1 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -330 2 0 {name=l52 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1380 -300 0 0 {name=l53 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1420 -300 2 0 {name=l54 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 -270 2 0 {name=l55 sig_type=std_logic lab=x2}
T {regular PMOS, L 1 for output resistance} 1460 -260 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -120 0 0 {name=M5 L=1 W=60 nf=6 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 -150 2 0 {name=l56 sig_type=std_logic lab=x1}
C {lab_pin.sym} 980 -120 0 0 {name=l57 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1020 -120 2 0 {name=l58 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 -90 2 0 {name=l59 sig_type=std_logic lab=y1}
T {LVT cascodes, carry up to 210 uA} 1060 -80 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -120 0 0 {name=M6 L=1 W=60 nf=6 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 -150 2 0 {name=l60 sig_type=std_logic lab=x2}
C {lab_pin.sym} 1380 -120 0 0 {name=l61 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1420 -120 2 0 {name=l62 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 -90 2 0 {name=l63 sig_type=std_logic lab=out}
C {sky130_fd_pr/nfet_01v8.sym} 1000 500 0 0 {name=M9 L=0.5 W=20 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 470 2 0 {name=l64 sig_type=std_logic lab=y1}
C {lab_pin.sym} 980 500 0 0 {name=l65 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1020 500 2 0 {name=l66 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 530 2 0 {name=l67 sig_type=std_logic lab=z1}
T {wide-swing cascode mirror} 1060 540 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 500 0 0 {name=M10 L=0.5 W=20 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 470 2 0 {name=l68 sig_type=std_logic lab=out}
C {lab_pin.sym} 1380 500 0 0 {name=l69 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1420 500 2 0 {name=l70 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 530 2 0 {name=l71 sig_type=std_logic lab=z2}
T {output reaches 0.4 V} 1460 540 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 700 0 0 {name=M7 L=2 W=24 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 670 2 0 {name=l72 sig_type=std_logic lab=z1}
C {lab_pin.sym} 980 700 0 0 {name=l73 sig_type=std_logic lab=y1}
C {lab_pin.sym} 1020 700 2 0 {name=l74 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 730 2 0 {name=l75 sig_type=std_logic lab=VSS}
T {W/L 24/2: 48 um2 for flicker, which led the sampled noise up to 5 MHz} 1060 740 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 700 0 0 {name=M8 L=2 W=24 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 670 2 0 {name=l76 sig_type=std_logic lab=z2}
C {lab_pin.sym} 1380 700 0 0 {name=l77 sig_type=std_logic lab=y1}
C {lab_pin.sym} 1420 700 2 0 {name=l78 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 730 2 0 {name=l79 sig_type=std_logic lab=VSS}
C {sky130_stdcells/inv_1.sym} 2000 100 0 0 {name=x1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1960 100 0 0 {name=l80 sig_type=std_logic lab=en}
C {lab_pin.sym} 2040 100 2 0 {name=l81 sig_type=std_logic lab=en_b}
C {sky130_fd_pr/nfet_01v8.sym} 1800 300 0 0 {name=M30 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 270 2 0 {name=l82 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1780 300 0 0 {name=l83 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 1820 300 2 0 {name=l84 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 330 2 0 {name=l85 sig_type=std_logic lab=VSS}
T {gates to the rails when en is low} 1860 340 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -300 0 0 {name=M31 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -330 2 0 {name=l86 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1780 -300 0 0 {name=l87 sig_type=std_logic lab=en}
C {lab_pin.sym} 1820 -300 2 0 {name=l88 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 -270 2 0 {name=l89 sig_type=std_logic lab=pb}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -300 0 0 {name=M32 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -330 2 0 {name=l90 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2080 -300 0 0 {name=l91 sig_type=std_logic lab=en}
C {lab_pin.sym} 2120 -300 2 0 {name=l92 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2120 -270 2 0 {name=l93 sig_type=std_logic lab=vbp}
C {sky130_fd_pr/nfet_01v8.sym} 2100 300 0 0 {name=M33 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 270 2 0 {name=l94 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2080 300 0 0 {name=l95 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 2120 300 2 0 {name=l96 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 330 2 0 {name=l97 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2100 500 0 0 {name=M34 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 470 2 0 {name=l98 sig_type=std_logic lab=y1}
C {lab_pin.sym} 2080 500 0 0 {name=l99 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 2120 500 2 0 {name=l100 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2120 530 2 0 {name=l101 sig_type=std_logic lab=VSS}
