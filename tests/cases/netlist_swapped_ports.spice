* Netlist with VREF and FB swapped on the subckt line
.subckt error_amp VIN VSS FB VREF PG IBIAS
XMBIAS IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 mult=1 m=1
.ends
