v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=COL}
C {iopin.sym} -400 -310 0 0 {name=p4 lab=HOLD}
C {ipin.sym} -400 -280 0 0 {name=p5 lab=SH}
T {PORTS} -420 -460 0 0 0.3 0.3 {}
T {SWITCH} -100 -460 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -380 0 0 {name=MSWITCHN W=1.5 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -410 0 1 {name=l6 sig_type=std_logic lab=COL}
C {lab_pin.sym} -20 -380 0 0 {name=l7 sig_type=std_logic lab=SH}
C {lab_pin.sym} 20 -350 0 1 {name=l8 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 20 -380 0 1 {name=l9 sig_type=std_logic lab=VSS}
T {W/L 1.5 carries COL alone up to 0.8 V at ss (lag 0.7 mV). L=1 keeps the pedestal near 3 mV} 140 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -260 0 0 {name=MSWITCHP W=1 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -290 0 1 {name=l10 sig_type=std_logic lab=COL}
C {lab_pin.sym} -20 -260 0 0 {name=l11 sig_type=std_logic lab=SHB}
C {lab_pin.sym} 20 -230 0 1 {name=l12 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 20 -260 0 1 {name=l13 sig_type=std_logic lab=VDD}
T {conducts only above about 0.9 V. Not lvt, because column_load parks COL at VDD-0.27 V in power-down} 140 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -140 0 0 {name=MDUMMY W=0.75 L=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -170 0 1 {name=l14 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} -20 -140 0 0 {name=l15 sig_type=std_logic lab=SHB}
C {lab_pin.sym} 20 -110 0 1 {name=l16 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 20 -140 0 1 {name=l17 sig_type=std_logic lab=VSS}
T {half of MSWITCHN, takes back its channel charge} 140 -160 0 0 0.2 0.2 {}
T {SH INVERTER} 600 -460 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -380 0 0 {name=MINVP W=0.84 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -410 0 1 {name=l18 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 580 -380 0 0 {name=l19 sig_type=std_logic lab=SH}
C {lab_pin.sym} 620 -350 0 1 {name=l20 sig_type=std_logic lab=SHB}
C {lab_pin.sym} 620 -380 0 1 {name=l21 sig_type=std_logic lab=VDD}
T {minimum length, twice the nfet width} 740 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -260 0 0 {name=MINVN W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -290 0 1 {name=l22 sig_type=std_logic lab=SHB}
C {lab_pin.sym} 580 -260 0 0 {name=l23 sig_type=std_logic lab=SH}
C {lab_pin.sym} 620 -230 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 -260 0 1 {name=l25 sig_type=std_logic lab=VSS}
T {minimum} 740 -280 0 0 0.2 0.2 {}
T {HOLD CAPACITOR} -100 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 80 0 0 {name=CHOLD model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 50 0 1 {name=l26 sig_type=std_logic lab=HOLD}
C {lab_pin.sym} 0 110 0 1 {name=l27 sig_type=std_logic lab=VSS}
T {1 pF, so 2 pA of leakage costs 1% of 0.3 V in 1 ms} 100 70 0 0 0.2 0.2 {}
