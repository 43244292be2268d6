v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -190 80 -190 {}
L 4 80 -190 80 190 {}
L 4 80 190 -80 190 {}
L 4 -80 190 -80 -190 {}
B 5 -102.5 -172.5 -97.5 -167.5 {name=VDD dir=inout}
L 4 -100 -170 -80 -170 {}
T {VDD} -75 -174 0 0 0.15 0.15 {}
B 5 -102.5 -152.5 -97.5 -147.5 {name=VSS dir=inout}
L 4 -100 -150 -80 -150 {}
T {VSS} -75 -154 0 0 0.15 0.15 {}
B 5 -102.5 -132.5 -97.5 -127.5 {name=X dir=inout}
L 4 -100 -130 -80 -130 {}
T {X} -75 -134 0 0 0.15 0.15 {}
B 5 -102.5 -112.5 -97.5 -107.5 {name=IB dir=inout}
L 4 -100 -110 -80 -110 {}
T {IB} -75 -114 0 0 0.15 0.15 {}
B 5 -102.5 -92.5 -97.5 -87.5 {name=VBC dir=in}
L 4 -100 -90 -80 -90 {}
T {VBC} -75 -94 0 0 0.15 0.15 {}
B 5 -102.5 -72.5 -97.5 -67.5 {name=VCN dir=in}
L 4 -100 -70 -80 -70 {}
T {VCN} -75 -74 0 0 0.15 0.15 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=VRST dir=in}
L 4 -100 -50 -80 -50 {}
T {VRST} -75 -54 0 0 0.15 0.15 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=RST dir=in}
L 4 -100 -30 -80 -30 {}
T {RST} -75 -34 0 0 0.15 0.15 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=SUB_N dir=in}
L 4 -100 -10 -80 -10 {}
T {SUB_N} -75 -14 0 0 0.15 0.15 {}
B 5 -102.5 7.5 -97.5 12.5 {name=SAMP dir=in}
L 4 -100 10 -80 10 {}
T {SAMP} -75 6 0 0 0.15 0.15 {}
B 5 -102.5 27.5 -97.5 32.5 {name=DUMF dir=in}
L 4 -100 30 -80 30 {}
T {DUMF} -75 26 0 0 0.15 0.15 {}
B 5 -102.5 47.5 -97.5 52.5 {name=DUM0 dir=in}
L 4 -100 50 -80 50 {}
T {DUM0} -75 46 0 0 0.15 0.15 {}
B 5 -102.5 67.5 -97.5 72.5 {name=DUM1 dir=in}
L 4 -100 70 -80 70 {}
T {DUM1} -75 66 0 0 0.15 0.15 {}
B 5 -102.5 87.5 -97.5 92.5 {name=DUM2 dir=in}
L 4 -100 90 -80 90 {}
T {DUM2} -75 86 0 0 0.15 0.15 {}
B 5 -102.5 107.5 -97.5 112.5 {name=DUM3 dir=in}
L 4 -100 110 -80 110 {}
T {DUM3} -75 106 0 0 0.15 0.15 {}
B 5 -102.5 127.5 -97.5 132.5 {name=SELJ_N dir=in}
L 4 -100 130 -80 130 {}
T {SELJ_N} -75 126 0 0 0.15 0.15 {}
B 5 -102.5 147.5 -97.5 152.5 {name=SEL dir=in}
L 4 -100 150 -80 150 {}
T {SEL} -75 146 0 0 0.15 0.15 {}
B 5 -102.5 167.5 -97.5 172.5 {name=COL dir=out}
L 4 -100 170 -80 170 {}
T {COL} -75 166 0 0 0.15 0.15 {}
T {@symname} 0 -205 0 0 0.2 0.2 {}
T {@name} 0 195 0 0 0.2 0.2 {}
