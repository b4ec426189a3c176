* Netlist that passes the netlist check
.subckt error_amp VIN VSS VREF FB PG IBIAS
XMBIAS IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 mult=1 m=1
XMFB load1 FB tail VSS sky130_fd_pr__nfet_01v8 L=1 W=40 nf=4 mult=1 m=1
.ends
