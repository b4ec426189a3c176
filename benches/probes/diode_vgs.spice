Gate-source voltage of diode-connected devices at 10 uA

* Run with a corner and temperature in a folder that holds the kit's
* ngspice start-up file as .spiceinit, for example from the project root
*   mkdir -p build/probes
*   cp $PDK_ROOT/sky130A/libs.tech/ngspice/spinit build/probes/.spiceinit
*   sed 's/CORNER/ss/;s/TEMP/-40/' benches/probes/diode_vgs.spice > build/probes/run.sp
*   cd build/probes && ngspice -b run.sp
* Each device is W = 10 um, L = 1 um.

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice CORNER
.option temp=TEMP

* Thin NMOS, standard and low threshold
Inthin 0 nthin 10u
Xnthin nthin nthin 0 0 sky130_fd_pr__nfet_01v8 W=10 L=1
Inlvt 0 nlvt 10u
Xnlvt nlvt nlvt 0 0 sky130_fd_pr__nfet_01v8_lvt W=10 L=1

* Thick NMOS
Inthick 0 nthick 10u
Xnthick nthick nthick 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=10 L=1

* Thin PMOS, standard and low threshold
Ipthin pthin 0 10u
Xpthin pthin pthin 0 0 sky130_fd_pr__pfet_01v8 W=10 L=1
Iplvt plvt 0 10u
Xplvt plvt plvt 0 0 sky130_fd_pr__pfet_01v8_lvt W=10 L=1

* Thick PMOS
Ipthick pthick 0 10u
Xpthick pthick pthick 0 0 sky130_fd_pr__pfet_g5v0d10v5 W=10 L=1

.control
set num_threads=1
op
print v(nthin) v(nlvt) v(nthick) v(pthin) v(plvt) v(pthick)
.endc

.end
