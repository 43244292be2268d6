v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -90 60 -90 {}
L 4 60 -90 60 90 {}
L 4 60 90 -60 90 {}
L 4 -60 90 -60 -90 {}
B 5 -82.5 -72.5 -77.5 -67.5 {name=VDD dir=inout}
L 4 -80 -70 -60 -70 {}
T {VDD} -55 -74 0 0 0.15 0.15 {}
B 5 -82.5 -52.5 -77.5 -47.5 {name=VSS dir=inout}
L 4 -80 -50 -60 -50 {}
T {VSS} -55 -54 0 0 0.15 0.15 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=INP dir=in}
L 4 -80 -30 -60 -30 {}
T {INP} -55 -34 0 0 0.15 0.15 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=INN dir=in}
L 4 -80 -10 -60 -10 {}
T {INN} -55 -14 0 0 0.15 0.15 {}
B 5 -82.5 7.5 -77.5 12.5 {name=OUT dir=out}
L 4 -80 10 -60 10 {}
T {OUT} -55 6 0 0 0.15 0.15 {}
B 5 -82.5 27.5 -77.5 32.5 {name=PD dir=in}
L 4 -80 30 -60 30 {}
T {PD} -55 26 0 0 0.15 0.15 {}
B 5 -82.5 47.5 -77.5 52.5 {name=IBUF dir=inout}
L 4 -80 50 -60 50 {}
T {IBUF} -55 46 0 0 0.15 0.15 {}
T {@symname} 0 -105 0 0 0.2 0.2 {}
T {@name} 0 95 0 0 0.2 0.2 {}
