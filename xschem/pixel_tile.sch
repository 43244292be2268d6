v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -900 -600 0 0 {name=p1 lab=VDD}
C {iopin.sym} -900 -560 0 0 {name=p2 lab=VSS}
C {ipin.sym} -900 -520 0 0 {name=p3 lab=VRST}
C {ipin.sym} -900 -480 0 0 {name=p4 lab=VBC}
C {ipin.sym} -900 -440 0 0 {name=p5 lab=VCN}
C {opin.sym} -900 -400 0 1 {name=p6 lab=COL_0}
C {iopin.sym} -900 -360 0 0 {name=p7 lab=IB_0}
C {opin.sym} -900 -320 0 1 {name=p8 lab=COL_1}
C {iopin.sym} -900 -280 0 0 {name=p9 lab=IB_1}
C {iopin.sym} -900 -240 0 0 {name=p10 lab=X_00}
C {ipin.sym} -900 -200 0 0 {name=p11 lab=RST_00}
C {ipin.sym} -900 -160 0 0 {name=p12 lab=SUB_N_00}
C {ipin.sym} -900 -120 0 0 {name=p13 lab=SAMP_00}
C {ipin.sym} -900 -80 0 0 {name=p14 lab=DUMF_00}
C {ipin.sym} -900 -40 0 0 {name=p15 lab=DUM0_00}
C {ipin.sym} -900 0 0 0 {name=p16 lab=DUM1_00}
C {ipin.sym} -900 40 0 0 {name=p17 lab=DUM2_00}
C {ipin.sym} -900 80 0 0 {name=p18 lab=DUM3_00}
C {ipin.sym} -900 120 0 0 {name=p19 lab=SELJ_N_00}
C {ipin.sym} -900 160 0 0 {name=p20 lab=SEL_00}
C {iopin.sym} -700 -600 0 0 {name=p21 lab=X_10}
C {ipin.sym} -700 -560 0 0 {name=p22 lab=RST_10}
C {ipin.sym} -700 -520 0 0 {name=p23 lab=SUB_N_10}
C {ipin.sym} -700 -480 0 0 {name=p24 lab=SAMP_10}
C {ipin.sym} -700 -440 0 0 {name=p25 lab=DUMF_10}
C {ipin.sym} -700 -400 0 0 {name=p26 lab=DUM0_10}
C {ipin.sym} -700 -360 0 0 {name=p27 lab=DUM1_10}
C {ipin.sym} -700 -320 0 0 {name=p28 lab=DUM2_10}
C {ipin.sym} -700 -280 0 0 {name=p29 lab=DUM3_10}
C {ipin.sym} -700 -240 0 0 {name=p30 lab=SELJ_N_10}
C {ipin.sym} -700 -200 0 0 {name=p31 lab=SEL_10}
C {iopin.sym} -700 -160 0 0 {name=p32 lab=X_01}
C {ipin.sym} -700 -120 0 0 {name=p33 lab=RST_01}
C {ipin.sym} -700 -80 0 0 {name=p34 lab=SUB_N_01}
C {ipin.sym} -700 -40 0 0 {name=p35 lab=SAMP_01}
C {ipin.sym} -700 0 0 0 {name=p36 lab=DUMF_01}
C {ipin.sym} -700 40 0 0 {name=p37 lab=DUM0_01}
C {ipin.sym} -700 80 0 0 {name=p38 lab=DUM1_01}
C {ipin.sym} -700 120 0 0 {name=p39 lab=DUM2_01}
C {ipin.sym} -700 160 0 0 {name=p40 lab=DUM3_01}
C {ipin.sym} -500 -600 0 0 {name=p41 lab=SELJ_N_01}
C {ipin.sym} -500 -560 0 0 {name=p42 lab=SEL_01}
C {iopin.sym} -500 -520 0 0 {name=p43 lab=X_11}
C {ipin.sym} -500 -480 0 0 {name=p44 lab=RST_11}
C {ipin.sym} -500 -440 0 0 {name=p45 lab=SUB_N_11}
C {ipin.sym} -500 -400 0 0 {name=p46 lab=SAMP_11}
C {ipin.sym} -500 -360 0 0 {name=p47 lab=DUMF_11}
C {ipin.sym} -500 -320 0 0 {name=p48 lab=DUM0_11}
C {ipin.sym} -500 -280 0 0 {name=p49 lab=DUM1_11}
C {ipin.sym} -500 -240 0 0 {name=p50 lab=DUM2_11}
C {ipin.sym} -500 -200 0 0 {name=p51 lab=DUM3_11}
C {ipin.sym} -500 -160 0 0 {name=p52 lab=SELJ_N_11}
C {ipin.sym} -500 -120 0 0 {name=p53 lab=SEL_11}
T {FOUR PIXELS, MIRRORED ABOUT THE TILE CENTRE IN THE LAYOUT} -300 -520 0 0 0.4 0.4 {}
C {pixel.sym} -100 -200 0 0 {name=xpixel_00}
C {lab_pin.sym} -200 -370 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -200 -350 0 0 {name=l2 lab=VSS}
C {lab_pin.sym} -200 -330 0 0 {name=l3 lab=X_00}
C {lab_pin.sym} -200 -310 0 0 {name=l4 lab=IB_0}
C {lab_pin.sym} -200 -290 0 0 {name=l5 lab=VBC}
C {lab_pin.sym} -200 -270 0 0 {name=l6 lab=VCN}
C {lab_pin.sym} -200 -250 0 0 {name=l7 lab=VRST}
C {lab_pin.sym} -200 -230 0 0 {name=l8 lab=RST_00}
C {lab_pin.sym} -200 -210 0 0 {name=l9 lab=SUB_N_00}
C {lab_pin.sym} -200 -190 0 0 {name=l10 lab=SAMP_00}
C {lab_pin.sym} -200 -170 0 0 {name=l11 lab=DUMF_00}
C {lab_pin.sym} -200 -150 0 0 {name=l12 lab=DUM0_00}
C {lab_pin.sym} -200 -130 0 0 {name=l13 lab=DUM1_00}
C {lab_pin.sym} -200 -110 0 0 {name=l14 lab=DUM2_00}
C {lab_pin.sym} -200 -90 0 0 {name=l15 lab=DUM3_00}
C {lab_pin.sym} -200 -70 0 0 {name=l16 lab=SELJ_N_00}
C {lab_pin.sym} -200 -50 0 0 {name=l17 lab=SEL_00}
C {lab_pin.sym} -200 -30 0 0 {name=l18 lab=COL_0}
T {row 0, column 0: own row lines, column 0's COL and IB} -180 10 0 0 0.2 0.2 {}
C {pixel.sym} 400 -200 0 0 {name=xpixel_10}
C {lab_pin.sym} 300 -370 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 300 -350 0 0 {name=l20 lab=VSS}
C {lab_pin.sym} 300 -330 0 0 {name=l21 lab=X_10}
C {lab_pin.sym} 300 -310 0 0 {name=l22 lab=IB_0}
C {lab_pin.sym} 300 -290 0 0 {name=l23 lab=VBC}
C {lab_pin.sym} 300 -270 0 0 {name=l24 lab=VCN}
C {lab_pin.sym} 300 -250 0 0 {name=l25 lab=VRST}
C {lab_pin.sym} 300 -230 0 0 {name=l26 lab=RST_10}
C {lab_pin.sym} 300 -210 0 0 {name=l27 lab=SUB_N_10}
C {lab_pin.sym} 300 -190 0 0 {name=l28 lab=SAMP_10}
C {lab_pin.sym} 300 -170 0 0 {name=l29 lab=DUMF_10}
C {lab_pin.sym} 300 -150 0 0 {name=l30 lab=DUM0_10}
C {lab_pin.sym} 300 -130 0 0 {name=l31 lab=DUM1_10}
C {lab_pin.sym} 300 -110 0 0 {name=l32 lab=DUM2_10}
C {lab_pin.sym} 300 -90 0 0 {name=l33 lab=DUM3_10}
C {lab_pin.sym} 300 -70 0 0 {name=l34 lab=SELJ_N_10}
C {lab_pin.sym} 300 -50 0 0 {name=l35 lab=SEL_10}
C {lab_pin.sym} 300 -30 0 0 {name=l36 lab=COL_0}
T {row 1, column 0: own row lines, column 0's COL and IB} 320 10 0 0 0.2 0.2 {}
C {pixel.sym} 900 -200 0 0 {name=xpixel_01}
C {lab_pin.sym} 800 -370 0 0 {name=l37 lab=VDD}
C {lab_pin.sym} 800 -350 0 0 {name=l38 lab=VSS}
C {lab_pin.sym} 800 -330 0 0 {name=l39 lab=X_01}
C {lab_pin.sym} 800 -310 0 0 {name=l40 lab=IB_1}
C {lab_pin.sym} 800 -290 0 0 {name=l41 lab=VBC}
C {lab_pin.sym} 800 -270 0 0 {name=l42 lab=VCN}
C {lab_pin.sym} 800 -250 0 0 {name=l43 lab=VRST}
C {lab_pin.sym} 800 -230 0 0 {name=l44 lab=RST_01}
C {lab_pin.sym} 800 -210 0 0 {name=l45 lab=SUB_N_01}
C {lab_pin.sym} 800 -190 0 0 {name=l46 lab=SAMP_01}
C {lab_pin.sym} 800 -170 0 0 {name=l47 lab=DUMF_01}
C {lab_pin.sym} 800 -150 0 0 {name=l48 lab=DUM0_01}
C {lab_pin.sym} 800 -130 0 0 {name=l49 lab=DUM1_01}
C {lab_pin.sym} 800 -110 0 0 {name=l50 lab=DUM2_01}
C {lab_pin.sym} 800 -90 0 0 {name=l51 lab=DUM3_01}
C {lab_pin.sym} 800 -70 0 0 {name=l52 lab=SELJ_N_01}
C {lab_pin.sym} 800 -50 0 0 {name=l53 lab=SEL_01}
C {lab_pin.sym} 800 -30 0 0 {name=l54 lab=COL_1}
T {row 0, column 1: own row lines, column 1's COL and IB} 820 10 0 0 0.2 0.2 {}
C {pixel.sym} 1400 -200 0 0 {name=xpixel_11}
C {lab_pin.sym} 1300 -370 0 0 {name=l55 lab=VDD}
C {lab_pin.sym} 1300 -350 0 0 {name=l56 lab=VSS}
C {lab_pin.sym} 1300 -330 0 0 {name=l57 lab=X_11}
C {lab_pin.sym} 1300 -310 0 0 {name=l58 lab=IB_1}
C {lab_pin.sym} 1300 -290 0 0 {name=l59 lab=VBC}
C {lab_pin.sym} 1300 -270 0 0 {name=l60 lab=VCN}
C {lab_pin.sym} 1300 -250 0 0 {name=l61 lab=VRST}
C {lab_pin.sym} 1300 -230 0 0 {name=l62 lab=RST_11}
C {lab_pin.sym} 1300 -210 0 0 {name=l63 lab=SUB_N_11}
C {lab_pin.sym} 1300 -190 0 0 {name=l64 lab=SAMP_11}
C {lab_pin.sym} 1300 -170 0 0 {name=l65 lab=DUMF_11}
C {lab_pin.sym} 1300 -150 0 0 {name=l66 lab=DUM0_11}
C {lab_pin.sym} 1300 -130 0 0 {name=l67 lab=DUM1_11}
C {lab_pin.sym} 1300 -110 0 0 {name=l68 lab=DUM2_11}
C {lab_pin.sym} 1300 -90 0 0 {name=l69 lab=DUM3_11}
C {lab_pin.sym} 1300 -70 0 0 {name=l70 lab=SELJ_N_11}
C {lab_pin.sym} 1300 -50 0 0 {name=l71 lab=SEL_11}
C {lab_pin.sym} 1300 -30 0 0 {name=l72 lab=COL_1}
T {row 1, column 1: own row lines, column 1's COL and IB} 1320 10 0 0 0.2 0.2 {}
