v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 -60 60 {}
L 4 -60 -60 60 0 {}
L 4 -60 60 60 0 {}
L 4 0 -80 0 -30 {}
L 4 0 30 0 80 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
L 4 60 0 80 0 {}
L 4 -80 40 -60 40 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=VIN dir=in}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=VREF dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=FB dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=PG dir=out}
B 5 -82.5 37.5 -77.5 42.5 {name=IBIAS dir=in}
T {@symname} 70 -50 0 0 0.2 0.2 {}
T {@name} 70 20 0 0 0.2 0.2 {}
T {VIN} 5 -45 0 0 0.15 0.15 {}
T {VSS} 5 35 0 0 0.15 0.15 {}
T {-} -55 -28 0 0 0.2 0.2 {}
T {+} -55 12 0 0 0.2 0.2 {}
T {VREF} -85 -35 0 1 0.15 0.15 {}
T {FB} -85 5 0 1 0.15 0.15 {}
T {PG} 85 -15 0 0 0.15 0.15 {}
T {IBIAS} -85 45 0 1 0.15 0.15 {}
