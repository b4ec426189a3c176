error_amp drain-bulk voltage of the input device from its own values

* The circuit is benches/error_amp_stress_op.spice line for line, which the
* bench tests check. Only the control section differs.

* Supply and bias
Vvin vin 0 {vin}
Ibias vin ibias 5u

* Device under test
xdut vin 0 vref fb pg ibias error_amp

* Hold FB at the reference
Vfb fb 0 0.9

* Set PG where the pass device carries 8 mA
* m multiplies the kit's own device, which ngspice keeps.
Xreplica level level vin vin sky130_fd_pr__pfet_g5v0d10v5 W=50 L=0.5 nf=1 m=150
Ireplica level 0 8m
Eshift vref 0 vol='v(pg) - v(level) + 0.9'

* Load PG with the pass device gate
Cgate pg 0 5.3p

.control
set num_threads=1
op

* Report MFB's drain less its bulk from the device's own values
let drain_bulk_v = abs(@m.xdut.xmfb.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xmfb.msky130_fd_pr__nfet_01v8[vbs])
echo "drain_bulk_v = $&drain_bulk_v"
.endc

.end
