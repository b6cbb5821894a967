v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
pips_dac.sch   10-bit MIM DAC with top-plate sampling
------------------------------------------------------------} -900 -1200 0 0 0.4 0.4 {}
C {iopin.sym} -860 -1050 0 0 {name=p1 lab=VDD}
C {iopin.sym} -860 -1020 0 0 {name=p2 lab=VSS}
C {ipin.sym} -860 -990 0 0 {name=p3 lab=in}
C {iopin.sym} -860 -960 0 0 {name=p4 lab=top}
C {ipin.sym} -860 -930 0 0 {name=p5 lab=track}
C {ipin.sym} -860 -900 0 0 {name=p6 lab=d9}
C {ipin.sym} -860 -870 0 0 {name=p7 lab=d8}
C {ipin.sym} -860 -840 0 0 {name=p8 lab=d7}
C {ipin.sym} -860 -810 0 0 {name=p9 lab=d6}
C {ipin.sym} -860 -780 0 0 {name=p10 lab=d5}
C {ipin.sym} -860 -750 0 0 {name=p11 lab=d4}
C {ipin.sym} -860 -720 0 0 {name=p12 lab=d3}
C {ipin.sym} -860 -690 0 0 {name=p13 lab=d2}
C {ipin.sym} -860 -660 0 0 {name=p14 lab=d1}
C {ipin.sym} -860 -630 0 0 {name=p15 lab=d0}
C {ipin.sym} -860 -600 0 0 {name=p16 lab=vref}
C {sky130_stdcells/inv_2.sym} -760 -880 0 0 {name=x1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -800 -880 0 0 {name=l17 sig_type=std_logic lab=track}
C {lab_pin.sym} -720 -880 2 0 {name=l18 sig_type=std_logic lab=track_b}
C {sky130_stdcells/inv_1.sym} -760 -780 0 0 {name=x2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -800 -780 0 0 {name=l19 sig_type=std_logic lab=track_b}
C {lab_pin.sym} -720 -780 2 0 {name=l20 sig_type=std_logic lab=track_d}
C {sky130_stdcells/inv_1.sym} -560 -780 0 0 {name=x3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -600 -780 0 0 {name=l21 sig_type=std_logic lab=track_d}
C {lab_pin.sym} -520 -780 2 0 {name=l22 sig_type=std_logic lab=track_bd}
T {x2 x3: ground the capacitor only
after the gate has fallen} -800 -980 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 -560 0 0 {name=M1 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 -590 2 0 {name=l23 sig_type=std_logic lab=in}
C {lab_pin.sym} -320 -560 0 0 {name=l24 sig_type=std_logic lab=gate}
C {lab_pin.sym} -280 -560 2 0 {name=l25 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -280 -530 2 0 {name=l26 sig_type=std_logic lab=top}
T {M1 W/L 4/0.15: 400 ohm at tt, 600 at ss_hot,
small to keep charge injection low} -340 -490 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -100 -820 0 0 {name=C2 W=10 L=10 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} -100 -850 2 0 {name=l27 sig_type=std_logic lab=boost}
C {lab_pin.sym} -100 -790 2 0 {name=l28 sig_type=std_logic lab=base}
T {C2 10x10 um: about 0.9 VDD on the gate} -80 -880 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 -900 0 0 {name=M2 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 -930 2 0 {name=l29 sig_type=std_logic lab=boost}
C {lab_pin.sym} -320 -900 0 0 {name=l30 sig_type=std_logic lab=gate}
C {lab_pin.sym} -280 -900 2 0 {name=l31 sig_type=std_logic lab=boost}
C {lab_pin.sym} -280 -870 2 0 {name=l32 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} -300 -760 0 0 {name=M3 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 -790 2 0 {name=l33 sig_type=std_logic lab=boost}
C {lab_pin.sym} -320 -760 0 0 {name=l34 sig_type=std_logic lab=pgate}
C {lab_pin.sym} -280 -760 2 0 {name=l35 sig_type=std_logic lab=boost}
C {lab_pin.sym} -280 -730 2 0 {name=l36 sig_type=std_logic lab=gate}
C {sky130_fd_pr/nfet_01v8.sym} 80 -900 0 0 {name=M4 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 100 -930 2 0 {name=l37 sig_type=std_logic lab=base}
C {lab_pin.sym} 60 -900 0 0 {name=l38 sig_type=std_logic lab=track_bd}
C {lab_pin.sym} 100 -900 2 0 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 100 -870 2 0 {name=l40 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 80 -780 0 0 {name=M5 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 100 -810 2 0 {name=l41 sig_type=std_logic lab=base}
C {lab_pin.sym} 60 -780 0 0 {name=l42 sig_type=std_logic lab=gate}
C {lab_pin.sym} 100 -780 2 0 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 100 -750 2 0 {name=l44 sig_type=std_logic lab=in}
C {sky130_fd_pr/nfet_01v8.sym} 240 -900 0 0 {name=M6 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 -930 2 0 {name=l45 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 220 -900 0 0 {name=l46 sig_type=std_logic lab=track}
C {lab_pin.sym} 260 -900 2 0 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 260 -870 2 0 {name=l48 sig_type=std_logic lab=base}
C {sky130_fd_pr/pfet_01v8.sym} 240 -780 0 0 {name=M7 L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 -810 2 0 {name=l49 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 -780 0 0 {name=l50 sig_type=std_logic lab=track}
C {lab_pin.sym} 260 -780 2 0 {name=l51 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 260 -750 2 0 {name=l52 sig_type=std_logic lab=pgate}
C {sky130_fd_pr/nfet_01v8.sym} -520 -620 0 0 {name=M8 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -500 -650 2 0 {name=l53 sig_type=std_logic lab=gate}
C {lab_pin.sym} -540 -620 0 0 {name=l54 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -500 -620 2 0 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -500 -590 2 0 {name=l56 sig_type=std_logic lab=cascode}
C {sky130_fd_pr/nfet_01v8.sym} -520 -520 0 0 {name=M9 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -500 -550 2 0 {name=l57 sig_type=std_logic lab=cascode}
C {lab_pin.sym} -540 -520 0 0 {name=l58 sig_type=std_logic lab=track_b}
C {lab_pin.sym} -500 -520 2 0 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -500 -490 2 0 {name=l60 sig_type=std_logic lab=VSS}
T {M8 keeps M9 below VDD when the gate
sits at in + VDD} -800 -460 0 0 0.3 0.3 {}
T {Gate held at in + 0.9 VDD while tracking, so every device
sees at most VDD and Ron does not depend on the level.
M2 M3 wells sit on the boosted plate.} 380 -900 0 0 0.3 0.3 {}
C {capa.sym} 520 -700 0 0 {name=C100 m=1 value=50f footprint=1206 device="wire load"}
C {lab_pin.sym} 520 -730 2 0 {name=l61 sig_type=std_logic lab=top}
C {lab_pin.sym} 520 -670 2 0 {name=l62 sig_type=std_logic lab=VSS}
T {wire-load estimate,
top plate} 550 -740 0 0 0.3 0.3 {}
C {capa.sym} 700 -700 0 0 {name=C101 m=1 value=50f footprint=1206 device="wire load"}
C {lab_pin.sym} 700 -730 2 0 {name=l63 sig_type=std_logic lab=vref}
C {lab_pin.sym} 700 -670 2 0 {name=l64 sig_type=std_logic lab=VSS}
C {capa.sym} 860 -700 0 0 {name=C102 m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 860 -730 2 0 {name=l65 sig_type=std_logic lab=boost}
C {lab_pin.sym} 860 -670 2 0 {name=l66 sig_type=std_logic lab=VSS}
T {well estimate,
boosted plate} 890 -740 0 0 0.3 0.3 {}
T {wire-load estimate,
vref} 730 -740 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -600 -400 0 0 {name=C9[255:0] W=2 L=2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} -600 -430 2 0 {name=l67 sig_type=std_logic lab=top}
C {lab_pin.sym} -600 -370 2 0 {name=l68 sig_type=std_logic lab=b9}
T {256 u} -580 -470 0 0 0.3 0.3 {}
C {sky130_stdcells/inv_1.sym} -600 -100 0 0 {name=x19 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -640 -100 0 0 {name=l69 sig_type=std_logic lab=d9}
C {lab_pin.sym} -560 -100 2 0 {name=l70 sig_type=std_logic lab=d9_b}
C {sky130_stdcells/nor2_1.sym} -600 0 0 0 {name=x29 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -660 -20 0 0 {name=l71 sig_type=std_logic lab=d9}
C {lab_pin.sym} -660 20 0 0 {name=l72 sig_type=std_logic lab=ref9}
C {lab_pin.sym} -540 0 2 0 {name=l73 sig_type=std_logic lab=low9}
C {sky130_stdcells/nor2_1.sym} -600 120 0 0 {name=x39 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -660 100 0 0 {name=l74 sig_type=std_logic lab=d9_b}
C {lab_pin.sym} -660 140 0 0 {name=l75 sig_type=std_logic lab=low9}
C {lab_pin.sym} -540 120 2 0 {name=l76 sig_type=std_logic lab=ref9}
C {sky130_fd_pr/nfet_01v8.sym} -600 260 0 0 {name=M19 L=0.15 W=16 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -580 230 2 0 {name=l77 sig_type=std_logic lab=vref}
C {lab_pin.sym} -620 260 0 0 {name=l78 sig_type=std_logic lab=ref9}
C {lab_pin.sym} -580 260 2 0 {name=l79 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -580 290 2 0 {name=l80 sig_type=std_logic lab=b9}
C {sky130_fd_pr/nfet_01v8.sym} -600 360 0 0 {name=M29 L=0.15 W=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -580 330 2 0 {name=l81 sig_type=std_logic lab=b9}
C {lab_pin.sym} -620 360 0 0 {name=l82 sig_type=std_logic lab=low9}
C {lab_pin.sym} -580 360 2 0 {name=l83 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -580 390 2 0 {name=l84 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} -420 -400 0 0 {name=C8[127:0] W=2 L=2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} -420 -430 2 0 {name=l85 sig_type=std_logic lab=top}
C {lab_pin.sym} -420 -370 2 0 {name=l86 sig_type=std_logic lab=b8}
T {128 u} -400 -470 0 0 0.3 0.3 {}
C {sky130_stdcells/inv_1.sym} -420 -100 0 0 {name=x18 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -460 -100 0 0 {name=l87 sig_type=std_logic lab=d8}
C {lab_pin.sym} -380 -100 2 0 {name=l88 sig_type=std_logic lab=d8_b}
C {sky130_stdcells/nor2_1.sym} -420 0 0 0 {name=x28 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -480 -20 0 0 {name=l89 sig_type=std_logic lab=d8}
C {lab_pin.sym} -480 20 0 0 {name=l90 sig_type=std_logic lab=ref8}
C {lab_pin.sym} -360 0 2 0 {name=l91 sig_type=std_logic lab=low8}
C {sky130_stdcells/nor2_1.sym} -420 120 0 0 {name=x38 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -480 100 0 0 {name=l92 sig_type=std_logic lab=d8_b}
C {lab_pin.sym} -480 140 0 0 {name=l93 sig_type=std_logic lab=low8}
C {lab_pin.sym} -360 120 2 0 {name=l94 sig_type=std_logic lab=ref8}
C {sky130_fd_pr/nfet_01v8.sym} -420 260 0 0 {name=M18 L=0.15 W=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -400 230 2 0 {name=l95 sig_type=std_logic lab=vref}
C {lab_pin.sym} -440 260 0 0 {name=l96 sig_type=std_logic lab=ref8}
C {lab_pin.sym} -400 260 2 0 {name=l97 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -400 290 2 0 {name=l98 sig_type=std_logic lab=b8}
C {sky130_fd_pr/nfet_01v8.sym} -420 360 0 0 {name=M28 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -400 330 2 0 {name=l99 sig_type=std_logic lab=b8}
C {lab_pin.sym} -440 360 0 0 {name=l100 sig_type=std_logic lab=low8}
C {lab_pin.sym} -400 360 2 0 {name=l101 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -400 390 2 0 {name=l102 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} -240 -400 0 0 {name=C7[63:0] W=2 L=2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} -240 -430 2 0 {name=l103 sig_type=std_logic lab=top}
C {lab_pin.sym} -240 -370 2 0 {name=l104 sig_type=std_logic lab=b7}
T {64 u} -220 -470 0 0 0.3 0.3 {}
C {sky130_stdcells/inv_1.sym} -240 -100 0 0 {name=x17 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -280 -100 0 0 {name=l105 sig_type=std_logic lab=d7}
C {lab_pin.sym} -200 -100 2 0 {name=l106 sig_type=std_logic lab=d7_b}
C {sky130_stdcells/nor2_1.sym} -240 0 0 0 {name=x27 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -300 -20 0 0 {name=l107 sig_type=std_logic lab=d7}
C {lab_pin.sym} -300 20 0 0 {name=l108 sig_type=std_logic lab=ref7}
C {lab_pin.sym} -180 0 2 0 {name=l109 sig_type=std_logic lab=low7}
C {sky130_stdcells/nor2_1.sym} -240 120 0 0 {name=x37 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -300 100 0 0 {name=l110 sig_type=std_logic lab=d7_b}
C {lab_pin.sym} -300 140 0 0 {name=l111 sig_type=std_logic lab=low7}
C {lab_pin.sym} -180 120 2 0 {name=l112 sig_type=std_logic lab=ref7}
C {sky130_fd_pr/nfet_01v8.sym} -240 260 0 0 {name=M17 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -220 230 2 0 {name=l113 sig_type=std_logic lab=vref}
C {lab_pin.sym} -260 260 0 0 {name=l114 sig_type=std_logic lab=ref7}
C {lab_pin.sym} -220 260 2 0 {name=l115 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -220 290 2 0 {name=l116 sig_type=std_logic lab=b7}
C {sky130_fd_pr/nfet_01v8.sym} -240 360 0 0 {name=M27 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -220 330 2 0 {name=l117 sig_type=std_logic lab=b7}
C {lab_pin.sym} -260 360 0 0 {name=l118 sig_type=std_logic lab=low7}
C {lab_pin.sym} -220 360 2 0 {name=l119 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -220 390 2 0 {name=l120 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} -60 -400 0 0 {name=C6[31:0] W=2 L=2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} -60 -430 2 0 {name=l121 sig_type=std_logic lab=top}
C {lab_pin.sym} -60 -370 2 0 {name=l122 sig_type=std_logic lab=b6}
T {32 u} -40 -470 0 0 0.3 0.3 {}
C {sky130_stdcells/inv_1.sym} -60 -100 0 0 {name=x16 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -100 -100 0 0 {name=l123 sig_type=std_logic lab=d6}
C {lab_pin.sym} -20 -100 2 0 {name=l124 sig_type=std_logic lab=d6_b}
C {sky130_stdcells/nor2_1.sym} -60 0 0 0 {name=x26 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -120 -20 0 0 {name=l125 sig_type=std_logic lab=d6}
C {lab_pin.sym} -120 20 0 0 {name=l126 sig_type=std_logic lab=ref6}
C {lab_pin.sym} 0 0 2 0 {name=l127 sig_type=std_logic lab=low6}
C {sky130_stdcells/nor2_1.sym} -60 120 0 0 {name=x36 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} -120 100 0 0 {name=l128 sig_type=std_logic lab=d6_b}
C {lab_pin.sym} -120 140 0 0 {name=l129 sig_type=std_logic lab=low6}
C {lab_pin.sym} 0 120 2 0 {name=l130 sig_type=std_logic lab=ref6}
C {sky130_fd_pr/nfet_01v8.sym} -60 260 0 0 {name=M16 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -40 230 2 0 {name=l131 sig_type=std_logic lab=vref}
C {lab_pin.sym} -80 260 0 0 {name=l132 sig_type=std_logic lab=ref6}
C {lab_pin.sym} -40 260 2 0 {name=l133 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -40 290 2 0 {name=l134 sig_type=std_logic lab=b6}
C {sky130_fd_pr/nfet_01v8.sym} -60 360 0 0 {name=M26 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -40 330 2 0 {name=l135 sig_type=std_logic lab=b6}
C {lab_pin.sym} -80 360 0 0 {name=l136 sig_type=std_logic lab=low6}
C {lab_pin.sym} -40 360 2 0 {name=l137 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -40 390 2 0 {name=l138 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 -400 0 0 {name=C5[15:0] W=2 L=2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 120 -430 2 0 {name=l139 sig_type=std_logic lab=top}
C {lab_pin.sym} 120 -370 2 0 {name=l140 sig_type=std_logic lab=b5}
T {16 u} 140 -470 0 0 0.3 0.3 {}
C {sky130_stdcells/inv_1.sym} 120 -100 0 0 {name=x15 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 80 -100 0 0 {name=l141 sig_type=std_logic lab=d5}
C {lab_pin.sym} 160 -100 2 0 {name=l142 sig_type=std_logic lab=d5_b}
C {sky130_stdcells/nor2_1.sym} 120 0 0 0 {name=x25 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 60 -20 0 0 {name=l143 sig_type=std_logic lab=d5}
C {lab_pin.sym} 60 20 0 0 {name=l144 sig_type=std_logic lab=ref5}
C {lab_pin.sym} 180 0 2 0 {name=l145 sig_type=std_logic lab=low5}
C {sky130_stdcells/nor2_1.sym} 120 120 0 0 {name=x35 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 60 100 0 0 {name=l146 sig_type=std_logic lab=d5_b}
C {lab_pin.sym} 60 140 0 0 {name=l147 sig_type=std_logic lab=low5}
C {lab_pin.sym} 180 120 2 0 {name=l148 sig_type=std_logic lab=ref5}
C {sky130_fd_pr/nfet_01v8.sym} 120 260 0 0 {name=M15 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 140 230 2 0 {name=l149 sig_type=std_logic lab=vref}
C {lab_pin.sym} 100 260 0 0 {name=l150 sig_type=std_logic lab=ref5}
C {lab_pin.sym} 140 260 2 0 {name=l151 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 140 290 2 0 {name=l152 sig_type=std_logic lab=b5}
C {sky130_fd_pr/nfet_01v8.sym} 120 360 0 0 {name=M25 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 140 330 2 0 {name=l153 sig_type=std_logic lab=b5}
C {lab_pin.sym} 100 360 0 0 {name=l154 sig_type=std_logic lab=low5}
C {lab_pin.sym} 140 360 2 0 {name=l155 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 140 390 2 0 {name=l156 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -400 0 0 {name=C4[7:0] W=2 L=2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 300 -430 2 0 {name=l157 sig_type=std_logic lab=top}
C {lab_pin.sym} 300 -370 2 0 {name=l158 sig_type=std_logic lab=b4}
T {8 u} 320 -470 0 0 0.3 0.3 {}
C {sky130_stdcells/inv_1.sym} 300 -100 0 0 {name=x14 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 260 -100 0 0 {name=l159 sig_type=std_logic lab=d4}
C {lab_pin.sym} 340 -100 2 0 {name=l160 sig_type=std_logic lab=d4_b}
C {sky130_stdcells/nor2_1.sym} 300 0 0 0 {name=x24 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 240 -20 0 0 {name=l161 sig_type=std_logic lab=d4}
C {lab_pin.sym} 240 20 0 0 {name=l162 sig_type=std_logic lab=ref4}
C {lab_pin.sym} 360 0 2 0 {name=l163 sig_type=std_logic lab=low4}
C {sky130_stdcells/nor2_1.sym} 300 120 0 0 {name=x34 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 240 100 0 0 {name=l164 sig_type=std_logic lab=d4_b}
C {lab_pin.sym} 240 140 0 0 {name=l165 sig_type=std_logic lab=low4}
C {lab_pin.sym} 360 120 2 0 {name=l166 sig_type=std_logic lab=ref4}
C {sky130_fd_pr/nfet_01v8.sym} 300 260 0 0 {name=M14 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 230 2 0 {name=l167 sig_type=std_logic lab=vref}
C {lab_pin.sym} 280 260 0 0 {name=l168 sig_type=std_logic lab=ref4}
C {lab_pin.sym} 320 260 2 0 {name=l169 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 290 2 0 {name=l170 sig_type=std_logic lab=b4}
C {sky130_fd_pr/nfet_01v8.sym} 300 360 0 0 {name=M24 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 330 2 0 {name=l171 sig_type=std_logic lab=b4}
C {lab_pin.sym} 280 360 0 0 {name=l172 sig_type=std_logic lab=low4}
C {lab_pin.sym} 320 360 2 0 {name=l173 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 390 2 0 {name=l174 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 -400 0 0 {name=C3[3:0] W=2 L=2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 480 -430 2 0 {name=l175 sig_type=std_logic lab=top}
C {lab_pin.sym} 480 -370 2 0 {name=l176 sig_type=std_logic lab=b3}
T {4 u} 500 -470 0 0 0.3 0.3 {}
C {sky130_stdcells/inv_1.sym} 480 -100 0 0 {name=x13 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 440 -100 0 0 {name=l177 sig_type=std_logic lab=d3}
C {lab_pin.sym} 520 -100 2 0 {name=l178 sig_type=std_logic lab=d3_b}
C {sky130_stdcells/nor2_1.sym} 480 0 0 0 {name=x23 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 420 -20 0 0 {name=l179 sig_type=std_logic lab=d3}
C {lab_pin.sym} 420 20 0 0 {name=l180 sig_type=std_logic lab=ref3}
C {lab_pin.sym} 540 0 2 0 {name=l181 sig_type=std_logic lab=low3}
C {sky130_stdcells/nor2_1.sym} 480 120 0 0 {name=x33 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 420 100 0 0 {name=l182 sig_type=std_logic lab=d3_b}
C {lab_pin.sym} 420 140 0 0 {name=l183 sig_type=std_logic lab=low3}
C {lab_pin.sym} 540 120 2 0 {name=l184 sig_type=std_logic lab=ref3}
C {sky130_fd_pr/nfet_01v8.sym} 480 260 0 0 {name=M13 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 230 2 0 {name=l185 sig_type=std_logic lab=vref}
C {lab_pin.sym} 460 260 0 0 {name=l186 sig_type=std_logic lab=ref3}
C {lab_pin.sym} 500 260 2 0 {name=l187 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 290 2 0 {name=l188 sig_type=std_logic lab=b3}
C {sky130_fd_pr/nfet_01v8.sym} 480 360 0 0 {name=M23 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 330 2 0 {name=l189 sig_type=std_logic lab=b3}
C {lab_pin.sym} 460 360 0 0 {name=l190 sig_type=std_logic lab=low3}
C {lab_pin.sym} 500 360 2 0 {name=l191 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 390 2 0 {name=l192 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 660 -400 0 0 {name=C2[1:0] W=2 L=2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 660 -430 2 0 {name=l193 sig_type=std_logic lab=top}
C {lab_pin.sym} 660 -370 2 0 {name=l194 sig_type=std_logic lab=b2}
T {2 u} 680 -470 0 0 0.3 0.3 {}
C {sky130_stdcells/inv_1.sym} 660 -100 0 0 {name=x12 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 620 -100 0 0 {name=l195 sig_type=std_logic lab=d2}
C {lab_pin.sym} 700 -100 2 0 {name=l196 sig_type=std_logic lab=d2_b}
C {sky130_stdcells/nor2_1.sym} 660 0 0 0 {name=x22 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 600 -20 0 0 {name=l197 sig_type=std_logic lab=d2}
C {lab_pin.sym} 600 20 0 0 {name=l198 sig_type=std_logic lab=ref2}
C {lab_pin.sym} 720 0 2 0 {name=l199 sig_type=std_logic lab=low2}
C {sky130_stdcells/nor2_1.sym} 660 120 0 0 {name=x32 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 600 100 0 0 {name=l200 sig_type=std_logic lab=d2_b}
C {lab_pin.sym} 600 140 0 0 {name=l201 sig_type=std_logic lab=low2}
C {lab_pin.sym} 720 120 2 0 {name=l202 sig_type=std_logic lab=ref2}
C {sky130_fd_pr/nfet_01v8.sym} 660 260 0 0 {name=M12 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 230 2 0 {name=l203 sig_type=std_logic lab=vref}
C {lab_pin.sym} 640 260 0 0 {name=l204 sig_type=std_logic lab=ref2}
C {lab_pin.sym} 680 260 2 0 {name=l205 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 680 290 2 0 {name=l206 sig_type=std_logic lab=b2}
C {sky130_fd_pr/nfet_01v8.sym} 660 360 0 0 {name=M22 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 330 2 0 {name=l207 sig_type=std_logic lab=b2}
C {lab_pin.sym} 640 360 0 0 {name=l208 sig_type=std_logic lab=low2}
C {lab_pin.sym} 680 360 2 0 {name=l209 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 680 390 2 0 {name=l210 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 -400 0 0 {name=C1 W=2 L=2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 840 -430 2 0 {name=l211 sig_type=std_logic lab=top}
C {lab_pin.sym} 840 -370 2 0 {name=l212 sig_type=std_logic lab=b1}
T {1 u} 860 -470 0 0 0.3 0.3 {}
C {sky130_stdcells/inv_1.sym} 840 -100 0 0 {name=x11 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 800 -100 0 0 {name=l213 sig_type=std_logic lab=d1}
C {lab_pin.sym} 880 -100 2 0 {name=l214 sig_type=std_logic lab=d1_b}
C {sky130_stdcells/nor2_1.sym} 840 0 0 0 {name=x21 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 780 -20 0 0 {name=l215 sig_type=std_logic lab=d1}
C {lab_pin.sym} 780 20 0 0 {name=l216 sig_type=std_logic lab=ref1}
C {lab_pin.sym} 900 0 2 0 {name=l217 sig_type=std_logic lab=low1}
C {sky130_stdcells/nor2_1.sym} 840 120 0 0 {name=x31 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 780 100 0 0 {name=l218 sig_type=std_logic lab=d1_b}
C {lab_pin.sym} 780 140 0 0 {name=l219 sig_type=std_logic lab=low1}
C {lab_pin.sym} 900 120 2 0 {name=l220 sig_type=std_logic lab=ref1}
C {sky130_fd_pr/nfet_01v8.sym} 840 260 0 0 {name=M11 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 230 2 0 {name=l221 sig_type=std_logic lab=vref}
C {lab_pin.sym} 820 260 0 0 {name=l222 sig_type=std_logic lab=ref1}
C {lab_pin.sym} 860 260 2 0 {name=l223 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860 290 2 0 {name=l224 sig_type=std_logic lab=b1}
C {sky130_fd_pr/nfet_01v8.sym} 840 360 0 0 {name=M21 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 330 2 0 {name=l225 sig_type=std_logic lab=b1}
C {lab_pin.sym} 820 360 0 0 {name=l226 sig_type=std_logic lab=low1}
C {lab_pin.sym} 860 360 2 0 {name=l227 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860 390 2 0 {name=l228 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1020 -420 0 0 {name=C0A W=2 L=2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1020 -450 2 0 {name=l229 sig_type=std_logic lab=top}
C {lab_pin.sym} 1020 -390 2 0 {name=l230 sig_type=std_logic lab=half0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1020 -340 0 0 {name=C0B W=2 L=2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1020 -370 2 0 {name=l231 sig_type=std_logic lab=half0}
C {lab_pin.sym} 1020 -310 2 0 {name=l232 sig_type=std_logic lab=b0}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -380 0 0 {name=M30 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -410 2 0 {name=l233 sig_type=std_logic lab=half0}
C {lab_pin.sym} 1080 -380 0 0 {name=l234 sig_type=std_logic lab=track}
C {lab_pin.sym} 1120 -380 2 0 {name=l235 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1120 -350 2 0 {name=l236 sig_type=std_logic lab=VSS}
T {0.5 u} 1040 -470 0 0 0.3 0.3 {}
C {sky130_stdcells/inv_1.sym} 1020 -100 0 0 {name=x10 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 980 -100 0 0 {name=l237 sig_type=std_logic lab=d0}
C {lab_pin.sym} 1060 -100 2 0 {name=l238 sig_type=std_logic lab=d0_b}
C {sky130_stdcells/nor2_1.sym} 1020 0 0 0 {name=x20 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 960 -20 0 0 {name=l239 sig_type=std_logic lab=d0}
C {lab_pin.sym} 960 20 0 0 {name=l240 sig_type=std_logic lab=ref0}
C {lab_pin.sym} 1080 0 2 0 {name=l241 sig_type=std_logic lab=low0}
C {sky130_stdcells/nor2_1.sym} 1020 120 0 0 {name=x30 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 960 100 0 0 {name=l242 sig_type=std_logic lab=d0_b}
C {lab_pin.sym} 960 140 0 0 {name=l243 sig_type=std_logic lab=low0}
C {lab_pin.sym} 1080 120 2 0 {name=l244 sig_type=std_logic lab=ref0}
C {sky130_fd_pr/nfet_01v8.sym} 1020 260 0 0 {name=M10 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1040 230 2 0 {name=l245 sig_type=std_logic lab=vref}
C {lab_pin.sym} 1000 260 0 0 {name=l246 sig_type=std_logic lab=ref0}
C {lab_pin.sym} 1040 260 2 0 {name=l247 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1040 290 2 0 {name=l248 sig_type=std_logic lab=b0}
C {sky130_fd_pr/nfet_01v8.sym} 1020 360 0 0 {name=M20 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1040 330 2 0 {name=l249 sig_type=std_logic lab=b0}
C {lab_pin.sym} 1000 360 0 0 {name=l250 sig_type=std_logic lab=low0}
C {lab_pin.sym} 1040 360 2 0 {name=l251 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1040 390 2 0 {name=l252 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 -420 0 0 {name=CTA W=2 L=2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1200 -450 2 0 {name=l253 sig_type=std_logic lab=top}
C {lab_pin.sym} 1200 -390 2 0 {name=l254 sig_type=std_logic lab=half_t}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 -340 0 0 {name=CTB W=2 L=2 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1200 -370 2 0 {name=l255 sig_type=std_logic lab=half_t}
C {lab_pin.sym} 1200 -310 2 0 {name=l256 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1280 -380 0 0 {name=M31 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1300 -410 2 0 {name=l257 sig_type=std_logic lab=half_t}
C {lab_pin.sym} 1260 -380 0 0 {name=l258 sig_type=std_logic lab=track}
C {lab_pin.sym} 1300 -380 2 0 {name=l259 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1300 -350 2 0 {name=l260 sig_type=std_logic lab=VSS}
T {termination, 0.5 u} 1220 -480 0 0 0.3 0.3 {}
T {Units 2x2 um, 9.2 fF, 512 u in all (4.7 pF). Half units are two units in series,
so the array stays at 512 units. M30 M31 clear the floating midpoints while the top plate tracks.} -640 540 0 0 0.3 0.3 {}
T {M10-M19 to vref, M20-M29 to VSS: NMOS both ways because vref is about 0.71 V.
Widths halve from the MSB (16/8 um), which settles within 0.01 LSB in 10 ns at ss_hot.
The NOR pair breaks before it makes, so vref never shorts to VSS.} -640 420 0 0 0.3 0.3 {}
