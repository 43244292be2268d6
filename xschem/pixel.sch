v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 -360 0 0 {name=p2 lab=VSS}
C {iopin.sym} -600 -320 0 0 {name=p3 lab=X}
C {iopin.sym} -600 -280 0 0 {name=p4 lab=IB}
C {ipin.sym} -600 -240 0 0 {name=p5 lab=VBC}
C {ipin.sym} -600 -200 0 0 {name=p6 lab=VCN}
C {ipin.sym} -600 -160 0 0 {name=p7 lab=VRST}
C {ipin.sym} -600 -120 0 0 {name=p8 lab=RST}
C {ipin.sym} -600 -80 0 0 {name=p9 lab=SUB_N}
C {ipin.sym} -600 -40 0 0 {name=p10 lab=SAMP}
C {ipin.sym} -600 0 0 0 {name=p11 lab=DUMF}
C {ipin.sym} -600 40 0 0 {name=p12 lab=DUM0}
C {ipin.sym} -600 80 0 0 {name=p13 lab=DUM1}
C {ipin.sym} -600 120 0 0 {name=p14 lab=DUM2}
C {ipin.sym} -600 160 0 0 {name=p15 lab=DUM3}
C {ipin.sym} -600 200 0 0 {name=p16 lab=SELJ_N}
C {ipin.sym} -600 240 0 0 {name=p17 lab=SEL}
C {opin.sym} -600 280 0 1 {name=p18 lab=COL}
T {MEMORY} -300 -480 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 -300 0 0 {name=M1 W=1 L=4 nf=1 mult=1
ad=0.29 pd=2.58 as=0.29 ps=2.58
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 -330 0 1 {name=l19 lab=MD}
C {lab_pin.sym} -220 -300 0 0 {name=l20 lab=G}
C {lab_pin.sym} -180 -270 0 1 {name=l21 lab=VSS}
C {lab_pin.sym} -180 -300 0 1 {name=l22 lab=VSS}
T {W/L 1/4, Vgs 0.47 V at 7 nA tt, long for output resistance} -110 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 -400 0 0 {name=M2 W=1 L=1 nf=1 mult=1
ad=0.29 pd=2.58 as=0.29 ps=2.58
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 -430 0 1 {name=l23 lab=X}
C {lab_pin.sym} -220 -400 0 0 {name=l24 lab=VCN}
C {lab_pin.sym} -180 -370 0 1 {name=l25 lab=MD}
C {lab_pin.sym} -180 -400 0 1 {name=l26 lab=VSS}
T {cascode, holds MD near 0.2 V} -110 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 -160 0 0 {name=CMEM W=10 L=14 nf=1 mult=1
ad=2.9 pd=20.58 as=2.9 ps=20.58
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 -190 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} -220 -160 0 0 {name=l28 lab=G}
C {lab_pin.sym} -180 -130 0 1 {name=l29 lab=VSS}
C {lab_pin.sym} -180 -160 0 1 {name=l30 lab=VSS}
T {accumulation in n-well tied to VSS, 7.0 to 7.5 fF/um2 at G = 0.35 to 0.6 V, so about 1 pF} -110 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 40 0 0 {name=MLC W=8 L=0.15 nf=8 mult=1
ad=2.125 pd=17.25 as=2.125 ps=17.25
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 10 0 1 {name=l201 lab=G}
C {lab_pin.sym} -220 40 0 0 {name=l202 lab=G}
C {lab_pin.sym} -180 70 0 1 {name=l203 lab=G}
C {lab_pin.sym} -180 40 0 1 {name=l204 lab=VCN}
T {leakage compensator: 9 p+ diffusions on G (4.25 um2, 34.5 um as extracted, half on each terminal) in the VDD well leak into G about half of what the n+ diffusions leak out of it, tracking it in temperature (memorize bench, extracted tile: droop at ff, 70 C 802 to 345 uV over 255 cycles)} -110 30 0 0 0.2 0.2 {}
T {SAMPLE SWITCH AND DUMMIES} 400 -480 0 0 0.4 0.4 {}
T {MDF and MT1 to MT15 are drawn in one row of 17 shared diffusions (0.42 x 0.29), all on G, so each terminal carries 1/32 of their area and perimeter} 400 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -400 0 0 {name=MS W=5.8 L=0.15 nf=2 mult=1
ad=0.841 pd=6.38 as=1.682 ps=12.76
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -430 0 1 {name=l33 lab=G}
C {lab_pin.sym} 380 -400 0 0 {name=l34 lab=SAMP}
C {lab_pin.sym} 420 -370 0 1 {name=l35 lab=X}
C {lab_pin.sym} 420 -400 0 1 {name=l36 lab=VSS}
T {5.8/0.15 in two fingers with G on the middle diffusion: code 7 at 1.8 V, 27 C on tt, ss and ff} 490 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -300 0 0 {name=MDF W=0.42 L=0.15 nf=1 mult=1
ad=0.0647 pd=0.7544 as=0.0647 ps=0.7544
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -330 0 1 {name=l37 lab=G}
C {lab_pin.sym} 380 -300 0 0 {name=l38 lab=DUMF}
C {lab_pin.sym} 420 -270 0 1 {name=l39 lab=G}
C {lab_pin.sym} 420 -300 0 1 {name=l40 lab=VSS}
T {one unit of the dummy row, swings to VSAMP like the switch} 490 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -180 0 0 {name=MT1 W=0.42 L=0.15 nf=1 mult=1
ad=0.0647 pd=0.7544 as=0.0647 ps=0.7544
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -210 0 1 {name=l41 lab=G}
C {lab_pin.sym} 380 -180 0 0 {name=l42 lab=DUM0}
C {lab_pin.sym} 420 -150 0 1 {name=l43 lab=G}
C {lab_pin.sym} 420 -180 0 1 {name=l44 lab=VSS}
T {DUM0: 1 x 0.42/0.15, swings to VTRIM and moves overlap charge only} 560 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -80 0 0 {name=MT2 W=0.42 L=0.15 nf=1 mult=1
ad=0.0647 pd=0.7544 as=0.0647 ps=0.7544
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -110 0 1 {name=l45 lab=G}
C {lab_pin.sym} 380 -80 0 0 {name=l46 lab=DUM1}
C {lab_pin.sym} 420 -50 0 1 {name=l47 lab=G}
C {lab_pin.sym} 420 -80 0 1 {name=l48 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 560 -80 0 0 {name=MT3 W=0.42 L=0.15 nf=1 mult=1
ad=0.0647 pd=0.7544 as=0.0647 ps=0.7544
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 -110 0 1 {name=l49 lab=G}
C {lab_pin.sym} 540 -80 0 0 {name=l50 lab=DUM1}
C {lab_pin.sym} 580 -50 0 1 {name=l51 lab=G}
C {lab_pin.sym} 580 -80 0 1 {name=l52 lab=VSS}
T {DUM1: 2 x 0.42/0.15, swings to VTRIM and moves overlap charge only} 720 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 20 0 0 {name=MT4 W=0.42 L=0.15 nf=1 mult=1
ad=0.0647 pd=0.7544 as=0.0647 ps=0.7544
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -10 0 1 {name=l53 lab=G}
C {lab_pin.sym} 380 20 0 0 {name=l54 lab=DUM2}
C {lab_pin.sym} 420 50 0 1 {name=l55 lab=G}
C {lab_pin.sym} 420 20 0 1 {name=l56 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 560 20 0 0 {name=MT5 W=0.42 L=0.15 nf=1 mult=1
ad=0.0647 pd=0.7544 as=0.0647 ps=0.7544
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 -10 0 1 {name=l57 lab=G}
C {lab_pin.sym} 540 20 0 0 {name=l58 lab=DUM2}
C {lab_pin.sym} 580 50 0 1 {name=l59 lab=G}
C {lab_pin.sym} 580 20 0 1 {name=l60 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 720 20 0 0 {name=MT6 W=0.42 L=0.15 nf=1 mult=1
ad=0.0647 pd=0.7544 as=0.0647 ps=0.7544
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 -10 0 1 {name=l61 lab=G}
C {lab_pin.sym} 700 20 0 0 {name=l62 lab=DUM2}
C {lab_pin.sym} 740 50 0 1 {name=l63 lab=G}
C {lab_pin.sym} 740 20 0 1 {name=l64 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 880 20 0 0 {name=MT7 W=0.42 L=0.15 nf=1 mult=1
ad=0.0647 pd=0.7544 as=0.0647 ps=0.7544
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 -10 0 1 {name=l65 lab=G}
C {lab_pin.sym} 860 20 0 0 {name=l66 lab=DUM2}
C {lab_pin.sym} 900 50 0 1 {name=l67 lab=G}
C {lab_pin.sym} 900 20 0 1 {name=l68 lab=VSS}
T {DUM2: 4 x 0.42/0.15, swings to VTRIM and moves overlap charge only} 1040 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 120 0 0 {name=MT8 W=0.42 L=0.15 nf=1 mult=1
ad=0.0647 pd=0.7544 as=0.0647 ps=0.7544
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 90 0 1 {name=l69 lab=G}
C {lab_pin.sym} 380 120 0 0 {name=l70 lab=DUM3}
C {lab_pin.sym} 420 150 0 1 {name=l71 lab=G}
C {lab_pin.sym} 420 120 0 1 {name=l72 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 560 120 0 0 {name=MT9 W=0.42 L=0.15 nf=1 mult=1
ad=0.0647 pd=0.7544 as=0.0647 ps=0.7544
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 90 0 1 {name=l73 lab=G}
C {lab_pin.sym} 540 120 0 0 {name=l74 lab=DUM3}
C {lab_pin.sym} 580 150 0 1 {name=l75 lab=G}
C {lab_pin.sym} 580 120 0 1 {name=l76 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 720 120 0 0 {name=MT10 W=0.42 L=0.15 nf=1 mult=1
ad=0.0647 pd=0.7544 as=0.0647 ps=0.7544
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 90 0 1 {name=l77 lab=G}
C {lab_pin.sym} 700 120 0 0 {name=l78 lab=DUM3}
C {lab_pin.sym} 740 150 0 1 {name=l79 lab=G}
C {lab_pin.sym} 740 120 0 1 {name=l80 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 880 120 0 0 {name=MT11 W=0.42 L=0.15 nf=1 mult=1
ad=0.0647 pd=0.7544 as=0.0647 ps=0.7544
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 90 0 1 {name=l81 lab=G}
C {lab_pin.sym} 860 120 0 0 {name=l82 lab=DUM3}
C {lab_pin.sym} 900 150 0 1 {name=l83 lab=G}
C {lab_pin.sym} 900 120 0 1 {name=l84 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1040 120 0 0 {name=MT12 W=0.42 L=0.15 nf=1 mult=1
ad=0.0647 pd=0.7544 as=0.0647 ps=0.7544
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1060 90 0 1 {name=l85 lab=G}
C {lab_pin.sym} 1020 120 0 0 {name=l86 lab=DUM3}
C {lab_pin.sym} 1060 150 0 1 {name=l87 lab=G}
C {lab_pin.sym} 1060 120 0 1 {name=l88 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 120 0 0 {name=MT13 W=0.42 L=0.15 nf=1 mult=1
ad=0.0647 pd=0.7544 as=0.0647 ps=0.7544
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 90 0 1 {name=l89 lab=G}
C {lab_pin.sym} 1180 120 0 0 {name=l90 lab=DUM3}
C {lab_pin.sym} 1220 150 0 1 {name=l91 lab=G}
C {lab_pin.sym} 1220 120 0 1 {name=l92 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1360 120 0 0 {name=MT14 W=0.42 L=0.15 nf=1 mult=1
ad=0.0647 pd=0.7544 as=0.0647 ps=0.7544
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 90 0 1 {name=l93 lab=G}
C {lab_pin.sym} 1340 120 0 0 {name=l94 lab=DUM3}
C {lab_pin.sym} 1380 150 0 1 {name=l95 lab=G}
C {lab_pin.sym} 1380 120 0 1 {name=l96 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1520 120 0 0 {name=MT15 W=0.42 L=0.15 nf=1 mult=1
ad=0.0647 pd=0.7544 as=0.0647 ps=0.7544
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1540 90 0 1 {name=l97 lab=G}
C {lab_pin.sym} 1500 120 0 0 {name=l98 lab=DUM3}
C {lab_pin.sym} 1540 150 0 1 {name=l99 lab=G}
C {lab_pin.sym} 1540 120 0 1 {name=l100 lab=VSS}
T {DUM3: 8 x 0.42/0.15, swings to VTRIM and moves overlap charge only} 1680 110 0 0 0.2 0.2 {}
T {J PATH AND SUBTRACTION} -300 180 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 260 0 0 {name=MJS W=1 L=0.5 nf=1 mult=1
ad=0.29 pd=2.58 as=0.29 ps=2.58
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 230 0 1 {name=l101 lab=IB}
C {lab_pin.sym} -220 260 0 0 {name=l102 lab=SELJ_N}
C {lab_pin.sym} -180 290 0 1 {name=l103 lab=JC}
C {lab_pin.sym} -180 260 0 1 {name=l104 lab=VDD}
T {row switch, L=0.5 to limit leakage from idle rows} -110 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 360 0 0 {name=MJC W=1 L=2 nf=1 mult=1
ad=0.29 pd=2.58 as=0.29 ps=2.58
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 330 0 1 {name=l105 lab=JC}
C {lab_pin.sym} -220 360 0 0 {name=l106 lab=VBC}
C {lab_pin.sym} -180 390 0 1 {name=l107 lab=X}
C {lab_pin.sym} -180 360 0 1 {name=l108 lab=VDD}
T {J cascode, L=2 for output resistance, saturated to X = 1.3 V at ss} -110 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 480 0 0 {name=MSUB W=1 L=0.15 nf=1 mult=1
ad=0.29 pd=2.58 as=0.29 ps=2.58
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -180 450 0 1 {name=l109 lab=INT}
C {lab_pin.sym} -220 480 0 0 {name=l110 lab=SUB_N}
C {lab_pin.sym} -180 510 0 1 {name=l111 lab=X}
C {lab_pin.sym} -180 480 0 1 {name=l112 lab=VDD}
T {pfet, because an nfet stops conducting near 0.93 V at ss} -110 470 0 0 0.2 0.2 {}
T {INTEGRATION AND READOUT} 400 180 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 260 0 0 {name=MRST W=1 L=0.35 nf=1 mult=1
ad=0.29 pd=2.58 as=0.29 ps=2.58
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 230 0 1 {name=l115 lab=INT}
C {lab_pin.sym} 380 260 0 0 {name=l116 lab=RST}
C {lab_pin.sym} 420 290 0 1 {name=l117 lab=VRST}
C {lab_pin.sym} 420 260 0 1 {name=l118 lab=VSS}
T {lvt, because INT must settle back to VRST within the 1 us connect phase at ss} 490 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 380 0 0 {name=CINT model=cap_mim_m3_1 W=9.2 L=9.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 350 0 0 {name=l119 lab=INT}
C {lab_pin.sym} 400 410 0 0 {name=l120 lab=VSS}
T {175 fF, with the photodiode and X a 2 nA beam moves INT 0.34 V in 40 us} 440 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 500 0 0 {name=MSF W=1 L=0.5 nf=1 mult=1
ad=0.29 pd=2.58 as=0.29 ps=2.58
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 470 0 1 {name=l123 lab=VDD}
C {lab_pin.sym} 380 500 0 0 {name=l124 lab=INT}
C {lab_pin.sym} 420 530 0 1 {name=l125 lab=SF}
C {lab_pin.sym} 420 500 0 1 {name=l126 lab=VSS}
T {lvt follower at 1 uA, COL 0.3 to 0.65 V over the INT range} 490 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=MSEL W=1 L=0.15 nf=1 mult=1
ad=0.29 pd=2.58 as=0.29 ps=2.58
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 570 0 1 {name=l127 lab=SF}
C {lab_pin.sym} 380 600 0 0 {name=l128 lab=SEL}
C {lab_pin.sym} 420 630 0 1 {name=l129 lab=COL}
C {lab_pin.sym} 420 600 0 1 {name=l130 lab=VSS}
T {row select, small drop at 1 uA} 490 590 0 0 0.2 0.2 {}
