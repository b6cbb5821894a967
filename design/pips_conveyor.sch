v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -800 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -760 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -720 0 0 {name=p3 lab=anode}
C {iopin.sym} -400 -680 0 0 {name=p4 lab=x}
C {iopin.sym} -400 -640 0 0 {name=p5 lab=cancel}
C {ipin.sym} -400 -600 0 0 {name=p6 lab=en}
C {iopin.sym} -400 -560 0 0 {name=p7 lab=ib}
T {pips_conveyor: super common-gate input, bias away from the divider} -400 -880 0 0 0.3 0.3 {}
C {sky130_stdcells/inv_1.sym} -200 -600 0 0 {name=x1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -240 -600 0 0 {name=l8 sig_type=std_logic lab=en}
C {lab_pin.sym} -160 -600 2 0 {name=l9 sig_type=std_logic lab=en_b}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN0[4:0] L=8 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 2 0 {name=l10 sig_type=std_logic lab=ib}
C {lab_pin.sym} -20 0 0 0 {name=l11 sig_type=std_logic lab=ib}
C {lab_pin.sym} 20 0 2 0 {name=l12 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 30 2 0 {name=l13 sig_type=std_logic lab=sn0[4:0]}
C {sky130_fd_pr/res_high_po.sym} 0 120 0 0 {name=RN0[4:0] W=0.35 L=12 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 90 2 0 {name=l14 sig_type=std_logic lab=sn0[4:0]}
C {lab_pin.sym} -20 120 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 0 150 2 0 {name=l16 sig_type=std_logic lab=VSS}
T {ib diode, 5 units of 2 uA; W/L 2/8: high overdrive, 16 um2} -60 -80 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MNOFF L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 2 0 {name=l17 sig_type=std_logic lab=ib}
C {lab_pin.sym} 180 0 0 0 {name=l18 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 220 0 2 0 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 30 2 0 {name=l20 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MIB[31:0] L=8 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 2 0 {name=l21 sig_type=std_logic lab=anode}
C {lab_pin.sym} 380 0 0 0 {name=l22 sig_type=std_logic lab=ib}
C {lab_pin.sym} 420 0 2 0 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 30 2 0 {name=l24 sig_type=std_logic lab=sib[31:0]}
C {sky130_fd_pr/res_high_po.sym} 400 120 0 0 {name=RIB[31:0] W=0.35 L=12 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 90 2 0 {name=l25 sig_type=std_logic lab=sib[31:0]}
C {lab_pin.sym} 380 120 0 0 {name=l26 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 400 150 2 0 {name=l27 sig_type=std_logic lab=VSS}
T {I_B 64 uA: 32 units, matched to ib} 340 -80 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=MNP[14:0] L=8 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -30 2 0 {name=l28 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 680 0 0 0 {name=l29 sig_type=std_logic lab=ib}
C {lab_pin.sym} 720 0 2 0 {name=l30 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 30 2 0 {name=l31 sig_type=std_logic lab=snp[14:0]}
C {sky130_fd_pr/res_high_po.sym} 700 120 0 0 {name=RNP[14:0] W=0.35 L=12 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 700 90 2 0 {name=l32 sig_type=std_logic lab=snp[14:0]}
C {lab_pin.sym} 680 120 0 0 {name=l33 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 700 150 2 0 {name=l34 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 900 -300 0 0 {name=MPD[14:0] L=4 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -330 2 0 {name=l35 sig_type=std_logic lab=spd[14:0]}
C {lab_pin.sym} 880 -300 0 0 {name=l36 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 920 -300 2 0 {name=l37 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 -270 2 0 {name=l38 sig_type=std_logic lab=vbp}
C {sky130_fd_pr/res_high_po.sym} 920 -420 0 0 {name=RPD[14:0] W=0.35 L=12 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 920 -450 2 0 {name=l39 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 900 -420 0 0 {name=l40 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 -390 2 0 {name=l41 sig_type=std_logic lab=spd[14:0]}
T {PMOS diode, 15 units of 2 uA; W/L 8/4 keeps 0.16 V saturation for I_P} 640 -520 0 0 0.3 0.3 {}
T {15 units, not 5: diode noise reaches I_P times 31/15, not 31/5} 640 -490 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 0 0 0 {name=MPOFF L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -30 2 0 {name=l42 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1080 0 0 0 {name=l43 sig_type=std_logic lab=en}
C {lab_pin.sym} 1120 0 2 0 {name=l44 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1120 30 2 0 {name=l45 sig_type=std_logic lab=vbp}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -300 0 0 {name=MIP[30:0] L=4 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -330 2 0 {name=l46 sig_type=std_logic lab=sip[30:0]}
C {lab_pin.sym} 1280 -300 0 0 {name=l47 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1320 -300 2 0 {name=l48 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1320 -270 2 0 {name=l49 sig_type=std_logic lab=x}
C {sky130_fd_pr/res_high_po.sym} 1320 -420 0 0 {name=RIP[30:0] W=0.35 L=12 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1320 -450 2 0 {name=l50 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1300 -420 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 -390 2 0 {name=l52 sig_type=std_logic lab=sip[30:0]}
T {I_P 62 uA: 31 units; I_B - I_P = 2 uA, plus 2 uA from the mirror's level shift} 1240 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -300 0 0 {name=MSRC L=0.5 W=24 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -330 2 0 {name=l53 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1580 -300 0 0 {name=l54 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1620 -300 2 0 {name=l55 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 -270 2 0 {name=l56 sig_type=std_logic lab=g2}
T {carries all of M1's 100 uA, so Rc needs no headroom} 1560 -380 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 1800 -200 0 0 {name=RC W=1.41 L=10 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 -230 2 0 {name=l57 sig_type=std_logic lab=g2}
C {lab_pin.sym} 1780 -200 0 0 {name=l58 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1800 -170 2 0 {name=l59 sig_type=std_logic lab=rc}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 -40 0 0 {name=CRC W=100 L=100 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1800 -70 2 0 {name=l60 sig_type=std_logic lab=rc}
C {lab_pin.sym} 1800 -10 2 0 {name=l61 sig_type=std_logic lab=VSS}
T {Rc AC coupled sets gm1 Rc at signal frequencies; Rc C_RC puts} 1860 -260 0 0 0.3 0.3 {}
T {its zero well below crossover with 50 pF at ss_hot} 1860 -230 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=M1 L=0.5 W=120 nf=12 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -30 2 0 {name=l62 sig_type=std_logic lab=g2}
C {lab_pin.sym} 1580 0 0 0 {name=l63 sig_type=std_logic lab=anode}
C {lab_pin.sym} 1620 0 2 0 {name=l64 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 30 2 0 {name=l65 sig_type=std_logic lab=VSS}
T {M1 W/L 120/0.5 at 100 uA: near weak inversion, so gm1 holds at the reference's} 1560 60 0 0 0.3 0.3 {}
T {lowest bias (65 uA at ss_cold), and the anode sits low enough to keep MSRC saturated} 1560 90 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_generic_m1.sym} 2100 -200 0 0 {name=RW W=1 L=1 model=res_generic_m1 mult=1}
C {lab_pin.sym} 2100 -230 2 0 {name=l66 sig_type=std_logic lab=g2}
C {lab_pin.sym} 2100 -170 2 0 {name=l67 sig_type=std_logic lab=g2m}
T {metal link: loop break point for the return-ratio bench} 2140 -220 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 0 0 0 {name=M2 L=0.15 W=240 nf=16 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 -30 2 0 {name=l68 sig_type=std_logic lab=x}
C {lab_pin.sym} 2280 0 0 0 {name=l69 sig_type=std_logic lab=g2m}
C {lab_pin.sym} 2320 0 2 0 {name=l70 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2320 30 2 0 {name=l71 sig_type=std_logic lab=anode}
T {M2 W/L 240/0.15: 3 mA peak at ss_cold within 1.7 V of gate} 2260 60 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 200 0 0 {name=MG2OFF L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 170 2 0 {name=l72 sig_type=std_logic lab=g2}
C {lab_pin.sym} 1880 200 0 0 {name=l73 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 1920 200 2 0 {name=l74 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1920 230 2 0 {name=l75 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2600 0 0 0 {name=MCL L=0.5 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 -30 2 0 {name=l76 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2580 0 0 0 {name=l77 sig_type=std_logic lab=ib}
C {lab_pin.sym} 2620 0 2 0 {name=l78 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2620 30 2 0 {name=l79 sig_type=std_logic lab=anode}
T {anode clamp, conducts below about 0.2 V} 2560 60 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 400 0 0 {name=MAOFF L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2620 370 2 0 {name=l1050 sig_type=std_logic lab=anode}
C {lab_pin.sym} 2580 400 0 0 {name=l1051 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 2620 400 2 0 {name=l1052 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2620 430 2 0 {name=l1053 sig_type=std_logic lab=VSS}
T {anode to VSS powered down: every wake starts from an empty C_DET. An anode} 2560 460 0 0 0.3 0.3 {}
T {left near its level after a 1 us drop was pulled to 0.33 V by I_B before} 2560 490 0 0 0.3 0.3 {}
T {the loop held it; x then recovered 0.2 us later (wake_gain ss_cold, 5 LSB).} 2560 520 0 0 0.3 0.3 {}
T {W 2: about 30 ns with 30 pF, 50 ns with 50 pF} 2560 550 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 2900 0 0 0 {name=MCN L=20 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2920 -30 2 0 {name=l80 sig_type=std_logic lab=cancel}
C {lab_pin.sym} 2880 0 0 0 {name=l81 sig_type=std_logic lab=ib}
C {lab_pin.sym} 2920 0 2 0 {name=l82 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2920 30 2 0 {name=l83 sig_type=std_logic lab=scn}
C {sky130_fd_pr/res_high_po.sym} 2900 120 0 0 {name=RCN W=0.35 L=18 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2900 90 2 0 {name=l84 sig_type=std_logic lab=scn}
C {lab_pin.sym} 2880 120 0 0 {name=l85 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2900 150 2 0 {name=l86 sig_type=std_logic lab=VSS}
T {cancel, a ratio of the ib diode; RCN 18 um (12 in the diode) lifts the zero code at ss_cold} 2860 200 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 100 400 0 0 {name=RDLY W=0.35 L=131.25 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 100 370 2 0 {name=l1021 sig_type=std_logic lab=en}
C {lab_pin.sym} 80 400 0 0 {name=l1022 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 100 430 2 0 {name=l1023 sig_type=std_logic lab=dly}
C {sky130_fd_pr/cap_mim_m3_1.sym} 250 400 0 0 {name=CDLY W=24 L=24 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 250 370 2 0 {name=l1024 sig_type=std_logic lab=dly}
C {lab_pin.sym} 250 430 2 0 {name=l1025 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=MDLYRST L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 370 2 0 {name=l1026 sig_type=std_logic lab=dly}
C {lab_pin.sym} 380 400 0 0 {name=l1027 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 420 400 2 0 {name=l1028 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 430 2 0 {name=l1029 sig_type=std_logic lab=VSS}
C {sky130_stdcells/nor2_1.sym} 600 400 0 0 {name=x2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 540 380 0 0 {name=l1030 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 540 420 0 0 {name=l1031 sig_type=std_logic lab=dly}
C {lab_pin.sym} 660 400 2 0 {name=l1032 sig_type=std_logic lab=boost}
C {sky130_stdcells/inv_1.sym} 800 400 0 0 {name=x3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 760 400 0 0 {name=l1033 sig_type=std_logic lab=boost}
C {lab_pin.sym} 840 400 2 0 {name=l1034 sig_type=std_logic lab=boost_b}
C {sky130_fd_pr/nfet_01v8.sym} 1000 400 0 0 {name=MBVP L=2 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 370 2 0 {name=l1035 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 980 400 0 0 {name=l1036 sig_type=std_logic lab=boost}
C {lab_pin.sym} 1020 400 2 0 {name=l1037 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 430 2 0 {name=l1038 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 400 0 0 {name=MBIB L=2 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 370 2 0 {name=l1039 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 400 0 0 {name=l1040 sig_type=std_logic lab=boost_b}
C {lab_pin.sym} 1220 400 2 0 {name=l1041 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 430 2 0 {name=l1042 sig_type=std_logic lab=ib}
T {Wake boost. The bias lines slew at their own 10 uA from the rails powered down} 40 520 0 0 0.3 0.3 {}
T {(vbp carries about 10 pF of gate), which alone takes about 1 us. For one RC delay} 40 550 0 0 0.3 0.3 {}
T {after en rises (about 0.15 us), MBVP pulls vbp low and MBIB pulls ib high, and} 40 580 0 0 0.3 0.3 {}
T {each diode then settles its line in tens of ns.} 40 610 0 0 0.3 0.3 {}
