v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 80 0 0 {name=p3 lab=IREF}
C {ipin.sym} -400 120 0 0 {name=p4 lab=PD}
C {opin.sym} -400 160 0 0 {name=p5 lab=IB}
C {opin.sym} -400 200 0 0 {name=p6 lab=VBC}
C {opin.sym} -400 240 0 0 {name=p7 lab=VCN}
C {opin.sym} -400 280 0 0 {name=p8 lab=VRST}
C {opin.sym} -400 320 0 0 {name=p9 lab=VTRIM}
C {opin.sym} -400 360 0 0 {name=p10 lab=VBN}
C {iopin.sym} -400 400 0 0 {name=p11 lab=IBUF}
T {POWER-DOWN LOGIC} 0 -150 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l12 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l13 lab=PD}
C {lab_pin.sym} 20 30 0 1 {name=l14 lab=PDB}
C {lab_pin.sym} 20 0 0 1 {name=l15 lab=VDD}
T {minimum inverter, static only} 40 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M2 W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l16 lab=PDB}
C {lab_pin.sym} -20 200 0 0 {name=l17 lab=PD}
C {lab_pin.sym} 20 230 0 1 {name=l18 lab=VSS}
C {lab_pin.sym} 20 200 0 1 {name=l19 lab=VSS}
T {minimum inverter} 40 190 0 0 0.2 0.2 {}
T {REFERENCE INPUT AND VBN} 0 250 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M3 W=2 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l20 lab=IREF}
C {lab_pin.sym} -20 400 0 0 {name=l21 lab=PDB}
C {lab_pin.sym} 20 430 0 1 {name=l22 lab=VBN}
C {lab_pin.sym} 20 400 0 1 {name=l23 lab=VSS}
T {series switch, 2/0.15: a few mV at 1 uA} 40 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=M4 W=8 L=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l24 lab=VBN}
C {lab_pin.sym} -20 600 0 0 {name=l25 lab=VBN}
C {lab_pin.sym} 20 630 0 1 {name=l26 lab=VSS}
C {lab_pin.sym} 20 600 0 1 {name=l27 lab=VSS}
T {IREF diode 8/4: same unit as the column sink, saturated at 0.15 V} 40 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=M5 W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l28 lab=VDD}
C {lab_pin.sym} -20 800 0 0 {name=l29 lab=PDB}
C {lab_pin.sym} 20 830 0 1 {name=l30 lab=IREF}
C {lab_pin.sym} 20 800 0 1 {name=l31 lab=VDD}
T {parks IREF at VDD in power-down} 40 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=M6 W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l32 lab=VBN}
C {lab_pin.sym} -20 1000 0 0 {name=l33 lab=PD}
C {lab_pin.sym} 20 1030 0 1 {name=l34 lab=VSS}
C {lab_pin.sym} 20 1000 0 1 {name=l35 lab=VSS}
T {VBN clamp} 40 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=M7 W=8 L=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l36 lab=IBUF}
C {lab_pin.sym} -20 1200 0 0 {name=l37 lab=VBN}
C {lab_pin.sym} 20 1230 0 1 {name=l38 lab=VSS}
C {lab_pin.sym} 20 1200 0 1 {name=l39 lab=VSS}
T {buffer bias 1:1 with the IREF diode} 40 1190 0 0 0.2 0.2 {}
T {J MIRROR} 500 -150 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -800 0 0 {name=M8_1 W=0.42 L=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -830 0 1 {name=l40 lab=VBP}
C {lab_pin.sym} 480 -800 0 0 {name=l41 lab=VBN}
C {lab_pin.sym} 520 -770 0 1 {name=l42 lab=J_STACK1}
C {lab_pin.sym} 520 -800 0 1 {name=l43 lab=VSS}
T {stack of 0.42 wide, L 36 in all: 5 nA from VBN} 540 -810 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -650 0 0 {name=M8_2 W=0.42 L=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -680 0 1 {name=l44 lab=J_STACK1}
C {lab_pin.sym} 480 -650 0 0 {name=l45 lab=VBN}
C {lab_pin.sym} 520 -620 0 1 {name=l46 lab=J_STACK2}
C {lab_pin.sym} 520 -650 0 1 {name=l47 lab=VSS}
T {0.42/8} 540 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -500 0 0 {name=M8_3 W=0.42 L=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -530 0 1 {name=l48 lab=J_STACK2}
C {lab_pin.sym} 480 -500 0 0 {name=l49 lab=VBN}
C {lab_pin.sym} 520 -470 0 1 {name=l50 lab=J_STACK3}
C {lab_pin.sym} 520 -500 0 1 {name=l51 lab=VSS}
T {0.42/8} 540 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -350 0 0 {name=M8_4 W=0.42 L=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -380 0 1 {name=l52 lab=J_STACK3}
C {lab_pin.sym} 480 -350 0 0 {name=l53 lab=VBN}
C {lab_pin.sym} 520 -320 0 1 {name=l54 lab=J_STACK4}
C {lab_pin.sym} 520 -350 0 1 {name=l55 lab=VSS}
T {0.42/8} 540 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -200 0 0 {name=M8_5 W=0.42 L=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -230 0 1 {name=l56 lab=J_STACK4}
C {lab_pin.sym} 480 -200 0 0 {name=l57 lab=VBN}
C {lab_pin.sym} 520 -170 0 1 {name=l58 lab=VSS}
C {lab_pin.sym} 520 -200 0 1 {name=l59 lab=VSS}
T {0.42/4} 540 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 200 0 0 {name=M9 W=1 L=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 170 0 1 {name=l60 lab=VDD}
C {lab_pin.sym} 480 200 0 0 {name=l61 lab=VBP}
C {lab_pin.sym} 520 230 0 1 {name=l62 lab=VBP}
C {lab_pin.sym} 520 200 0 1 {name=l63 lab=VDD}
T {J unit 1/4: every VBP output repeats it} 540 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 400 0 0 {name=M10 W=1 L=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 370 0 1 {name=l64 lab=VDD}
C {lab_pin.sym} 480 400 0 0 {name=l65 lab=VBP}
C {lab_pin.sym} 520 430 0 1 {name=l66 lab=IB}
C {lab_pin.sym} 520 400 0 1 {name=l67 lab=VDD}
T {J output 1/4, saturated at 0.1 V} 540 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 600 0 0 {name=M11 W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 570 0 1 {name=l68 lab=VDD}
C {lab_pin.sym} 480 600 0 0 {name=l69 lab=PDB}
C {lab_pin.sym} 520 630 0 1 {name=l70 lab=VBP}
C {lab_pin.sym} 520 600 0 1 {name=l71 lab=VDD}
T {turns every pfet mirror off} 540 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 800 0 0 {name=M12 W=1 L=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 770 0 1 {name=l72 lab=VDD}
C {lab_pin.sym} 480 800 0 0 {name=l73 lab=VBP}
C {lab_pin.sym} 520 830 0 1 {name=l74 lab=VBN5}
C {lab_pin.sym} 520 800 0 1 {name=l75 lab=VDD}
T {J unit into the 5 nA sink diode} 540 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 1000 0 0 {name=M13 W=1 L=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 970 0 1 {name=l76 lab=VBN5}
C {lab_pin.sym} 480 1000 0 0 {name=l77 lab=VBN5}
C {lab_pin.sym} 520 1030 0 1 {name=l78 lab=VSS}
C {lab_pin.sym} 520 1000 0 1 {name=l79 lab=VSS}
T {5 nA diode 1/4} 540 990 0 0 0.2 0.2 {}
T {50 NA LINE} 500 1100 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 1200 0 0 {name=M43 W=0.5 L=5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 1170 0 1 {name=l80 lab=VBP2}
C {lab_pin.sym} 480 1200 0 0 {name=l81 lab=VBN}
C {lab_pin.sym} 520 1230 0 1 {name=l82 lab=VSS}
C {lab_pin.sym} 520 1200 0 1 {name=l83 lab=VSS}
T {0.5/5: 1/20 of the IREF diode} 540 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 1400 0 0 {name=M44 W=1 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 1370 0 1 {name=l84 lab=VDD}
C {lab_pin.sym} 480 1400 0 0 {name=l85 lab=VBP2}
C {lab_pin.sym} 520 1430 0 1 {name=l86 lab=VBP2}
C {lab_pin.sym} 520 1400 0 1 {name=l87 lab=VDD}
T {50 nA unit 1/1: every VBP2 output repeats it} 540 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 1600 0 0 {name=M45 W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 1570 0 1 {name=l88 lab=VDD}
C {lab_pin.sym} 480 1600 0 0 {name=l89 lab=PDB}
C {lab_pin.sym} 520 1630 0 1 {name=l90 lab=VBP2}
C {lab_pin.sym} 520 1600 0 1 {name=l91 lab=VDD}
T {off in power-down} 540 1590 0 0 0.2 0.2 {}
T {VBC REPLICA} 1000 -150 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=M14 W=0.42 L=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l92 lab=VDD}
C {lab_pin.sym} 980 0 0 0 {name=l93 lab=VBC}
C {lab_pin.sym} 1020 30 0 1 {name=l94 lab=CASCODE_SOURCE}
C {lab_pin.sym} 1020 0 0 1 {name=l95 lab=VDD}
T {0.42/8 weak top: sets VDD - IB} 1040 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 200 0 0 {name=M15 W=1 L=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 170 0 1 {name=l96 lab=CASCODE_SOURCE}
C {lab_pin.sym} 980 200 0 0 {name=l97 lab=VBC}
C {lab_pin.sym} 1020 230 0 1 {name=l98 lab=VBC}
C {lab_pin.sym} 1020 200 0 1 {name=l99 lab=VDD}
T {copy of the pixel J cascode, 1/2 at 5 nA} 1040 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 400 0 0 {name=M16 W=1 L=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 370 0 1 {name=l100 lab=VBC}
C {lab_pin.sym} 980 400 0 0 {name=l101 lab=VBN5}
C {lab_pin.sym} 1020 430 0 1 {name=l102 lab=VSS}
C {lab_pin.sym} 1020 400 0 1 {name=l103 lab=VSS}
T {5 nA, as in the pixel} 1040 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 600 0 0 {name=M17 W=0.42 L=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 570 0 1 {name=l104 lab=CASCODE_SOURCE}
C {lab_pin.sym} 980 600 0 0 {name=l105 lab=VBN}
C {lab_pin.sym} 1020 630 0 1 {name=l106 lab=VSS}
C {lab_pin.sym} 1020 600 0 1 {name=l107 lab=VSS}
T {0.42/4: extra current through the top device} 1040 590 0 0 0.2 0.2 {}
T {VCN REPLICA} 1000 650 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 800 0 0 {name=M18 W=1 L=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 770 0 1 {name=l108 lab=VDD}
C {lab_pin.sym} 980 800 0 0 {name=l109 lab=VBP}
C {lab_pin.sym} 1020 830 0 1 {name=l110 lab=VCN}
C {lab_pin.sym} 1020 800 0 1 {name=l111 lab=VDD}
T {1/3: about 7 nA, mid of the M2 range} 1040 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1000 0 0 {name=M19 W=1 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 970 0 1 {name=l112 lab=VCN}
C {lab_pin.sym} 980 1000 0 0 {name=l113 lab=VCN}
C {lab_pin.sym} 1020 1030 0 1 {name=l114 lab=MD_COPY}
C {lab_pin.sym} 1020 1000 0 1 {name=l115 lab=VSS}
T {copy of the memory cascode M2} 1040 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1200 0 0 {name=M20 W=0.42 L=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1170 0 1 {name=l116 lab=MD_COPY}
C {lab_pin.sym} 980 1200 0 0 {name=l117 lab=VCN}
C {lab_pin.sym} 1020 1230 0 1 {name=l118 lab=VSS}
C {lab_pin.sym} 1020 1200 0 1 {name=l119 lab=VSS}
T {0.42/8 weak foot: sets MD} 1040 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1250 1400 0 0 {name=M21_1 W=1 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1270 1370 0 1 {name=l120 lab=VDD}
C {lab_pin.sym} 1230 1400 0 0 {name=l121 lab=VBP2}
C {lab_pin.sym} 1270 1430 0 1 {name=l122 lab=MD_COPY}
C {lab_pin.sym} 1270 1400 0 1 {name=l123 lab=VDD}
T {2 x 50 nA extra through the foot} 1290 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1250 1600 0 0 {name=M21_2 W=1 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1270 1570 0 1 {name=l124 lab=VDD}
C {lab_pin.sym} 1230 1600 0 0 {name=l125 lab=VBP2}
C {lab_pin.sym} 1270 1630 0 1 {name=l126 lab=MD_COPY}
C {lab_pin.sym} 1270 1600 0 1 {name=l127 lab=VDD}
T {VTRIM} 1500 -150 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=M22 W=1 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l128 lab=VDD}
C {lab_pin.sym} 1480 0 0 0 {name=l129 lab=VBP2}
C {lab_pin.sym} 1520 30 0 1 {name=l130 lab=VTRIM}
C {lab_pin.sym} 1520 0 0 1 {name=l131 lab=VDD}
T {50 nA} 1540 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 200 0 0 {name=M23 W=42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 170 0 1 {name=l132 lab=VTRIM}
C {lab_pin.sym} 1480 200 0 0 {name=l133 lab=VTRIM}
C {lab_pin.sym} 1520 230 0 1 {name=l134 lab=TRIM_MID}
C {lab_pin.sym} 1520 200 0 1 {name=l135 lab=VSS}
T {42/0.15: segment copy, source near G like the segments, 1 nA per 0.42 width} 1540 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 400 0 0 {name=M24 W=7 L=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 370 0 1 {name=l136 lab=TRIM_MID}
C {lab_pin.sym} 1480 400 0 0 {name=l137 lab=TRIM_MID}
C {lab_pin.sym} 1520 430 0 1 {name=l138 lab=TRIM_FOOT}
C {lab_pin.sym} 1520 400 0 1 {name=l139 lab=VSS}
T {7/4: copy of M1 at its own current density, sits at G} 1540 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 600 0 0 {name=M25 W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 570 0 1 {name=l140 lab=TRIM_FOOT}
C {lab_pin.sym} 1480 600 0 0 {name=l141 lab=PDB}
C {lab_pin.sym} 1520 630 0 1 {name=l142 lab=VSS}
C {lab_pin.sym} 1520 600 0 1 {name=l143 lab=VSS}
T {opens in power-down so the decap keeps VTRIM} 1540 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 800 0 0 {name=M26 W=28 L=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 770 0 1 {name=l144 lab=VSS}
C {lab_pin.sym} 1480 800 0 0 {name=l145 lab=VTRIM}
C {lab_pin.sym} 1520 830 0 1 {name=l146 lab=VSS}
C {lab_pin.sym} 1520 800 0 1 {name=l147 lab=VSS}
T {decap 28x8: about 1.4 pF in inversion} 1540 790 0 0 0.2 0.2 {}
T {VRST REFERENCE} 2000 -150 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=M27 W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l148 lab=VDD}
C {lab_pin.sym} 1980 0 0 0 {name=l149 lab=PD}
C {lab_pin.sym} 2020 30 0 1 {name=l150 lab=REFERENCE_TOP}
C {lab_pin.sym} 2020 0 0 1 {name=l151 lab=VDD}
T {string switch} 2040 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 200 0 0 {name=M28 W=1 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 170 0 1 {name=l152 lab=REFERENCE_TOP}
C {lab_pin.sym} 1980 200 0 0 {name=l153 lab=REFERENCE_UPPER}
C {lab_pin.sym} 2020 230 0 1 {name=l154 lab=REFERENCE_UPPER}
C {lab_pin.sym} 2020 200 0 1 {name=l155 lab=REFERENCE_TOP}
T {1/1: equal thirds, body on source} 2040 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 400 0 0 {name=M29 W=1 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 370 0 1 {name=l156 lab=REFERENCE_UPPER}
C {lab_pin.sym} 1980 400 0 0 {name=l157 lab=VREF}
C {lab_pin.sym} 2020 430 0 1 {name=l158 lab=VREF}
C {lab_pin.sym} 2020 400 0 1 {name=l159 lab=REFERENCE_UPPER}
T {1/1} 2040 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 600 0 0 {name=M30 W=1 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 570 0 1 {name=l160 lab=VREF}
C {lab_pin.sym} 1980 600 0 0 {name=l161 lab=REFERENCE_BASE}
C {lab_pin.sym} 2020 630 0 1 {name=l162 lab=REFERENCE_BASE}
C {lab_pin.sym} 2020 600 0 1 {name=l163 lab=VREF}
T {1/1} 2040 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 800 0 0 {name=M31 W=1 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 770 0 1 {name=l164 lab=REFERENCE_BASE}
C {lab_pin.sym} 1980 800 0 0 {name=l165 lab=REFERENCE_BASE}
C {lab_pin.sym} 2020 830 0 1 {name=l166 lab=VSS}
C {lab_pin.sym} 2020 800 0 1 {name=l167 lab=VSS}
T {1/1 at 100 nA: base of the string} 2040 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1000 0 0 {name=M32_1 W=1 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 970 0 1 {name=l168 lab=VDD}
C {lab_pin.sym} 1980 1000 0 0 {name=l169 lab=VBP2}
C {lab_pin.sym} 2020 1030 0 1 {name=l170 lab=REFERENCE_BASE}
C {lab_pin.sym} 2020 1000 0 1 {name=l171 lab=VDD}
T {two 50 nA units} 2040 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1200 0 0 {name=M32_2 W=1 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1170 0 1 {name=l172 lab=VDD}
C {lab_pin.sym} 1980 1200 0 0 {name=l173 lab=VBP2}
C {lab_pin.sym} 2020 1230 0 1 {name=l174 lab=REFERENCE_BASE}
C {lab_pin.sym} 2020 1200 0 1 {name=l175 lab=VDD}
T {VRST AMPLIFIER} 2500 -150 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 0 0 0 {name=M33 W=16 L=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 -30 0 1 {name=l176 lab=TAIL}
C {lab_pin.sym} 2480 0 0 0 {name=l177 lab=VBN}
C {lab_pin.sym} 2520 30 0 1 {name=l178 lab=VSS}
C {lab_pin.sym} 2520 0 0 1 {name=l179 lab=VSS}
T {tail 2 uA} 2540 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 200 0 0 {name=M34 W=4 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 170 0 1 {name=l180 lab=LOAD_A}
C {lab_pin.sym} 2480 200 0 0 {name=l181 lab=VRST}
C {lab_pin.sym} 2520 230 0 1 {name=l182 lab=TAIL}
C {lab_pin.sym} 2520 200 0 1 {name=l183 lab=VSS}
T {pair 4/1, weak inversion} 2540 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 400 0 0 {name=M35 W=4 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 370 0 1 {name=l184 lab=LOAD_B}
C {lab_pin.sym} 2480 400 0 0 {name=l185 lab=VREF}
C {lab_pin.sym} 2520 430 0 1 {name=l186 lab=TAIL}
C {lab_pin.sym} 2520 400 0 1 {name=l187 lab=VSS}
T {4/1} 2540 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 600 0 0 {name=M36 W=2 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 570 0 1 {name=l188 lab=VDD}
C {lab_pin.sym} 2480 600 0 0 {name=l189 lab=LOAD_A}
C {lab_pin.sym} 2520 630 0 1 {name=l190 lab=LOAD_A}
C {lab_pin.sym} 2520 600 0 1 {name=l191 lab=VDD}
T {2/0.5} 2540 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 800 0 0 {name=M37 W=2 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 770 0 1 {name=l192 lab=VDD}
C {lab_pin.sym} 2480 800 0 0 {name=l193 lab=LOAD_A}
C {lab_pin.sym} 2520 830 0 1 {name=l194 lab=LOAD_B}
C {lab_pin.sym} 2520 800 0 1 {name=l195 lab=VDD}
T {2/0.5} 2540 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 1000 0 0 {name=M38 W=2 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 970 0 1 {name=l196 lab=VDD}
C {lab_pin.sym} 2480 1000 0 0 {name=l197 lab=LOAD_B}
C {lab_pin.sym} 2520 1030 0 1 {name=l198 lab=LOAD_B}
C {lab_pin.sym} 2520 1000 0 1 {name=l199 lab=VDD}
T {2/1: carries the pair imbalance, LOAD_B stays low impedance} 2540 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 0 0 0 {name=M39_1 W=2 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 -30 0 1 {name=l200 lab=VDD}
C {lab_pin.sym} 2980 0 0 0 {name=l201 lab=LOAD_B}
C {lab_pin.sym} 3020 30 0 1 {name=l202 lab=VRST}
C {lab_pin.sym} 3020 0 0 1 {name=l203 lab=VDD}
T {5 x 2/0.5: about 10x M38, 1.5 uA idle} 3040 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 200 0 0 {name=M39_2 W=2 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 170 0 1 {name=l204 lab=VDD}
C {lab_pin.sym} 2980 200 0 0 {name=l205 lab=LOAD_B}
C {lab_pin.sym} 3020 230 0 1 {name=l206 lab=VRST}
C {lab_pin.sym} 3020 200 0 1 {name=l207 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3000 400 0 0 {name=M39_3 W=2 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 370 0 1 {name=l208 lab=VDD}
C {lab_pin.sym} 2980 400 0 0 {name=l209 lab=LOAD_B}
C {lab_pin.sym} 3020 430 0 1 {name=l210 lab=VRST}
C {lab_pin.sym} 3020 400 0 1 {name=l211 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3000 600 0 0 {name=M39_4 W=2 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 570 0 1 {name=l212 lab=VDD}
C {lab_pin.sym} 2980 600 0 0 {name=l213 lab=LOAD_B}
C {lab_pin.sym} 3020 630 0 1 {name=l214 lab=VRST}
C {lab_pin.sym} 3020 600 0 1 {name=l215 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3000 800 0 0 {name=M39_5 W=2 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 770 0 1 {name=l216 lab=VDD}
C {lab_pin.sym} 2980 800 0 0 {name=l217 lab=LOAD_B}
C {lab_pin.sym} 3020 830 0 1 {name=l218 lab=VRST}
C {lab_pin.sym} 3020 800 0 1 {name=l219 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2500 1400 0 0 {name=M40 W=12 L=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 1370 0 1 {name=l220 lab=VRST}
C {lab_pin.sym} 2480 1400 0 0 {name=l221 lab=VBN}
C {lab_pin.sym} 2520 1430 0 1 {name=l222 lab=VSS}
C {lab_pin.sym} 2520 1400 0 1 {name=l223 lab=VSS}
T {1.5 uA sink, sets what VRST can absorb} 2540 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 1600 0 0 {name=M41 W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 1570 0 1 {name=l224 lab=VDD}
C {lab_pin.sym} 2480 1600 0 0 {name=l225 lab=PDB}
C {lab_pin.sym} 2520 1630 0 1 {name=l226 lab=LOAD_B}
C {lab_pin.sym} 2520 1600 0 1 {name=l227 lab=VDD}
T {output off in power-down} 2540 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 1800 0 0 {name=M42 W=1 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 1770 0 1 {name=l228 lab=VRST}
C {lab_pin.sym} 2480 1800 0 0 {name=l229 lab=PD}
C {lab_pin.sym} 2520 1830 0 1 {name=l230 lab=VSS}
C {lab_pin.sym} 2520 1800 0 1 {name=l231 lab=VSS}
T {VRST clamp} 2540 1790 0 0 0.2 0.2 {}
T {WIRE LOADS} 0 2150 0 0 0.3 0.3 {}
C {capa.sym} 0 2250 0 0 {name=C1 m=1 value=10f}
C {lab_pin.sym} 0 2220 0 0 {name=l232 lab=PDB}
C {lab_pin.sym} 0 2280 0 0 {name=l233 lab=VSS}
T {wire load} 20 2250 0 0 0.2 0.2 {}
C {capa.sym} 200 2250 0 0 {name=C2 m=1 value=10f}
C {lab_pin.sym} 200 2220 0 0 {name=l234 lab=VBP}
C {lab_pin.sym} 200 2280 0 0 {name=l235 lab=VSS}
T {wire load} 220 2250 0 0 0.2 0.2 {}
C {capa.sym} 400 2250 0 0 {name=C3 m=1 value=5f}
C {lab_pin.sym} 400 2220 0 0 {name=l236 lab=VBN5}
C {lab_pin.sym} 400 2280 0 0 {name=l237 lab=VSS}
T {wire load} 420 2250 0 0 0.2 0.2 {}
C {capa.sym} 600 2250 0 0 {name=C4 m=1 value=5f}
C {lab_pin.sym} 600 2220 0 0 {name=l238 lab=VREF}
C {lab_pin.sym} 600 2280 0 0 {name=l239 lab=VSS}
T {wire load} 620 2250 0 0 0.2 0.2 {}
C {capa.sym} 800 2250 0 0 {name=C5 m=1 value=5f}
C {lab_pin.sym} 800 2220 0 0 {name=l240 lab=VBP2}
C {lab_pin.sym} 800 2280 0 0 {name=l241 lab=VSS}
T {wire load} 820 2250 0 0 0.2 0.2 {}
