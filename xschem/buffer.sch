v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=INP}
C {ipin.sym} -400 -310 0 0 {name=p4 lab=INN}
C {opin.sym} -400 -280 0 0 {name=p5 lab=OUT}
C {ipin.sym} -400 -250 0 0 {name=p6 lab=PD}
C {iopin.sym} -400 -220 0 0 {name=p7 lab=IBUF}
T {PORTS} -420 -460 0 0 0.3 0.3 {}
T {BIAS AND TAIL} -100 -460 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -380 0 0 {name=MBIAS W=4 L=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -410 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 -380 0 0 {name=l9 sig_type=std_logic lab=IBUF}
C {lab_pin.sym} 20 -350 0 1 {name=l10 sig_type=std_logic lab=IBUF}
C {lab_pin.sym} 20 -380 0 1 {name=l11 sig_type=std_logic lab=VDD}
T {diode for the 1 uA IBUF sink, L=2 for mirror accuracy} 140 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -260 0 0 {name=MTAIL W=4 L=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -290 0 1 {name=l12 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 -260 0 0 {name=l13 sig_type=std_logic lab=IBUF}
C {lab_pin.sym} 20 -230 0 1 {name=l14 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 20 -260 0 1 {name=l15 sig_type=std_logic lab=VDD}
T {1:1 with MBIAS, 1 uA tail} 140 -280 0 0 0.2 0.2 {}
T {INPUT PAIR} 600 -460 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -380 0 0 {name=MINN W=2 L=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -410 0 1 {name=l16 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 580 -380 0 0 {name=l17 sig_type=std_logic lab=INN}
C {lab_pin.sym} 620 -350 0 1 {name=l18 sig_type=std_logic lab=MIRROR}
C {lab_pin.sym} 620 -380 0 1 {name=l19 sig_type=std_logic lab=TAIL}
T {lvt in its own well with the body on TAIL. W/L 1 raises Vsg and keeps the input floor under 0.2 V at fs 70 C} 740 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -260 0 0 {name=MINP W=2 L=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -290 0 1 {name=l20 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 580 -260 0 0 {name=l21 sig_type=std_logic lab=INP}
C {lab_pin.sym} 620 -230 0 1 {name=l22 sig_type=std_logic lab=FIRST}
C {lab_pin.sym} 620 -260 0 1 {name=l23 sig_type=std_logic lab=TAIL}
T {matched to MINN} 740 -280 0 0 0.2 0.2 {}
T {MIRROR LOAD} 1200 -460 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 -380 0 0 {name=MMIRROR W=8 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -410 0 1 {name=l24 sig_type=std_logic lab=MIRROR}
C {lab_pin.sym} 1180 -380 0 0 {name=l25 sig_type=std_logic lab=MIRROR}
C {lab_pin.sym} 1220 -350 0 1 {name=l26 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 -380 0 1 {name=l27 sig_type=std_logic lab=VSS}
T {lvt, W/L 8: MIRROR near 0.41 V leaves the pair its Vsd at low input} 1340 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 -260 0 0 {name=MLOAD W=8 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -290 0 1 {name=l28 sig_type=std_logic lab=FIRST}
C {lab_pin.sym} 1180 -260 0 0 {name=l29 sig_type=std_logic lab=MIRROR}
C {lab_pin.sym} 1220 -230 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 -260 0 1 {name=l31 sig_type=std_logic lab=VSS}
T {matched to MMIRROR} 1340 -280 0 0 0.2 0.2 {}
T {OUTPUT STAGE} -100 -100 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -20 0 0 {name=MSOURCE W=16 L=2 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -50 0 1 {name=l32 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 -20 0 0 {name=l33 sig_type=std_logic lab=IBUF}
C {lab_pin.sym} 20 10 0 1 {name=l34 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 20 -20 0 1 {name=l35 sig_type=std_logic lab=VDD}
T {4x MBIAS, 4 uA output current} 140 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 100 0 0 {name=MDRIVE W=64 L=1 nf=16 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l36 sig_type=std_logic lab=OUT}
C {lab_pin.sym} -20 100 0 0 {name=l37 sig_type=std_logic lab=FIRST}
C {lab_pin.sym} 20 130 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 100 0 1 {name=l39 sig_type=std_logic lab=VSS}
T {8x MLOAD at 8x its current, so FIRST sits at MIRROR} 140 80 0 0 0.2 0.2 {}
T {COMPENSATION} 600 -100 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 600 -20 0 0 {name=RZERO L=10 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 600 -50 0 1 {name=l40 sig_type=std_logic lab=FIRST}
C {lab_pin.sym} 600 10 0 1 {name=l41 sig_type=std_logic lab=ZERO}
C {lab_pin.sym} 580 -20 0 0 {name=l42 sig_type=std_logic lab=VSS}
T {73 kOhm, puts the zero above unity gain and buys PM at ff} 700 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 100 0 0 {name=CC model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 70 0 1 {name=l43 sig_type=std_logic lab=ZERO}
C {lab_pin.sym} 600 130 0 1 {name=l44 sig_type=std_logic lab=OUT}
T {0.25 pF for 3 MHz with the pair gm} 700 90 0 0 0.2 0.2 {}
T {POWER-DOWN} 1200 -100 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -20 0 0 {name=MINVP W=0.42 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -50 0 1 {name=l45 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 -20 0 0 {name=l46 sig_type=std_logic lab=PD}
C {lab_pin.sym} 1220 10 0 1 {name=l47 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 1220 -20 0 1 {name=l48 sig_type=std_logic lab=VDD}
T {L=0.5 for low leakage} 1340 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 100 0 0 {name=MINVN W=0.42 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 70 0 1 {name=l49 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 1180 100 0 0 {name=l50 sig_type=std_logic lab=PD}
C {lab_pin.sym} 1220 130 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 100 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {L=0.5 for low leakage} 1340 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 220 0 0 {name=MOFFBIAS W=0.42 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 190 0 1 {name=l53 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 220 0 0 {name=l54 sig_type=std_logic lab=PDB}
C {lab_pin.sym} 1220 250 0 1 {name=l55 sig_type=std_logic lab=IBUF}
C {lab_pin.sym} 1220 220 0 1 {name=l56 sig_type=std_logic lab=VDD}
T {pulls the bias line to VDD, so every pfet source is off} 1340 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 340 0 0 {name=MOFFDRIVE W=0.42 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 310 0 1 {name=l57 sig_type=std_logic lab=FIRST}
C {lab_pin.sym} 1180 340 0 0 {name=l58 sig_type=std_logic lab=PD}
C {lab_pin.sym} 1220 370 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 340 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {holds MDRIVE off, so OUT floats on its load} 1340 320 0 0 0.2 0.2 {}
C {capa.sym} 600 260 0 0 {name=CWIREFIRST m=1 value=3f}
C {lab_pin.sym} 600 230 0 1 {name=l61 sig_type=std_logic lab=FIRST}
C {lab_pin.sym} 600 290 0 1 {name=l62 sig_type=std_logic lab=VSS}
T {wire load} 700 250 0 0 0.2 0.2 {}
C {capa.sym} 600 380 0 0 {name=CWIREBIAS m=1 value=4f}
C {lab_pin.sym} 600 350 0 1 {name=l63 sig_type=std_logic lab=IBUF}
C {lab_pin.sym} 600 410 0 1 {name=l64 sig_type=std_logic lab=VDD}
T {wire load} 700 370 0 0 0.2 0.2 {}
