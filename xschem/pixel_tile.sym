v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -550 100 -550 {}
L 4 100 -550 100 550 {}
L 4 100 550 -100 550 {}
L 4 -100 550 -100 -550 {}
B 5 -122.5 -532.5 -117.5 -527.5 {name=VDD dir=inout}
L 4 -120 -530 -100 -530 {}
T {VDD} -95 -534 0 0 0.15 0.15 {}
B 5 -122.5 -512.5 -117.5 -507.5 {name=VSS dir=inout}
L 4 -120 -510 -100 -510 {}
T {VSS} -95 -514 0 0 0.15 0.15 {}
B 5 -122.5 -492.5 -117.5 -487.5 {name=VRST dir=in}
L 4 -120 -490 -100 -490 {}
T {VRST} -95 -494 0 0 0.15 0.15 {}
B 5 -122.5 -472.5 -117.5 -467.5 {name=VBC dir=in}
L 4 -120 -470 -100 -470 {}
T {VBC} -95 -474 0 0 0.15 0.15 {}
B 5 -122.5 -452.5 -117.5 -447.5 {name=VCN dir=in}
L 4 -120 -450 -100 -450 {}
T {VCN} -95 -454 0 0 0.15 0.15 {}
B 5 -122.5 -432.5 -117.5 -427.5 {name=COL_0 dir=out}
L 4 -120 -430 -100 -430 {}
T {COL_0} -95 -434 0 0 0.15 0.15 {}
B 5 -122.5 -412.5 -117.5 -407.5 {name=IB_0 dir=inout}
L 4 -120 -410 -100 -410 {}
T {IB_0} -95 -414 0 0 0.15 0.15 {}
B 5 -122.5 -392.5 -117.5 -387.5 {name=COL_1 dir=out}
L 4 -120 -390 -100 -390 {}
T {COL_1} -95 -394 0 0 0.15 0.15 {}
B 5 -122.5 -372.5 -117.5 -367.5 {name=IB_1 dir=inout}
L 4 -120 -370 -100 -370 {}
T {IB_1} -95 -374 0 0 0.15 0.15 {}
B 5 -122.5 -352.5 -117.5 -347.5 {name=X_00 dir=inout}
L 4 -120 -350 -100 -350 {}
T {X_00} -95 -354 0 0 0.15 0.15 {}
B 5 -122.5 -332.5 -117.5 -327.5 {name=RST_00 dir=in}
L 4 -120 -330 -100 -330 {}
T {RST_00} -95 -334 0 0 0.15 0.15 {}
B 5 -122.5 -312.5 -117.5 -307.5 {name=SUB_N_00 dir=in}
L 4 -120 -310 -100 -310 {}
T {SUB_N_00} -95 -314 0 0 0.15 0.15 {}
B 5 -122.5 -292.5 -117.5 -287.5 {name=SAMP_00 dir=in}
L 4 -120 -290 -100 -290 {}
T {SAMP_00} -95 -294 0 0 0.15 0.15 {}
B 5 -122.5 -272.5 -117.5 -267.5 {name=DUMF_00 dir=in}
L 4 -120 -270 -100 -270 {}
T {DUMF_00} -95 -274 0 0 0.15 0.15 {}
B 5 -122.5 -252.5 -117.5 -247.5 {name=DUM0_00 dir=in}
L 4 -120 -250 -100 -250 {}
T {DUM0_00} -95 -254 0 0 0.15 0.15 {}
B 5 -122.5 -232.5 -117.5 -227.5 {name=DUM1_00 dir=in}
L 4 -120 -230 -100 -230 {}
T {DUM1_00} -95 -234 0 0 0.15 0.15 {}
B 5 -122.5 -212.5 -117.5 -207.5 {name=DUM2_00 dir=in}
L 4 -120 -210 -100 -210 {}
T {DUM2_00} -95 -214 0 0 0.15 0.15 {}
B 5 -122.5 -192.5 -117.5 -187.5 {name=DUM3_00 dir=in}
L 4 -120 -190 -100 -190 {}
T {DUM3_00} -95 -194 0 0 0.15 0.15 {}
B 5 -122.5 -172.5 -117.5 -167.5 {name=SELJ_N_00 dir=in}
L 4 -120 -170 -100 -170 {}
T {SELJ_N_00} -95 -174 0 0 0.15 0.15 {}
B 5 -122.5 -152.5 -117.5 -147.5 {name=SEL_00 dir=in}
L 4 -120 -150 -100 -150 {}
T {SEL_00} -95 -154 0 0 0.15 0.15 {}
B 5 -122.5 -132.5 -117.5 -127.5 {name=X_10 dir=inout}
L 4 -120 -130 -100 -130 {}
T {X_10} -95 -134 0 0 0.15 0.15 {}
B 5 -122.5 -112.5 -117.5 -107.5 {name=RST_10 dir=in}
L 4 -120 -110 -100 -110 {}
T {RST_10} -95 -114 0 0 0.15 0.15 {}
B 5 -122.5 -92.5 -117.5 -87.5 {name=SUB_N_10 dir=in}
L 4 -120 -90 -100 -90 {}
T {SUB_N_10} -95 -94 0 0 0.15 0.15 {}
B 5 -122.5 -72.5 -117.5 -67.5 {name=SAMP_10 dir=in}
L 4 -120 -70 -100 -70 {}
T {SAMP_10} -95 -74 0 0 0.15 0.15 {}
B 5 -122.5 -52.5 -117.5 -47.5 {name=DUMF_10 dir=in}
L 4 -120 -50 -100 -50 {}
T {DUMF_10} -95 -54 0 0 0.15 0.15 {}
B 5 -122.5 -32.5 -117.5 -27.5 {name=DUM0_10 dir=in}
L 4 -120 -30 -100 -30 {}
T {DUM0_10} -95 -34 0 0 0.15 0.15 {}
B 5 -122.5 -12.5 -117.5 -7.5 {name=DUM1_10 dir=in}
L 4 -120 -10 -100 -10 {}
T {DUM1_10} -95 -14 0 0 0.15 0.15 {}
B 5 -122.5 7.5 -117.5 12.5 {name=DUM2_10 dir=in}
L 4 -120 10 -100 10 {}
T {DUM2_10} -95 6 0 0 0.15 0.15 {}
B 5 -122.5 27.5 -117.5 32.5 {name=DUM3_10 dir=in}
L 4 -120 30 -100 30 {}
T {DUM3_10} -95 26 0 0 0.15 0.15 {}
B 5 -122.5 47.5 -117.5 52.5 {name=SELJ_N_10 dir=in}
L 4 -120 50 -100 50 {}
T {SELJ_N_10} -95 46 0 0 0.15 0.15 {}
B 5 -122.5 67.5 -117.5 72.5 {name=SEL_10 dir=in}
L 4 -120 70 -100 70 {}
T {SEL_10} -95 66 0 0 0.15 0.15 {}
B 5 -122.5 87.5 -117.5 92.5 {name=X_01 dir=inout}
L 4 -120 90 -100 90 {}
T {X_01} -95 86 0 0 0.15 0.15 {}
B 5 -122.5 107.5 -117.5 112.5 {name=RST_01 dir=in}
L 4 -120 110 -100 110 {}
T {RST_01} -95 106 0 0 0.15 0.15 {}
B 5 -122.5 127.5 -117.5 132.5 {name=SUB_N_01 dir=in}
L 4 -120 130 -100 130 {}
T {SUB_N_01} -95 126 0 0 0.15 0.15 {}
B 5 -122.5 147.5 -117.5 152.5 {name=SAMP_01 dir=in}
L 4 -120 150 -100 150 {}
T {SAMP_01} -95 146 0 0 0.15 0.15 {}
B 5 -122.5 167.5 -117.5 172.5 {name=DUMF_01 dir=in}
L 4 -120 170 -100 170 {}
T {DUMF_01} -95 166 0 0 0.15 0.15 {}
B 5 -122.5 187.5 -117.5 192.5 {name=DUM0_01 dir=in}
L 4 -120 190 -100 190 {}
T {DUM0_01} -95 186 0 0 0.15 0.15 {}
B 5 -122.5 207.5 -117.5 212.5 {name=DUM1_01 dir=in}
L 4 -120 210 -100 210 {}
T {DUM1_01} -95 206 0 0 0.15 0.15 {}
B 5 -122.5 227.5 -117.5 232.5 {name=DUM2_01 dir=in}
L 4 -120 230 -100 230 {}
T {DUM2_01} -95 226 0 0 0.15 0.15 {}
B 5 -122.5 247.5 -117.5 252.5 {name=DUM3_01 dir=in}
L 4 -120 250 -100 250 {}
T {DUM3_01} -95 246 0 0 0.15 0.15 {}
B 5 -122.5 267.5 -117.5 272.5 {name=SELJ_N_01 dir=in}
L 4 -120 270 -100 270 {}
T {SELJ_N_01} -95 266 0 0 0.15 0.15 {}
B 5 -122.5 287.5 -117.5 292.5 {name=SEL_01 dir=in}
L 4 -120 290 -100 290 {}
T {SEL_01} -95 286 0 0 0.15 0.15 {}
B 5 -122.5 307.5 -117.5 312.5 {name=X_11 dir=inout}
L 4 -120 310 -100 310 {}
T {X_11} -95 306 0 0 0.15 0.15 {}
B 5 -122.5 327.5 -117.5 332.5 {name=RST_11 dir=in}
L 4 -120 330 -100 330 {}
T {RST_11} -95 326 0 0 0.15 0.15 {}
B 5 -122.5 347.5 -117.5 352.5 {name=SUB_N_11 dir=in}
L 4 -120 350 -100 350 {}
T {SUB_N_11} -95 346 0 0 0.15 0.15 {}
B 5 -122.5 367.5 -117.5 372.5 {name=SAMP_11 dir=in}
L 4 -120 370 -100 370 {}
T {SAMP_11} -95 366 0 0 0.15 0.15 {}
B 5 -122.5 387.5 -117.5 392.5 {name=DUMF_11 dir=in}
L 4 -120 390 -100 390 {}
T {DUMF_11} -95 386 0 0 0.15 0.15 {}
B 5 -122.5 407.5 -117.5 412.5 {name=DUM0_11 dir=in}
L 4 -120 410 -100 410 {}
T {DUM0_11} -95 406 0 0 0.15 0.15 {}
B 5 -122.5 427.5 -117.5 432.5 {name=DUM1_11 dir=in}
L 4 -120 430 -100 430 {}
T {DUM1_11} -95 426 0 0 0.15 0.15 {}
B 5 -122.5 447.5 -117.5 452.5 {name=DUM2_11 dir=in}
L 4 -120 450 -100 450 {}
T {DUM2_11} -95 446 0 0 0.15 0.15 {}
B 5 -122.5 467.5 -117.5 472.5 {name=DUM3_11 dir=in}
L 4 -120 470 -100 470 {}
T {DUM3_11} -95 466 0 0 0.15 0.15 {}
B 5 -122.5 487.5 -117.5 492.5 {name=SELJ_N_11 dir=in}
L 4 -120 490 -100 490 {}
T {SELJ_N_11} -95 486 0 0 0.15 0.15 {}
B 5 -122.5 507.5 -117.5 512.5 {name=SEL_11 dir=in}
L 4 -120 510 -100 510 {}
T {SEL_11} -95 506 0 0 0.15 0.15 {}
T {@symname} 0 -565 0 0 0.2 0.2 {}
T {@name} 0 555 0 0 0.2 0.2 {}
