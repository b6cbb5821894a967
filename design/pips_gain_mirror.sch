v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -800 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -760 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -720 0 0 {name=p3 lab=x}
C {iopin.sym} -400 -680 0 0 {name=p4 lab=sum}
C {ipin.sym} -400 -640 0 0 {name=p5 lab=vsum}
C {ipin.sym} -400 -600 0 0 {name=p6 lab=g3}
C {ipin.sym} -400 -560 0 0 {name=p7 lab=g2}
C {ipin.sym} -400 -520 0 0 {name=p8 lab=g1}
C {ipin.sym} -400 -480 0 0 {name=p9 lab=g0}
C {ipin.sym} -400 -440 0 0 {name=p10 lab=en}
C {iopin.sym} -400 -400 0 0 {name=p11 lab=ib}
T {pips_gain_mirror: PMOS unit array, level-shifted input} -400 -880 0 0 0.3 0.3 {}
C {sky130_stdcells/inv_1.sym} -200 -600 0 0 {name=x1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -240 -600 0 0 {name=l12 sig_type=std_logic lab=en}
C {lab_pin.sym} -160 -600 2 0 {name=l13 sig_type=std_logic lab=en_b}
C {sky130_stdcells/inv_1.sym} -200 -500 0 0 {name=x2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -240 -500 0 0 {name=l14 sig_type=std_logic lab=g0}
C {lab_pin.sym} -160 -500 2 0 {name=l15 sig_type=std_logic lab=g0_b}
C {sky130_stdcells/inv_1.sym} -200 -440 0 0 {name=x3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -240 -440 0 0 {name=l16 sig_type=std_logic lab=g1}
C {lab_pin.sym} -160 -440 2 0 {name=l17 sig_type=std_logic lab=g1_b}
C {sky130_stdcells/inv_1.sym} -200 -380 0 0 {name=x4 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -240 -380 0 0 {name=l18 sig_type=std_logic lab=g2}
C {lab_pin.sym} -160 -380 2 0 {name=l19 sig_type=std_logic lab=g2_b}
C {sky130_stdcells/inv_1.sym} -200 -320 0 0 {name=x5 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -240 -320 0 0 {name=l20 sig_type=std_logic lab=g3}
C {lab_pin.sym} -160 -320 2 0 {name=l21 sig_type=std_logic lab=g3_b}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN0[4:0] L=8 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 2 0 {name=l22 sig_type=std_logic lab=ib}
C {lab_pin.sym} -20 0 0 0 {name=l23 sig_type=std_logic lab=ib}
C {lab_pin.sym} 20 0 2 0 {name=l24 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 30 2 0 {name=l25 sig_type=std_logic lab=sn0[4:0]}
C {sky130_fd_pr/res_high_po.sym} 0 120 0 0 {name=RN0[4:0] W=0.35 L=12 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 90 2 0 {name=l26 sig_type=std_logic lab=sn0[4:0]}
C {lab_pin.sym} -20 120 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 0 150 2 0 {name=l28 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MNOFF L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 2 0 {name=l29 sig_type=std_logic lab=ib}
C {lab_pin.sym} 180 0 0 0 {name=l30 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 220 0 2 0 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 30 2 0 {name=l32 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MS L=8 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 2 0 {name=l33 sig_type=std_logic lab=gd}
C {lab_pin.sym} 380 0 0 0 {name=l34 sig_type=std_logic lab=ib}
C {lab_pin.sym} 420 0 2 0 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 30 2 0 {name=l36 sig_type=std_logic lab=ss}
C {sky130_fd_pr/res_high_po.sym} 400 120 0 0 {name=RS W=0.35 L=12 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 90 2 0 {name=l37 sig_type=std_logic lab=ss}
C {lab_pin.sym} 380 120 0 0 {name=l38 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 400 150 2 0 {name=l39 sig_type=std_logic lab=VSS}
T {level-shift bias 2 uA, one unit of the ib diode} 340 200 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=MD L=0.15 W=600 nf=60 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -30 2 0 {name=l40 sig_type=std_logic lab=x}
C {lab_pin.sym} 680 0 0 0 {name=l41 sig_type=std_logic lab=x}
C {lab_pin.sym} 720 0 2 0 {name=l42 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 30 2 0 {name=l43 sig_type=std_logic lab=gd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 0 0 0 {name=CC W=70 L=71 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 900 -30 2 0 {name=l44 sig_type=std_logic lab=x}
C {lab_pin.sym} 900 30 2 0 {name=l45 sig_type=std_logic lab=gd}
T {x sits one NMOS VGS above the unit gate, so M2 keeps its drain. MD is wide} 640 -120 0 0 0.3 0.3 {}
T {(deep weak inversion): x idles low enough that I_P stays saturated at ss_hot. CC 10 pF} 640 -90 0 0 0.3 0.3 {}
T {holds the shift during the pulse and returns the gate charge to x, not to a rail.} 640 -60 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 0 0 0 {name=MGOFF L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -30 2 0 {name=l46 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1080 0 0 0 {name=l47 sig_type=std_logic lab=en}
C {lab_pin.sym} 1120 0 2 0 {name=l48 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1120 30 2 0 {name=l49 sig_type=std_logic lab=gd}
C {sky130_fd_pr/res_generic_m1.sym} 1300 0 0 0 {name=RW W=1 L=1 model=res_generic_m1 mult=1}
C {lab_pin.sym} 1300 -30 2 0 {name=l50 sig_type=std_logic lab=gd}
C {lab_pin.sym} 1300 30 2 0 {name=l51 sig_type=std_logic lab=g}
T {metal link: loop break point for the return-ratio bench} 1340 -20 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=MI[95:0] L=1.5 W=12 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -30 2 0 {name=l52 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1580 0 0 0 {name=l53 sig_type=std_logic lab=g}
C {lab_pin.sym} 1620 0 2 0 {name=l54 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 30 2 0 {name=l55 sig_type=std_logic lab=x}
T {input, 96 units of W/L 12/1.5} 1540 -80 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=MO[5:0] L=1.5 W=12 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -30 2 0 {name=l56 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1980 0 0 0 {name=l57 sig_type=std_logic lab=g}
C {lab_pin.sym} 2020 0 2 0 {name=l58 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2020 30 2 0 {name=l59 sig_type=std_logic lab=sum}
T {output, 6 fixed units: 1/16 at code 0} 1940 -80 0 0 0.3 0.3 {}
T {L 1.5: x swings 0.7 V with the current while the outputs sit at vsum, and} 1540 -200 0 0 0.3 0.3 {}
T {with L 0.75 that swing put 10 ns pulses 0.8 % above 5 ns ones (conv6 4.3 LSB).} 1540 -170 0 0 0.3 0.3 {}
T {The cost is twice the gate charge: M2 keeps only 20 to 40 mV at 16 pC.} 1540 -140 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 0 0 0 {name=MW0 L=1.5 W=12 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -30 2 0 {name=l60 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2380 0 0 0 {name=l61 sig_type=std_logic lab=gs0}
C {lab_pin.sym} 2420 0 2 0 {name=l62 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2420 30 2 0 {name=l63 sig_type=std_logic lab=sum}
C {sky130_fd_pr/nfet_01v8.sym} 2400 250 0 0 {name=MTN0 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 220 2 0 {name=l64 sig_type=std_logic lab=g}
C {lab_pin.sym} 2380 250 0 0 {name=l65 sig_type=std_logic lab=g0}
C {lab_pin.sym} 2420 250 2 0 {name=l66 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2420 280 2 0 {name=l67 sig_type=std_logic lab=gs0}
C {sky130_fd_pr/pfet_01v8.sym} 2550 250 0 0 {name=MTP0 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2570 220 2 0 {name=l68 sig_type=std_logic lab=g}
C {lab_pin.sym} 2530 250 0 0 {name=l69 sig_type=std_logic lab=g0_b}
C {lab_pin.sym} 2570 250 2 0 {name=l70 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2570 280 2 0 {name=l71 sig_type=std_logic lab=gs0}
C {sky130_fd_pr/pfet_01v8.sym} 2550 450 0 0 {name=MTU0 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2570 420 2 0 {name=l72 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2530 450 0 0 {name=l73 sig_type=std_logic lab=g0}
C {lab_pin.sym} 2570 450 2 0 {name=l74 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2570 480 2 0 {name=l75 sig_type=std_logic lab=gs0}
T {1 switched unit} 2340 -80 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 0 0 0 {name=MW1[1:0] L=1.5 W=12 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 -30 2 0 {name=l76 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2780 0 0 0 {name=l77 sig_type=std_logic lab=gs1}
C {lab_pin.sym} 2820 0 2 0 {name=l78 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2820 30 2 0 {name=l79 sig_type=std_logic lab=sum}
C {sky130_fd_pr/nfet_01v8.sym} 2800 250 0 0 {name=MTN1 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 220 2 0 {name=l80 sig_type=std_logic lab=g}
C {lab_pin.sym} 2780 250 0 0 {name=l81 sig_type=std_logic lab=g1}
C {lab_pin.sym} 2820 250 2 0 {name=l82 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2820 280 2 0 {name=l83 sig_type=std_logic lab=gs1}
C {sky130_fd_pr/pfet_01v8.sym} 2950 250 0 0 {name=MTP1 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2970 220 2 0 {name=l84 sig_type=std_logic lab=g}
C {lab_pin.sym} 2930 250 0 0 {name=l85 sig_type=std_logic lab=g1_b}
C {lab_pin.sym} 2970 250 2 0 {name=l86 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2970 280 2 0 {name=l87 sig_type=std_logic lab=gs1}
C {sky130_fd_pr/pfet_01v8.sym} 2950 450 0 0 {name=MTU1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2970 420 2 0 {name=l88 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2930 450 0 0 {name=l89 sig_type=std_logic lab=g1}
C {lab_pin.sym} 2970 450 2 0 {name=l90 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2970 480 2 0 {name=l91 sig_type=std_logic lab=gs1}
T {2 switched units} 2740 -80 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 3200 0 0 0 {name=MW2[3:0] L=1.5 W=12 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 -30 2 0 {name=l92 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3180 0 0 0 {name=l93 sig_type=std_logic lab=gs2}
C {lab_pin.sym} 3220 0 2 0 {name=l94 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3220 30 2 0 {name=l95 sig_type=std_logic lab=sum}
C {sky130_fd_pr/nfet_01v8.sym} 3200 250 0 0 {name=MTN2 L=0.15 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3220 220 2 0 {name=l96 sig_type=std_logic lab=g}
C {lab_pin.sym} 3180 250 0 0 {name=l97 sig_type=std_logic lab=g2}
C {lab_pin.sym} 3220 250 2 0 {name=l98 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3220 280 2 0 {name=l99 sig_type=std_logic lab=gs2}
C {sky130_fd_pr/pfet_01v8.sym} 3350 250 0 0 {name=MTP2 L=0.15 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3370 220 2 0 {name=l100 sig_type=std_logic lab=g}
C {lab_pin.sym} 3330 250 0 0 {name=l101 sig_type=std_logic lab=g2_b}
C {lab_pin.sym} 3370 250 2 0 {name=l102 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3370 280 2 0 {name=l103 sig_type=std_logic lab=gs2}
C {sky130_fd_pr/pfet_01v8.sym} 3350 450 0 0 {name=MTU2 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3370 420 2 0 {name=l104 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3330 450 0 0 {name=l105 sig_type=std_logic lab=g2}
C {lab_pin.sym} 3370 450 2 0 {name=l106 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3370 480 2 0 {name=l107 sig_type=std_logic lab=gs2}
T {4 switched units} 3140 -80 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 0 0 0 {name=MW3[7:0] L=1.5 W=12 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 -30 2 0 {name=l108 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3580 0 0 0 {name=l109 sig_type=std_logic lab=gs3}
C {lab_pin.sym} 3620 0 2 0 {name=l110 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3620 30 2 0 {name=l111 sig_type=std_logic lab=sum}
C {sky130_fd_pr/nfet_01v8.sym} 3600 250 0 0 {name=MTN3 L=0.15 W=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 220 2 0 {name=l112 sig_type=std_logic lab=g}
C {lab_pin.sym} 3580 250 0 0 {name=l113 sig_type=std_logic lab=g3}
C {lab_pin.sym} 3620 250 2 0 {name=l114 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3620 280 2 0 {name=l115 sig_type=std_logic lab=gs3}
C {sky130_fd_pr/pfet_01v8.sym} 3750 250 0 0 {name=MTP3 L=0.15 W=16 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3770 220 2 0 {name=l116 sig_type=std_logic lab=g}
C {lab_pin.sym} 3730 250 0 0 {name=l117 sig_type=std_logic lab=g3_b}
C {lab_pin.sym} 3770 250 2 0 {name=l118 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3770 280 2 0 {name=l119 sig_type=std_logic lab=gs3}
C {sky130_fd_pr/pfet_01v8.sym} 3750 450 0 0 {name=MTU3 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3770 420 2 0 {name=l120 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3730 450 0 0 {name=l121 sig_type=std_logic lab=g3}
C {lab_pin.sym} 3770 450 2 0 {name=l122 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3770 480 2 0 {name=l123 sig_type=std_logic lab=gs3}
T {8 switched units} 3540 -80 0 0 0.3 0.3 {}
T {Switched units are cut at the gate. A drain switch at the 1.0 V summing level} 2340 560 0 0 0.3 0.3 {}
T {can't be turned on at ss_cold (PMOS |Vth| near 1.0 V, NMOS body effect), and} 2340 590 0 0 0.3 0.3 {}
T {a gate switch carries no DC current, so it adds no ratio error. Its width grows} 2340 620 0 0 0.3 0.3 {}
T {with the group (2 um a unit): with 1 um switches the 8-unit gates lagged the pulse and code 8 lost 7 % of its charge.} 2340 680 0 0 0.3 0.3 {}
T {vsum is not used: x follows the gate through the level shift.} 2340 710 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 300 0 0 {name=MXOFF L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 270 2 0 {name=l1001 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1080 300 0 0 {name=l1002 sig_type=std_logic lab=en}
C {lab_pin.sym} 1120 300 2 0 {name=l1003 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1120 330 2 0 {name=l1004 sig_type=std_logic lab=x}
T {x at VDD powered down, so no drain junction forward-biases} 1040 380 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 100 400 0 0 {name=RDLY W=0.35 L=131.25 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 100 370 2 0 {name=l1005 sig_type=std_logic lab=en}
C {lab_pin.sym} 80 400 0 0 {name=l1006 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 100 430 2 0 {name=l1007 sig_type=std_logic lab=dly}
C {sky130_fd_pr/cap_mim_m3_1.sym} 250 400 0 0 {name=CDLY W=24 L=24 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 250 370 2 0 {name=l1008 sig_type=std_logic lab=dly}
C {lab_pin.sym} 250 430 2 0 {name=l1009 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=MDLYRST L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 370 2 0 {name=l1010 sig_type=std_logic lab=dly}
C {lab_pin.sym} 380 400 0 0 {name=l1011 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 420 400 2 0 {name=l1012 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 430 2 0 {name=l1013 sig_type=std_logic lab=VSS}
C {sky130_stdcells/nor2_1.sym} 600 400 0 0 {name=x6 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 540 380 0 0 {name=l1014 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 540 420 0 0 {name=l1015 sig_type=std_logic lab=dly}
C {lab_pin.sym} 660 400 2 0 {name=l1016 sig_type=std_logic lab=boost}
C {sky130_fd_pr/nfet_01v8.sym} 800 400 0 0 {name=MBST L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 370 2 0 {name=l1017 sig_type=std_logic lab=gd}
C {lab_pin.sym} 780 400 0 0 {name=l1018 sig_type=std_logic lab=boost}
C {lab_pin.sym} 820 400 2 0 {name=l1019 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 430 2 0 {name=l1020 sig_type=std_logic lab=VSS}
T {Wake boost. CC loses its level shift powered down, and MS alone (2 uA) takes} 40 620 0 0 0.3 0.3 {}
T {about 3 us to recharge it. For one RC delay after en rises (about 0.15 us), MBST} 40 650 0 0 0.3 0.3 {}
T {pulls gd low and overcharges CC, and MD then returns the shift within 0.5 us.} 40 680 0 0 0.3 0.3 {}
T {MDLYRST empties the delay at once when en falls, so a short power-down} 40 710 0 0 0.3 0.3 {}
T {still gets a full boost.} 40 740 0 0 0.3 0.3 {}
