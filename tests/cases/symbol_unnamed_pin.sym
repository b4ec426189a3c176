v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 5 -2.5 -82.5 2.5 -77.5 {name=VIN dir=in}
B 5 -2.5 77.5 2.5 82.5 {dir=in}
