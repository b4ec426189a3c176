error_amp operating point at the highest input

* The post step benches/thin_oxide_op.py reads the rawfile that this deck
* writes and prints the largest terminal voltage of each 1.8 V device.

* Supply and bias
Vvin vin 0 {vin}
Ibias vin ibias 5u

* Device under test
xdut vin 0 vref fb pg ibias error_amp

* Hold FB at the reference
Vfb fb 0 0.9

* Set PG where the pass device carries 8 mA
* The replica is the pass device of the architecture, 7.5 mm at L = 0.5 um.
* m multiplies the kit's own device, which ngspice keeps: one finger at
* 1/150 of the current gives the same gate voltage.
Xreplica level level vin vin sky130_fd_pr__pfet_g5v0d10v5 W=50 L=0.5 nf=1 m=150
Ireplica level 0 8m
Eshift vref 0 vol='v(pg) - v(level) + 0.9'

* Load PG with the pass device gate
Cgate pg 0 5.3p

.control
set num_threads=1
op

* Keep every node voltage for the post step
set filetype=ascii
write operating_point.raw
.endc

.end
