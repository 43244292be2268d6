v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -270 80 -270 {}
L 4 80 -270 80 270 {}
L 4 80 270 -80 270 {}
L 4 -80 270 -80 -270 {}
B 5 -102.5 -252.5 -97.5 -247.5 {name=VDD dir=inout}
L 4 -100 -250 -80 -250 {}
T {VDD} -75 -254 0 0 0.15 0.15 {}
B 5 -102.5 -232.5 -97.5 -227.5 {name=VSS dir=inout}
L 4 -100 -230 -80 -230 {}
T {VSS} -75 -234 0 0 0.15 0.15 {}
B 5 -102.5 -212.5 -97.5 -207.5 {name=VTRIM dir=in}
L 4 -100 -210 -80 -210 {}
T {VTRIM} -75 -214 0 0 0.15 0.15 {}
B 5 -102.5 -192.5 -97.5 -187.5 {name=VBN dir=in}
L 4 -100 -190 -80 -190 {}
T {VBN} -75 -194 0 0 0.15 0.15 {}
B 5 -102.5 -172.5 -97.5 -167.5 {name=PD dir=in}
L 4 -100 -170 -80 -170 {}
T {PD} -75 -174 0 0 0.15 0.15 {}
B 5 -102.5 -152.5 -97.5 -147.5 {name=PH_RST dir=in}
L 4 -100 -150 -80 -150 {}
T {PH_RST} -75 -154 0 0 0.15 0.15 {}
B 5 -102.5 -132.5 -97.5 -127.5 {name=PH_SUB dir=in}
L 4 -100 -130 -80 -130 {}
T {PH_SUB} -75 -134 0 0 0.15 0.15 {}
B 5 -102.5 -112.5 -97.5 -107.5 {name=PH_SAMP dir=in}
L 4 -100 -110 -80 -110 {}
T {PH_SAMP} -75 -114 0 0 0.15 0.15 {}
B 5 -102.5 -92.5 -97.5 -87.5 {name=PH_SELJ dir=in}
L 4 -100 -90 -80 -90 {}
T {PH_SELJ} -75 -94 0 0 0.15 0.15 {}
B 5 -102.5 -72.5 -97.5 -67.5 {name=PH_SEL dir=in}
L 4 -100 -70 -80 -70 {}
T {PH_SEL} -75 -74 0 0 0.15 0.15 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=PH_SH dir=in}
L 4 -100 -50 -80 -50 {}
T {PH_SH} -75 -54 0 0 0.15 0.15 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=TRIM0 dir=in}
L 4 -100 -30 -80 -30 {}
T {TRIM0} -75 -34 0 0 0.15 0.15 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=TRIM1 dir=in}
L 4 -100 -10 -80 -10 {}
T {TRIM1} -75 -14 0 0 0.15 0.15 {}
B 5 -102.5 7.5 -97.5 12.5 {name=TRIM2 dir=in}
L 4 -100 10 -80 10 {}
T {TRIM2} -75 6 0 0 0.15 0.15 {}
B 5 -102.5 27.5 -97.5 32.5 {name=TRIM3 dir=in}
L 4 -100 30 -80 30 {}
T {TRIM3} -75 26 0 0 0.15 0.15 {}
B 5 -102.5 47.5 -97.5 52.5 {name=RST dir=out}
L 4 -100 50 -80 50 {}
T {RST} -75 46 0 0 0.15 0.15 {}
B 5 -102.5 67.5 -97.5 72.5 {name=SUB_N dir=out}
L 4 -100 70 -80 70 {}
T {SUB_N} -75 66 0 0 0.15 0.15 {}
B 5 -102.5 87.5 -97.5 92.5 {name=SAMP dir=out}
L 4 -100 90 -80 90 {}
T {SAMP} -75 86 0 0 0.15 0.15 {}
B 5 -102.5 107.5 -97.5 112.5 {name=DUMF dir=out}
L 4 -100 110 -80 110 {}
T {DUMF} -75 106 0 0 0.15 0.15 {}
B 5 -102.5 127.5 -97.5 132.5 {name=DUM0 dir=out}
L 4 -100 130 -80 130 {}
T {DUM0} -75 126 0 0 0.15 0.15 {}
B 5 -102.5 147.5 -97.5 152.5 {name=DUM1 dir=out}
L 4 -100 150 -80 150 {}
T {DUM1} -75 146 0 0 0.15 0.15 {}
B 5 -102.5 167.5 -97.5 172.5 {name=DUM2 dir=out}
L 4 -100 170 -80 170 {}
T {DUM2} -75 166 0 0 0.15 0.15 {}
B 5 -102.5 187.5 -97.5 192.5 {name=DUM3 dir=out}
L 4 -100 190 -80 190 {}
T {DUM3} -75 186 0 0 0.15 0.15 {}
B 5 -102.5 207.5 -97.5 212.5 {name=SELJ_N dir=out}
L 4 -100 210 -80 210 {}
T {SELJ_N} -75 206 0 0 0.15 0.15 {}
B 5 -102.5 227.5 -97.5 232.5 {name=SEL dir=out}
L 4 -100 230 -80 230 {}
T {SEL} -75 226 0 0 0.15 0.15 {}
B 5 -102.5 247.5 -97.5 252.5 {name=SH dir=out}
L 4 -100 250 -80 250 {}
T {SH} -75 246 0 0 0.15 0.15 {}
T {@symname} 0 -285 0 0 0.2 0.2 {}
T {@name} 0 275 0 0 0.2 0.2 {}
