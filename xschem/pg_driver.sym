v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
L 4 60 0 80 0 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=VIN dir=in}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=GATE dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=PG dir=out}
B 5 -82.5 17.5 -77.5 22.5 {name=IBIAS dir=in}
T {@symname} 70 -50 0 0 0.2 0.2 {}
T {@name} 70 20 0 0 0.2 0.2 {}
T {VIN} 5 -55 0 0 0.15 0.15 {}
T {VSS} 5 45 0 0 0.15 0.15 {}
T {GATE} -55 -28 0 0 0.15 0.15 {}
T {IBIAS} -55 12 0 0 0.15 0.15 {}
T {PG} 35 -8 0 0 0.15 0.15 {}
