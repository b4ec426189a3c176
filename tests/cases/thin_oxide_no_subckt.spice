* Deliberately broken netlist for the thin-oxide tests: no subcircuit
XM1 a b c d sky130_fd_pr__nfet_01v8 W=1 L=1
