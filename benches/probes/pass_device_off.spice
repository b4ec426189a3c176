Pass device current against its gate at VIN = 2.1 V

* Run with a corner and temperature as diode_vgs.spice says. The device is
* the architecture's pass device, 7.5 mm at L = 0.5 um, as 150 fingers of
* 50 um, with its drain at 1.2 V.

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice CORNER
.option temp=TEMP

* Supply, output and gate
Vvin vin 0 2.1
Vvout vout 0 1.2
Vpg pg 0 1.1

* Pass device
* m multiplies the kit's own device, which ngspice keeps: one finger at
* 1/150 of the current gives the same gate voltage.
Xpass vout pg vin vin sky130_fd_pr__pfet_g5v0d10v5 W=50 L=0.5 nf=1 m=150

.control
set num_threads=1
dc Vpg 1.0 2.1 0.1
print i(Vvout)
.endc

.end
