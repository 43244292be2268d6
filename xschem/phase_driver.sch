v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -700 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -700 -360 0 0 {name=p2 lab=VSS}
C {ipin.sym} -700 -320 0 0 {name=p3 lab=VTRIM}
C {ipin.sym} -700 -280 0 0 {name=p4 lab=VBN}
C {ipin.sym} -700 -240 0 0 {name=p5 lab=PD}
C {ipin.sym} -700 -200 0 0 {name=p6 lab=PH_RST}
C {ipin.sym} -700 -160 0 0 {name=p7 lab=PH_SUB}
C {ipin.sym} -700 -120 0 0 {name=p8 lab=PH_SAMP}
C {ipin.sym} -700 -80 0 0 {name=p9 lab=PH_SELJ}
C {ipin.sym} -700 -40 0 0 {name=p10 lab=PH_SEL}
C {ipin.sym} -700 0 0 0 {name=p11 lab=PH_SH}
C {ipin.sym} -700 40 0 0 {name=p12 lab=TRIM0}
C {ipin.sym} -700 80 0 0 {name=p13 lab=TRIM1}
C {ipin.sym} -700 120 0 0 {name=p14 lab=TRIM2}
C {ipin.sym} -700 160 0 0 {name=p15 lab=TRIM3}
C {opin.sym} -700 200 0 1 {name=p16 lab=RST}
C {opin.sym} -700 240 0 1 {name=p17 lab=SUB_N}
C {opin.sym} -700 280 0 1 {name=p18 lab=SAMP}
C {opin.sym} -700 320 0 1 {name=p19 lab=DUMF}
C {opin.sym} -700 360 0 1 {name=p20 lab=DUM0}
C {opin.sym} -700 400 0 1 {name=p21 lab=DUM1}
C {opin.sym} -700 440 0 1 {name=p22 lab=DUM2}
C {opin.sym} -700 480 0 1 {name=p23 lab=DUM3}
C {opin.sym} -700 520 0 1 {name=p24 lab=SELJ_N}
C {opin.sym} -700 560 0 1 {name=p25 lab=SEL}
C {opin.sym} -700 600 0 1 {name=p26 lab=SH}
T {SAMPLE EDGE} -300 -500 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 -400 0 0 {name=MAP W=0.84 L=0.15 nf=1 mult=1
ad=0.2436 pd=2.26 as=0.2436 ps=2.26
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 -430 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} -220 -400 0 0 {name=l26 lab=PH_SAMP}
C {lab_pin.sym} -180 -370 0 1 {name=l27 lab=SAMP_N}
C {lab_pin.sym} -180 -400 0 1 {name=l28 lab=VDD}
T {sharpens the input edge} -110 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 -300 0 0 {name=MAN W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 pd=1.42 as=0.1218 ps=1.42
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 -330 0 1 {name=l29 lab=SAMP_N}
C {lab_pin.sym} -220 -300 0 0 {name=l30 lab=PH_SAMP}
C {lab_pin.sym} -180 -270 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} -180 -300 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 100 -400 0 0 {name=MBP W=2 L=0.15 nf=1 mult=1
ad=0.58 pd=4.58 as=0.58 ps=4.58
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -430 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 80 -400 0 0 {name=l34 lab=SAMP_N}
C {lab_pin.sym} 120 -370 0 1 {name=l35 lab=SAMP_COPY}
C {lab_pin.sym} 120 -400 0 1 {name=l36 lab=VDD}
T {drives DUMF and the four trim gates} 190 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -300 0 0 {name=MBN W=1 L=0.15 nf=1 mult=1
ad=0.29 pd=2.58 as=0.29 ps=2.58
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -330 0 1 {name=l37 lab=SAMP_COPY}
C {lab_pin.sym} 80 -300 0 0 {name=l38 lab=SAMP_N}
C {lab_pin.sym} 120 -270 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 120 -300 0 1 {name=l40 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 100 -150 0 0 {name=MPN W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 pd=1.42 as=0.1218 ps=1.42
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -180 0 1 {name=l41 lab=SAMP_N}
C {lab_pin.sym} 80 -150 0 0 {name=l42 lab=VDD}
C {lab_pin.sym} 120 -120 0 1 {name=l43 lab=SAMP_N_PASS}
C {lab_pin.sym} 120 -150 0 1 {name=l44 lab=VSS}
T {always-on pass gate in place of an inverter, matches the delay of MB} 190 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -50 0 0 {name=MPP W=0.84 L=0.15 nf=1 mult=1
ad=0.2436 pd=2.26 as=0.2436 ps=2.26
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -80 0 1 {name=l45 lab=SAMP_N_PASS}
C {lab_pin.sym} 80 -50 0 0 {name=l46 lab=VSS}
C {lab_pin.sym} 120 -20 0 1 {name=l47 lab=SAMP_N}
C {lab_pin.sym} 120 -50 0 1 {name=l48 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -400 0 0 {name=MCP W=2 L=0.35 nf=1 mult=1
ad=0.58 pd=4.58 as=0.58 ps=4.58
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -430 0 1 {name=l300 lab=VSAMP}
C {lab_pin.sym} 380 -400 0 0 {name=l301 lab=SAMP_N_PASS}
C {lab_pin.sym} 420 -370 0 1 {name=l302 lab=SAMP}
C {lab_pin.sym} 420 -400 0 1 {name=l303 lab=VSAMP}
T {SAMP high is VSAMP, lvt for drive at 1 V, body on source} 490 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -300 0 0 {name=MCN W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 pd=1.42 as=0.1218 ps=1.42
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -330 0 1 {name=l53 lab=SAMP}
C {lab_pin.sym} 380 -300 0 0 {name=l54 lab=SAMP_N_PASS}
C {lab_pin.sym} 420 -270 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 420 -300 0 1 {name=l56 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -150 0 0 {name=MDP W=2 L=0.35 nf=1 mult=1
ad=0.58 pd=4.58 as=0.58 ps=4.58
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -180 0 1 {name=l400 lab=DUMF_TOP}
C {lab_pin.sym} 380 -150 0 0 {name=l401 lab=SAMP_COPY}
C {lab_pin.sym} 420 -120 0 1 {name=l402 lab=DUMF}
C {lab_pin.sym} 420 -150 0 1 {name=l403 lab=VSAMP}
T {DUMF high is VSAMP, same device as MCP} 490 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -50 0 0 {name=MDN W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 pd=1.42 as=0.1218 ps=1.42
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -80 0 1 {name=l61 lab=DUMF}
C {lab_pin.sym} 380 -50 0 0 {name=l62 lab=SAMP_COPY}
C {lab_pin.sym} 420 -20 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 420 -50 0 1 {name=l64 lab=VSS}
T {TRIM GATES} 700 -500 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -400 0 0 {name=MT0P W=0.84 L=0.15 nf=1 mult=1
ad=0.2436 pd=2.26 as=0.2436 ps=2.26
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -430 0 1 {name=l65 lab=VDD}
C {lab_pin.sym} 780 -400 0 0 {name=l66 lab=TRIM0}
C {lab_pin.sym} 820 -370 0 1 {name=l67 lab=TRIM0_N}
C {lab_pin.sym} 820 -400 0 1 {name=l68 lab=VDD}
T {static} 890 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -300 0 0 {name=MT0N W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 pd=1.42 as=0.1218 ps=1.42
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -330 0 1 {name=l69 lab=TRIM0_N}
C {lab_pin.sym} 780 -300 0 0 {name=l70 lab=TRIM0}
C {lab_pin.sym} 820 -270 0 1 {name=l71 lab=TRIM0_SERIES}
C {lab_pin.sym} 820 -300 0 1 {name=l72 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -150 0 0 {name=MU0 W=8 L=0.35 nf=1 mult=1
ad=2.32 pd=16.58 as=2.32 ps=16.58
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 -180 0 1 {name=l73 lab=PULL0}
C {lab_pin.sym} 780 -150 0 0 {name=l74 lab=TRIM0_N}
C {lab_pin.sym} 820 -120 0 1 {name=l75 lab=VTRIM}
C {lab_pin.sym} 820 -150 0 1 {name=l76 lab=VDD}
T {W=8: DUM rises 0.17 ns after SAMP falls} 890 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -50 0 0 {name=MV0 W=8 L=0.35 nf=1 mult=1
ad=2.32 pd=16.58 as=2.32 ps=16.58
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 -80 0 1 {name=l77 lab=DUM0}
C {lab_pin.sym} 780 -50 0 0 {name=l78 lab=SAMP_COPY}
C {lab_pin.sym} 820 -20 0 1 {name=l79 lab=PULL0}
C {lab_pin.sym} 820 -50 0 1 {name=l80 lab=VDD}
T {same size as MU} 890 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 50 0 0 {name=MW0 W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 pd=1.42 as=0.1218 ps=1.42
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 20 0 1 {name=l81 lab=DUM0}
C {lab_pin.sym} 780 50 0 0 {name=l82 lab=SAMP_COPY}
C {lab_pin.sym} 820 80 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 820 50 0 1 {name=l84 lab=VSS}
T {pull-down} 890 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 50 0 0 {name=MX0 W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 pd=1.42 as=0.1218 ps=1.42
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 20 0 1 {name=l85 lab=DUM0}
C {lab_pin.sym} 980 50 0 0 {name=l86 lab=TRIM0_N}
C {lab_pin.sym} 1020 80 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 1020 50 0 1 {name=l88 lab=VSS}
T {holds an unused segment low} 1090 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -400 0 0 {name=MT1P W=0.84 L=0.15 nf=1 mult=1
ad=0.2436 pd=2.26 as=0.2436 ps=2.26
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -430 0 1 {name=l89 lab=VDD}
C {lab_pin.sym} 1280 -400 0 0 {name=l90 lab=TRIM1}
C {lab_pin.sym} 1320 -370 0 1 {name=l91 lab=TRIM1_N}
C {lab_pin.sym} 1320 -400 0 1 {name=l92 lab=VDD}
T {static} 1390 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -300 0 0 {name=MT1N W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 pd=1.42 as=0.1218 ps=1.42
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -330 0 1 {name=l93 lab=TRIM1_N}
C {lab_pin.sym} 1280 -300 0 0 {name=l94 lab=TRIM1}
C {lab_pin.sym} 1320 -270 0 1 {name=l95 lab=TRIM1_SERIES}
C {lab_pin.sym} 1320 -300 0 1 {name=l96 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 -150 0 0 {name=MU1 W=8 L=0.35 nf=1 mult=1
ad=2.32 pd=16.58 as=2.32 ps=16.58
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1320 -180 0 1 {name=l97 lab=PULL1}
C {lab_pin.sym} 1280 -150 0 0 {name=l98 lab=TRIM1_N}
C {lab_pin.sym} 1320 -120 0 1 {name=l99 lab=VTRIM}
C {lab_pin.sym} 1320 -150 0 1 {name=l100 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 -50 0 0 {name=MV1 W=8 L=0.35 nf=1 mult=1
ad=2.32 pd=16.58 as=2.32 ps=16.58
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1320 -80 0 1 {name=l101 lab=DUM1}
C {lab_pin.sym} 1280 -50 0 0 {name=l102 lab=SAMP_COPY}
C {lab_pin.sym} 1320 -20 0 1 {name=l103 lab=PULL1}
C {lab_pin.sym} 1320 -50 0 1 {name=l104 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1300 50 0 0 {name=MW1 W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 pd=1.42 as=0.1218 ps=1.42
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 20 0 1 {name=l105 lab=DUM1}
C {lab_pin.sym} 1280 50 0 0 {name=l106 lab=SAMP_COPY}
C {lab_pin.sym} 1320 80 0 1 {name=l107 lab=VSS}
C {lab_pin.sym} 1320 50 0 1 {name=l108 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 50 0 0 {name=MX1 W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 pd=1.42 as=0.1218 ps=1.42
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 20 0 1 {name=l109 lab=DUM1}
C {lab_pin.sym} 1480 50 0 0 {name=l110 lab=TRIM1_N}
C {lab_pin.sym} 1520 80 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 1520 50 0 1 {name=l112 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -400 0 0 {name=MT2P W=0.84 L=0.15 nf=1 mult=1
ad=0.2436 pd=2.26 as=0.2436 ps=2.26
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -430 0 1 {name=l113 lab=VDD}
C {lab_pin.sym} 1780 -400 0 0 {name=l114 lab=TRIM2}
C {lab_pin.sym} 1820 -370 0 1 {name=l115 lab=TRIM2_N}
C {lab_pin.sym} 1820 -400 0 1 {name=l116 lab=VDD}
T {static} 1890 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -300 0 0 {name=MT2N W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 pd=1.42 as=0.1218 ps=1.42
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -330 0 1 {name=l117 lab=TRIM2_N}
C {lab_pin.sym} 1780 -300 0 0 {name=l118 lab=TRIM2}
C {lab_pin.sym} 1820 -270 0 1 {name=l119 lab=TRIM2_SERIES}
C {lab_pin.sym} 1820 -300 0 1 {name=l120 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 -150 0 0 {name=MU2 W=8 L=0.35 nf=1 mult=1
ad=2.32 pd=16.58 as=2.32 ps=16.58
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 -180 0 1 {name=l121 lab=PULL2}
C {lab_pin.sym} 1780 -150 0 0 {name=l122 lab=TRIM2_N}
C {lab_pin.sym} 1820 -120 0 1 {name=l123 lab=VTRIM}
C {lab_pin.sym} 1820 -150 0 1 {name=l124 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 -50 0 0 {name=MV2 W=8 L=0.35 nf=1 mult=1
ad=2.32 pd=16.58 as=2.32 ps=16.58
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 -80 0 1 {name=l125 lab=DUM2}
C {lab_pin.sym} 1780 -50 0 0 {name=l126 lab=SAMP_COPY}
C {lab_pin.sym} 1820 -20 0 1 {name=l127 lab=PULL2}
C {lab_pin.sym} 1820 -50 0 1 {name=l128 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 50 0 0 {name=MW2 W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 pd=1.42 as=0.1218 ps=1.42
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 20 0 1 {name=l129 lab=DUM2}
C {lab_pin.sym} 1780 50 0 0 {name=l130 lab=SAMP_COPY}
C {lab_pin.sym} 1820 80 0 1 {name=l131 lab=VSS}
C {lab_pin.sym} 1820 50 0 1 {name=l132 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2000 50 0 0 {name=MX2 W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 pd=1.42 as=0.1218 ps=1.42
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 20 0 1 {name=l133 lab=DUM2}
C {lab_pin.sym} 1980 50 0 0 {name=l134 lab=TRIM2_N}
C {lab_pin.sym} 2020 80 0 1 {name=l135 lab=VSS}
C {lab_pin.sym} 2020 50 0 1 {name=l136 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2300 -400 0 0 {name=MT3P W=0.84 L=0.15 nf=1 mult=1
ad=0.2436 pd=2.26 as=0.2436 ps=2.26
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 -430 0 1 {name=l137 lab=VDD}
C {lab_pin.sym} 2280 -400 0 0 {name=l138 lab=TRIM3}
C {lab_pin.sym} 2320 -370 0 1 {name=l139 lab=TRIM3_N}
C {lab_pin.sym} 2320 -400 0 1 {name=l140 lab=VDD}
T {static} 2390 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 -300 0 0 {name=MT3N W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 pd=1.42 as=0.1218 ps=1.42
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 -330 0 1 {name=l141 lab=TRIM3_N}
C {lab_pin.sym} 2280 -300 0 0 {name=l142 lab=TRIM3}
C {lab_pin.sym} 2320 -270 0 1 {name=l143 lab=TRIM3_SERIES}
C {lab_pin.sym} 2320 -300 0 1 {name=l144 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2300 -150 0 0 {name=MU3 W=8 L=0.35 nf=1 mult=1
ad=2.32 pd=16.58 as=2.32 ps=16.58
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2320 -180 0 1 {name=l145 lab=PULL3}
C {lab_pin.sym} 2280 -150 0 0 {name=l146 lab=TRIM3_N}
C {lab_pin.sym} 2320 -120 0 1 {name=l147 lab=VTRIM}
C {lab_pin.sym} 2320 -150 0 1 {name=l148 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2300 -50 0 0 {name=MV3 W=8 L=0.35 nf=1 mult=1
ad=2.32 pd=16.58 as=2.32 ps=16.58
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2320 -80 0 1 {name=l149 lab=DUM3}
C {lab_pin.sym} 2280 -50 0 0 {name=l150 lab=SAMP_COPY}
C {lab_pin.sym} 2320 -20 0 1 {name=l151 lab=PULL3}
C {lab_pin.sym} 2320 -50 0 1 {name=l152 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2300 50 0 0 {name=MW3 W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 pd=1.42 as=0.1218 ps=1.42
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 20 0 1 {name=l153 lab=DUM3}
C {lab_pin.sym} 2280 50 0 0 {name=l154 lab=SAMP_COPY}
C {lab_pin.sym} 2320 80 0 1 {name=l155 lab=VSS}
C {lab_pin.sym} 2320 50 0 1 {name=l156 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2500 50 0 0 {name=MX3 W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 pd=1.42 as=0.1218 ps=1.42
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 20 0 1 {name=l157 lab=DUM3}
C {lab_pin.sym} 2480 50 0 0 {name=l158 lab=TRIM3_N}
C {lab_pin.sym} 2520 80 0 1 {name=l159 lab=VSS}
C {lab_pin.sym} 2520 50 0 1 {name=l160 lab=VSS}
T {ROW LINES} -300 250 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 350 0 0 {name=MR1P W=0.84 L=0.15 nf=1 mult=1
ad=0.2436 pd=2.26 as=0.2436 ps=2.26
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 320 0 1 {name=l161 lab=VDD}
C {lab_pin.sym} -220 350 0 0 {name=l162 lab=PH_RST}
C {lab_pin.sym} -180 380 0 1 {name=l163 lab=RST_N}
C {lab_pin.sym} -180 350 0 1 {name=l164 lab=VDD}
T {first stage} -110 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 450 0 0 {name=MR1N W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 pd=1.42 as=0.1218 ps=1.42
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 420 0 1 {name=l165 lab=RST_N}
C {lab_pin.sym} -220 450 0 0 {name=l166 lab=PH_RST}
C {lab_pin.sym} -180 480 0 1 {name=l167 lab=VSS}
C {lab_pin.sym} -180 450 0 1 {name=l168 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 100 350 0 0 {name=MR2P W=1.0 L=0.15 nf=1 mult=1
ad=0.29 pd=2.58 as=0.29 ps=2.58
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 320 0 1 {name=l169 lab=VDD}
C {lab_pin.sym} 80 350 0 0 {name=l170 lab=RST_N}
C {lab_pin.sym} 120 380 0 1 {name=l171 lab=RST}
C {lab_pin.sym} 120 350 0 1 {name=l172 lab=VDD}
T {row line} 190 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 450 0 0 {name=MR2N W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 pd=1.42 as=0.1218 ps=1.42
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 420 0 1 {name=l173 lab=RST}
C {lab_pin.sym} 80 450 0 0 {name=l174 lab=RST_N}
C {lab_pin.sym} 120 480 0 1 {name=l175 lab=VSS}
C {lab_pin.sym} 120 450 0 1 {name=l176 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 350 0 0 {name=MSP W=1.0 L=0.15 nf=1 mult=1
ad=0.29 pd=2.58 as=0.29 ps=2.58
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 320 0 1 {name=l177 lab=VDD}
C {lab_pin.sym} 380 350 0 0 {name=l178 lab=PH_SUB}
C {lab_pin.sym} 420 380 0 1 {name=l179 lab=SUB_N}
C {lab_pin.sym} 420 350 0 1 {name=l180 lab=VDD}
T {row line} 490 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 450 0 0 {name=MSN W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 pd=1.42 as=0.1218 ps=1.42
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 420 0 1 {name=l181 lab=SUB_N}
C {lab_pin.sym} 380 450 0 0 {name=l182 lab=PH_SUB}
C {lab_pin.sym} 420 480 0 1 {name=l183 lab=VSS}
C {lab_pin.sym} 420 450 0 1 {name=l184 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 700 350 0 0 {name=MJP W=1.0 L=0.15 nf=1 mult=1
ad=0.29 pd=2.58 as=0.29 ps=2.58
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 320 0 1 {name=l185 lab=VDD}
C {lab_pin.sym} 680 350 0 0 {name=l186 lab=PH_SELJ}
C {lab_pin.sym} 720 380 0 1 {name=l187 lab=SELJ_N}
C {lab_pin.sym} 720 350 0 1 {name=l188 lab=VDD}
T {row line} 790 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 450 0 0 {name=MJN W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 pd=1.42 as=0.1218 ps=1.42
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 420 0 1 {name=l189 lab=SELJ_N}
C {lab_pin.sym} 680 450 0 0 {name=l190 lab=PH_SELJ}
C {lab_pin.sym} 720 480 0 1 {name=l191 lab=VSS}
C {lab_pin.sym} 720 450 0 1 {name=l192 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 350 0 0 {name=ML1P W=0.84 L=0.15 nf=1 mult=1
ad=0.2436 pd=2.26 as=0.2436 ps=2.26
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 320 0 1 {name=l193 lab=VDD}
C {lab_pin.sym} 980 350 0 0 {name=l194 lab=PH_SEL}
C {lab_pin.sym} 1020 380 0 1 {name=l195 lab=SEL_N}
C {lab_pin.sym} 1020 350 0 1 {name=l196 lab=VDD}
T {first stage} 1090 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 450 0 0 {name=ML1N W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 pd=1.42 as=0.1218 ps=1.42
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 420 0 1 {name=l197 lab=SEL_N}
C {lab_pin.sym} 980 450 0 0 {name=l198 lab=PH_SEL}
C {lab_pin.sym} 1020 480 0 1 {name=l199 lab=VSS}
C {lab_pin.sym} 1020 450 0 1 {name=l200 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1300 350 0 0 {name=ML2P W=1.0 L=0.15 nf=1 mult=1
ad=0.29 pd=2.58 as=0.29 ps=2.58
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 320 0 1 {name=l201 lab=VDD}
C {lab_pin.sym} 1280 350 0 0 {name=l202 lab=SEL_N}
C {lab_pin.sym} 1320 380 0 1 {name=l203 lab=SEL}
C {lab_pin.sym} 1320 350 0 1 {name=l204 lab=VDD}
T {row line} 1390 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 450 0 0 {name=ML2N W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 pd=1.42 as=0.1218 ps=1.42
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 420 0 1 {name=l205 lab=SEL}
C {lab_pin.sym} 1280 450 0 0 {name=l206 lab=SEL_N}
C {lab_pin.sym} 1320 480 0 1 {name=l207 lab=VSS}
C {lab_pin.sym} 1320 450 0 1 {name=l208 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1600 350 0 0 {name=MH1P W=0.84 L=0.15 nf=1 mult=1
ad=0.2436 pd=2.26 as=0.2436 ps=2.26
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 320 0 1 {name=l209 lab=VDD}
C {lab_pin.sym} 1580 350 0 0 {name=l210 lab=PH_SH}
C {lab_pin.sym} 1620 380 0 1 {name=l211 lab=SH_N}
C {lab_pin.sym} 1620 350 0 1 {name=l212 lab=VDD}
T {first stage} 1690 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 450 0 0 {name=MH1N W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 pd=1.42 as=0.1218 ps=1.42
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 420 0 1 {name=l213 lab=SH_N}
C {lab_pin.sym} 1580 450 0 0 {name=l214 lab=PH_SH}
C {lab_pin.sym} 1620 480 0 1 {name=l215 lab=VSS}
C {lab_pin.sym} 1620 450 0 1 {name=l216 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1900 350 0 0 {name=MH2P W=0.84 L=0.15 nf=1 mult=1
ad=0.2436 pd=2.26 as=0.2436 ps=2.26
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 320 0 1 {name=l217 lab=VDD}
C {lab_pin.sym} 1880 350 0 0 {name=l218 lab=SH_N}
C {lab_pin.sym} 1920 380 0 1 {name=l219 lab=SH}
C {lab_pin.sym} 1920 350 0 1 {name=l220 lab=VDD}
T {20 fF hold switch} 1990 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 450 0 0 {name=MH2N W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 pd=1.42 as=0.1218 ps=1.42
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 420 0 1 {name=l221 lab=SH}
C {lab_pin.sym} 1880 450 0 0 {name=l222 lab=SH_N}
C {lab_pin.sym} 1920 480 0 1 {name=l223 lab=VSS}
C {lab_pin.sym} 1920 450 0 1 {name=l224 lab=VSS}
T {SAMPLE LEVEL} -300 700 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 800 0 0 {name=MQIP W=0.84 L=0.15 nf=1 mult=1
ad=0.2436 pd=2.26 as=0.2436 ps=2.26
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 770 0 1 {name=l308 lab=VDD}
C {lab_pin.sym} -320 800 0 0 {name=l309 lab=PD}
C {lab_pin.sym} -280 830 0 1 {name=l310 lab=PDB}
C {lab_pin.sym} -280 800 0 1 {name=l311 lab=VDD}
T {static inverter} -210 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 900 0 0 {name=MQIN W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 pd=1.42 as=0.1218 ps=1.42
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 870 0 1 {name=l312 lab=PDB}
C {lab_pin.sym} -320 900 0 0 {name=l313 lab=PD}
C {lab_pin.sym} -280 930 0 1 {name=l314 lab=VSS}
C {lab_pin.sym} -280 900 0 1 {name=l315 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -300 1050 0 0 {name=MQK W=2 L=4 nf=1 mult=1
ad=0.58 pd=4.58 as=0.58 ps=4.58
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 1020 0 1 {name=l316 lab=LEVEL_BIAS}
C {lab_pin.sym} -320 1050 0 0 {name=l317 lab=VBN}
C {lab_pin.sym} -280 1080 0 1 {name=l318 lab=VSS}
C {lab_pin.sym} -280 1050 0 1 {name=l319 lab=VSS}
T {2/4 against the 8/4 IREF diode: about 250 nA} -210 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 800 0 0 {name=MQD W=1 L=2 nf=1 mult=1
ad=0.29 pd=2.58 as=0.29 ps=2.58
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 770 0 1 {name=l320 lab=VDD}
C {lab_pin.sym} 80 800 0 0 {name=l321 lab=LEVEL_BIAS}
C {lab_pin.sym} 120 830 0 1 {name=l322 lab=LEVEL_BIAS}
C {lab_pin.sym} 120 800 0 1 {name=l323 lab=VDD}
T {mirror 1:1} 190 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 900 0 0 {name=MQO W=1 L=2 nf=1 mult=1
ad=0.29 pd=2.58 as=0.29 ps=2.58
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 870 0 1 {name=l324 lab=VDD}
C {lab_pin.sym} 80 900 0 0 {name=l325 lab=LEVEL_BIAS}
C {lab_pin.sym} 120 930 0 1 {name=l326 lab=VSAMP}
C {lab_pin.sym} 120 900 0 1 {name=l327 lab=VDD}
T {same unit as MQD, at least 0.48 V of headroom at 1.62 V, 0 C} 190 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 1050 0 0 {name=MQC W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 pd=1.42 as=0.1218 ps=1.42
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 1020 0 1 {name=l328 lab=VDD}
C {lab_pin.sym} 80 1050 0 0 {name=l329 lab=PDB}
C {lab_pin.sym} 120 1080 0 1 {name=l330 lab=LEVEL_BIAS}
C {lab_pin.sym} 120 1050 0 1 {name=l331 lab=VDD}
T {turns MQO off in power-down} 190 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 800 0 0 {name=MRS W=4.2 L=0.15 nf=1 mult=1
ad=1.218 pd=8.98 as=1.218 ps=8.98
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 770 0 1 {name=l332 lab=VSAMP}
C {lab_pin.sym} 680 800 0 0 {name=l333 lab=VSAMP}
C {lab_pin.sym} 720 830 0 1 {name=l334 lab=LEVEL_FOOT}
C {lab_pin.sym} 720 800 0 1 {name=l335 lab=VSS}
T {switch replica at 60 nA per um: VSAMP sits one switch Vgs above G and falls with temperature like VTRIM} 790 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 900 0 0 {name=MRM W=36 L=4 nf=1 mult=1
ad=10.44 pd=72.58 as=10.44 ps=72.58
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 870 0 1 {name=l336 lab=LEVEL_FOOT}
C {lab_pin.sym} 680 900 0 0 {name=l337 lab=LEVEL_FOOT}
C {lab_pin.sym} 720 930 0 1 {name=l338 lab=VSS}
C {lab_pin.sym} 720 900 0 1 {name=l339 lab=VSS}
T {36 units of M1 at its current density: sits at G} 790 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 1050 0 0 {name=MQCAP W=8 L=4 nf=1 mult=1
ad=2.32 pd=16.58 as=2.32 ps=16.58
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 1020 0 1 {name=l340 lab=VSS}
C {lab_pin.sym} 680 1050 0 0 {name=l341 lab=VSAMP}
C {lab_pin.sym} 720 1080 0 1 {name=l342 lab=VSS}
C {lab_pin.sym} 720 1050 0 1 {name=l343 lab=VSS}
T {decap 8x4, about 0.27 pF} 790 1040 0 0 0.2 0.2 {}
T {DUMMY ENABLE} 100 1200 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 1300 0 0 {name=MEP W=0.84 L=0.15 nf=1 mult=1
ad=0.2436 pd=2.26 as=0.2436 ps=2.26
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 1270 0 1 {name=l404 lab=VDD}
C {lab_pin.sym} 80 1300 0 0 {name=l405 lab=PH_SELJ}
C {lab_pin.sym} 120 1330 0 1 {name=l406 lab=ENABLE_N}
C {lab_pin.sym} 120 1300 0 1 {name=l407 lab=VDD}
T {dummies only from sample to the end of hold, low in power-down} 190 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 1400 0 0 {name=MEN W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 pd=1.42 as=0.1218 ps=1.42
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 1370 0 1 {name=l408 lab=ENABLE_N}
C {lab_pin.sym} 80 1400 0 0 {name=l409 lab=PH_SELJ}
C {lab_pin.sym} 120 1430 0 1 {name=l410 lab=VSS}
C {lab_pin.sym} 120 1400 0 1 {name=l411 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 1300 0 0 {name=MDE W=4 L=0.35 nf=1 mult=1
ad=1.16 pd=8.58 as=1.16 ps=8.58
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 1270 0 1 {name=l412 lab=VSAMP}
C {lab_pin.sym} 380 1300 0 0 {name=l413 lab=ENABLE_N}
C {lab_pin.sym} 420 1330 0 1 {name=l414 lab=DUMF_TOP}
C {lab_pin.sym} 420 1300 0 1 {name=l415 lab=VSAMP}
T {static, twice MDP so the DUMF edge is still set by MDP} 490 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1400 0 0 {name=MDG W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 pd=1.42 as=0.1218 ps=1.42
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1370 0 1 {name=l416 lab=DUMF}
C {lab_pin.sym} 380 1400 0 0 {name=l417 lab=ENABLE_N}
C {lab_pin.sym} 420 1430 0 1 {name=l418 lab=VSS}
C {lab_pin.sym} 420 1400 0 1 {name=l419 lab=VSS}
T {holds DUMF low outside the frame} 490 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1300 0 0 {name=MT0Q W=0.84 L=0.15 nf=1 mult=1
ad=0.2436 pd=2.26 as=0.2436 ps=2.26
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1270 0 1 {name=l420 lab=VDD}
C {lab_pin.sym} 780 1300 0 0 {name=l421 lab=PH_SELJ}
C {lab_pin.sym} 820 1330 0 1 {name=l422 lab=TRIM0_N}
C {lab_pin.sym} 820 1300 0 1 {name=l423 lab=VDD}
T {NAND with TRIM, static} 890 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1400 0 0 {name=MT0M W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 pd=1.42 as=0.1218 ps=1.42
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1370 0 1 {name=l424 lab=TRIM0_SERIES}
C {lab_pin.sym} 780 1400 0 0 {name=l425 lab=PH_SELJ}
C {lab_pin.sym} 820 1430 0 1 {name=l426 lab=VSS}
C {lab_pin.sym} 820 1400 0 1 {name=l427 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1300 1300 0 0 {name=MT1Q W=0.84 L=0.15 nf=1 mult=1
ad=0.2436 pd=2.26 as=0.2436 ps=2.26
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 1270 0 1 {name=l428 lab=VDD}
C {lab_pin.sym} 1280 1300 0 0 {name=l429 lab=PH_SELJ}
C {lab_pin.sym} 1320 1330 0 1 {name=l430 lab=TRIM1_N}
C {lab_pin.sym} 1320 1300 0 1 {name=l431 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1400 0 0 {name=MT1M W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 pd=1.42 as=0.1218 ps=1.42
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 1370 0 1 {name=l432 lab=TRIM1_SERIES}
C {lab_pin.sym} 1280 1400 0 0 {name=l433 lab=PH_SELJ}
C {lab_pin.sym} 1320 1430 0 1 {name=l434 lab=VSS}
C {lab_pin.sym} 1320 1400 0 1 {name=l435 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1300 0 0 {name=MT2Q W=0.84 L=0.15 nf=1 mult=1
ad=0.2436 pd=2.26 as=0.2436 ps=2.26
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1270 0 1 {name=l436 lab=VDD}
C {lab_pin.sym} 1780 1300 0 0 {name=l437 lab=PH_SELJ}
C {lab_pin.sym} 1820 1330 0 1 {name=l438 lab=TRIM2_N}
C {lab_pin.sym} 1820 1300 0 1 {name=l439 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1400 0 0 {name=MT2M W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 pd=1.42 as=0.1218 ps=1.42
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1370 0 1 {name=l440 lab=TRIM2_SERIES}
C {lab_pin.sym} 1780 1400 0 0 {name=l441 lab=PH_SELJ}
C {lab_pin.sym} 1820 1430 0 1 {name=l442 lab=VSS}
C {lab_pin.sym} 1820 1400 0 1 {name=l443 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2300 1300 0 0 {name=MT3Q W=0.84 L=0.15 nf=1 mult=1
ad=0.2436 pd=2.26 as=0.2436 ps=2.26
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 1270 0 1 {name=l444 lab=VDD}
C {lab_pin.sym} 2280 1300 0 0 {name=l445 lab=PH_SELJ}
C {lab_pin.sym} 2320 1330 0 1 {name=l446 lab=TRIM3_N}
C {lab_pin.sym} 2320 1300 0 1 {name=l447 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2300 1400 0 0 {name=MT3M W=0.42 L=0.15 nf=1 mult=1
ad=0.1218 pd=1.42 as=0.1218 ps=1.42
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 1370 0 1 {name=l448 lab=TRIM3_SERIES}
C {lab_pin.sym} 2280 1400 0 0 {name=l449 lab=PH_SELJ}
C {lab_pin.sym} 2320 1430 0 1 {name=l450 lab=VSS}
C {lab_pin.sym} 2320 1400 0 1 {name=l451 lab=VSS}
