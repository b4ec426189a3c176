* Netlist with a net that xschem named itself
.subckt error_amp VIN VSS VREF FB PG IBIAS
XMFB net3 FB tail VSS sky130_fd_pr__nfet_01v8 L=1 W=40 nf=4 mult=1 m=1
.ends
