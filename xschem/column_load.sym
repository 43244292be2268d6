v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -70 60 -70 {}
L 4 60 -70 60 70 {}
L 4 60 70 -60 70 {}
L 4 -60 70 -60 -70 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=VDD dir=inout}
L 4 -80 -40 -60 -40 {}
T {VDD} -55 -44 0 0 0.15 0.15 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=VSS dir=inout}
L 4 -80 -20 -60 -20 {}
T {VSS} -55 -24 0 0 0.15 0.15 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=COL dir=inout}
L 4 -80 0 -60 0 {}
T {COL} -55 -4 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=VBN dir=in}
L 4 -80 20 -60 20 {}
T {VBN} -55 16 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=PD dir=in}
L 4 -80 40 -60 40 {}
T {PD} -55 36 0 0 0.15 0.15 {}
T {@symname} 0 -85 0 0 0.2 0.2 {}
T {@name} 0 75 0 0 0.2 0.2 {}
