v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -130 60 -130 {}
L 4 60 -130 60 130 {}
L 4 60 130 -60 130 {}
L 4 -60 130 -60 -130 {}
B 5 -82.5 -102.5 -77.5 -97.5 {name=VDD dir=inout}
L 4 -80 -100 -60 -100 {}
T {VDD} -55 -104 0 0 0.15 0.15 {}
B 5 -82.5 -82.5 -77.5 -77.5 {name=VSS dir=inout}
L 4 -80 -80 -60 -80 {}
T {VSS} -55 -84 0 0 0.15 0.15 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=IREF dir=inout}
L 4 -80 -60 -60 -60 {}
T {IREF} -55 -64 0 0 0.15 0.15 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=PD dir=in}
L 4 -80 -40 -60 -40 {}
T {PD} -55 -44 0 0 0.15 0.15 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=IB dir=out}
L 4 -80 -20 -60 -20 {}
T {IB} -55 -24 0 0 0.15 0.15 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=VBC dir=out}
L 4 -80 0 -60 0 {}
T {VBC} -55 -4 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=VCN dir=out}
L 4 -80 20 -60 20 {}
T {VCN} -55 16 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=VRST dir=out}
L 4 -80 40 -60 40 {}
T {VRST} -55 36 0 0 0.15 0.15 {}
B 5 -82.5 57.5 -77.5 62.5 {name=VTRIM dir=out}
L 4 -80 60 -60 60 {}
T {VTRIM} -55 56 0 0 0.15 0.15 {}
B 5 -82.5 77.5 -77.5 82.5 {name=VBN dir=out}
L 4 -80 80 -60 80 {}
T {VBN} -55 76 0 0 0.15 0.15 {}
B 5 -82.5 97.5 -77.5 102.5 {name=IBUF dir=inout}
L 4 -80 100 -60 100 {}
T {IBUF} -55 96 0 0 0.15 0.15 {}
B 5 -82.5 117.5 -77.5 122.5 {name=VRST_SENSE dir=in}
L 4 -80 120 -60 120 {}
T {VRST_SENSE} -55 116 0 0 0.15 0.15 {}
T {@symname} 0 -145 0 0 0.2 0.2 {}
T {@name} 0 135 0 0 0.2 0.2 {}
