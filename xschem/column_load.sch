v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 80 0 0 {name=p3 lab=COL}
C {ipin.sym} -400 120 0 0 {name=p4 lab=VBN}
C {ipin.sym} -400 160 0 0 {name=p5 lab=PD}
T {SINK} 0 -150 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 W=8 L=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l6 lab=COL}
C {lab_pin.sym} -20 0 0 0 {name=l7 lab=VBN}
C {lab_pin.sym} 20 30 0 1 {name=l8 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l9 lab=VSS}
T {8/4, same unit as the IREF diode: saturated from 0.15 V at ss} 40 -10 0 0 0.2 0.2 {}
T {POWER-DOWN PARK} 500 -150 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 0 0 0 {name=M2 W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l10 lab=VDD}
C {lab_pin.sym} 480 0 0 0 {name=l11 lab=PD}
C {lab_pin.sym} 520 30 0 1 {name=l12 lab=PDB}
C {lab_pin.sym} 520 0 0 1 {name=l13 lab=VDD}
T {minimum inverter} 540 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 200 0 0 {name=M3 W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 170 0 1 {name=l14 lab=PDB}
C {lab_pin.sym} 480 200 0 0 {name=l15 lab=PD}
C {lab_pin.sym} 520 230 0 1 {name=l16 lab=VSS}
C {lab_pin.sym} 520 200 0 1 {name=l17 lab=VSS}
T {minimum inverter} 540 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=M4 W=0.42 L=0.15 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l18 lab=VDD}
C {lab_pin.sym} 980 0 0 0 {name=l19 lab=PDB}
C {lab_pin.sym} 1020 30 0 1 {name=l20 lab=PARK}
C {lab_pin.sym} 1020 0 0 1 {name=l21 lab=VDD}
T {switch, off while active} 1040 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 200 0 0 {name=M5 W=0.42 L=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 170 0 1 {name=l22 lab=PARK}
C {lab_pin.sym} 980 200 0 0 {name=l23 lab=COL}
C {lab_pin.sym} 1020 230 0 1 {name=l24 lab=COL}
C {lab_pin.sym} 1020 200 0 1 {name=l25 lab=VDD}
T {diode: COL stops near VDD - |Vtp|, no current once there} 1040 190 0 0 0.2 0.2 {}
