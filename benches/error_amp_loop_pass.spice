* Error amplifier loop with PG where the pass device carries 8 mA

* The circuit of bench error_amp_loop_pass. benches/error_amp_loop.py
* includes it after $SIGNOFF_HEADER and $SIGNOFF_NETLIST and adds the
* control section.

* The bench error_amp_loop holds PG at vin - 1.0 V instead.
* Here a replica of the pass device, 7.5 mm at L = 0.5 um carrying 8 mA,
* sets PG's level at each corner, which puts PG lower at ss and higher at ff.
* signoff runs it for the stretch row ea_gain_at_pass_level.

* Supply and bias
Vvin vin 0 {vin}
Ibias vin ibias 5u

* Device under test
xdut vin 0 vref fb pg ibias error_amp

* Hold FB at the reference
Vfb fb 0 0.9

* Set PG's level from the replica
* m multiplies the kit's own device, which ngspice keeps: one finger at
* 1/150 of the current gives the same gate voltage.
Xreplica level level vin vin sky130_fd_pr__pfet_g5v0d10v5 W=50 L=0.5 nf=1 m=150
Ireplica level 0 8m
Eshift shifted 0 vol='v(pg) - v(level) + 0.9'

* Close the loop at DC and open it for the AC sweep
Lloop shifted vref 1G
Cinject drive vref 1
Vdrive drive 0 dc 0 ac 1

* Load PG with the pass device gate
Cgate pg 0 5.3p
