v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
pips_comparator.sch   StrongARM comparator with SR latch
------------------------------------------------------------} -600 -900 0 0 0.4 0.4 {}
C {iopin.sym} -560 -760 0 0 {name=p1 lab=VDD}
C {iopin.sym} -560 -730 0 0 {name=p2 lab=VSS}
C {ipin.sym} -560 -700 0 0 {name=p3 lab=inp}
C {ipin.sym} -560 -670 0 0 {name=p4 lab=inn}
C {ipin.sym} -560 -640 0 0 {name=p5 lab=clk}
C {opin.sym} -560 -610 0 0 {name=p6 lab=outp}
C {opin.sym} -560 -580 0 0 {name=p7 lab=outn}
C {sky130_fd_pr/pfet_01v8.sym} 0 -500 0 0 {name=M5 L=0.5 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -530 2 0 {name=l8 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 -500 0 0 {name=l9 sig_type=std_logic lab=y}
C {lab_pin.sym} 20 -500 2 0 {name=l10 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -470 2 0 {name=l11 sig_type=std_logic lab=x}
C {sky130_fd_pr/pfet_01v8.sym} 240 -500 0 0 {name=M6 L=0.5 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 -530 2 0 {name=l12 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 -500 0 0 {name=l13 sig_type=std_logic lab=x}
C {lab_pin.sym} 260 -500 2 0 {name=l14 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 260 -470 2 0 {name=l15 sig_type=std_logic lab=y}
T {M5 M6 W/L 4/0.5: matched,
behind the input gain} -40 -600 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -240 -500 0 0 {name=M7 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -220 -530 2 0 {name=l16 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -260 -500 0 0 {name=l17 sig_type=std_logic lab=clk}
C {lab_pin.sym} -220 -500 2 0 {name=l18 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -220 -470 2 0 {name=l19 sig_type=std_logic lab=x}
C {sky130_fd_pr/pfet_01v8.sym} 480 -500 0 0 {name=M8 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 -530 2 0 {name=l20 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 460 -500 0 0 {name=l21 sig_type=std_logic lab=clk}
C {lab_pin.sym} 500 -500 2 0 {name=l22 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 500 -470 2 0 {name=l23 sig_type=std_logic lab=y}
C {sky130_fd_pr/pfet_01v8.sym} -240 -300 0 0 {name=M9 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -220 -330 2 0 {name=l24 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -260 -300 0 0 {name=l25 sig_type=std_logic lab=clk}
C {lab_pin.sym} -220 -300 2 0 {name=l26 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -220 -270 2 0 {name=l27 sig_type=std_logic lab=p}
C {sky130_fd_pr/pfet_01v8.sym} 480 -300 0 0 {name=M10 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 500 -330 2 0 {name=l28 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 460 -300 0 0 {name=l29 sig_type=std_logic lab=clk}
C {lab_pin.sym} 500 -300 2 0 {name=l30 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 500 -270 2 0 {name=l31 sig_type=std_logic lab=q}
T {M7-M10 W/L 2/0.15: precharge
well inside half a clock} -440 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -300 0 0 {name=M3 L=0.5 W=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -330 2 0 {name=l32 sig_type=std_logic lab=x}
C {lab_pin.sym} -20 -300 0 0 {name=l33 sig_type=std_logic lab=y}
C {lab_pin.sym} 20 -300 2 0 {name=l34 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -270 2 0 {name=l35 sig_type=std_logic lab=p}
C {sky130_fd_pr/nfet_01v8.sym} 240 -300 0 0 {name=M4 L=0.5 W=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 -330 2 0 {name=l36 sig_type=std_logic lab=y}
C {lab_pin.sym} 220 -300 0 0 {name=l37 sig_type=std_logic lab=x}
C {lab_pin.sym} 260 -300 2 0 {name=l38 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 260 -270 2 0 {name=l39 sig_type=std_logic lab=q}
T {M3 M4 W/L 8/0.5: matched,
behind the input gain} 40 -380 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=M1 L=0.5 W=80 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -130 2 0 {name=l40 sig_type=std_logic lab=p}
C {lab_pin.sym} -20 -100 0 0 {name=l41 sig_type=std_logic lab=inp}
C {lab_pin.sym} 20 -100 2 0 {name=l42 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -70 2 0 {name=l43 sig_type=std_logic lab=tail}
C {sky130_fd_pr/nfet_01v8.sym} 240 -100 0 0 {name=M2 L=0.5 W=80 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 260 -130 2 0 {name=l44 sig_type=std_logic lab=q}
C {lab_pin.sym} 220 -100 0 0 {name=l45 sig_type=std_logic lab=inn}
C {lab_pin.sym} 260 -100 2 0 {name=l46 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 260 -70 2 0 {name=l47 sig_type=std_logic lab=tail}
T {M1 M2 W/L 80/0.5: 40 um2 of gate
for about 1 mV offset sigma} 40 -190 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -140 -100 0 0 {name=C1 W=10 L=10 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} -140 -130 2 0 {name=l48 sig_type=std_logic lab=p}
C {lab_pin.sym} -140 -70 2 0 {name=l49 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -100 0 0 {name=C2 W=10 L=10 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 400 -130 2 0 {name=l50 sig_type=std_logic lab=q}
C {lab_pin.sym} 400 -70 2 0 {name=l51 sig_type=std_logic lab=VSS}
T {C1 C2 10x10 um: integrate long
enough for 0.1 mV rms noise} 420 -60 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 120 100 0 0 {name=M0 L=0.5 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 140 70 2 0 {name=l52 sig_type=std_logic lab=tail}
C {lab_pin.sym} 100 100 0 0 {name=l53 sig_type=std_logic lab=clk}
C {lab_pin.sym} 140 100 2 0 {name=l54 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 140 130 2 0 {name=l55 sig_type=std_logic lab=VSS}
T {M0 W/L 1.5/0.5: limits the tail current,
keeps the pair in moderate inversion} 160 140 0 0 0.3 0.3 {}
C {sky130_stdcells/inv_1.sym} 740 -400 0 0 {name=x1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 700 -400 0 0 {name=l56 sig_type=std_logic lab=x}
C {lab_pin.sym} 780 -400 2 0 {name=l57 sig_type=std_logic lab=set}
C {sky130_stdcells/inv_1.sym} 740 -200 0 0 {name=x2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 700 -200 0 0 {name=l58 sig_type=std_logic lab=y}
C {lab_pin.sym} 780 -200 2 0 {name=l59 sig_type=std_logic lab=reset}
T {x1 x2: equal loads on x and y
whatever the latch holds} 660 -500 0 0 0.3 0.3 {}
C {sky130_stdcells/nor2_1.sym} 960 -400 0 0 {name=x3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 900 -420 0 0 {name=l60 sig_type=std_logic lab=reset}
C {lab_pin.sym} 900 -380 0 0 {name=l61 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1020 -400 2 0 {name=l62 sig_type=std_logic lab=outp}
C {sky130_stdcells/nor2_1.sym} 960 -200 0 0 {name=x4 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 900 -220 0 0 {name=l63 sig_type=std_logic lab=set}
C {lab_pin.sym} 900 -180 0 0 {name=l64 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1020 -200 2 0 {name=l65 sig_type=std_logic lab=outn}
T {SR latch: holds the decision} 900 -500 0 0 0.3 0.3 {}
