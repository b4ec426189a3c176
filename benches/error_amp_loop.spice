* Error amplifier loop in unity feedback

* The circuit of bench error_amp_loop. benches/error_amp_loop.py includes it
* after $SIGNOFF_HEADER and $SIGNOFF_NETLIST and adds the control section.

* Supply and bias
Vvin vin 0 {vin}
Ibias vin ibias 5u

* Device under test
xdut vin 0 vref fb pg ibias error_amp

* Hold FB at the reference
Vfb fb 0 0.9

* Close the loop with PG at pg_level, vin - 1.0 V unless a run sets it
* The shift is the gap between PG and the 0.9 V that VREF settles at.
* The inductor closes the loop at DC and opens it for the AC sweep.
.param pg_level = {vin - 1.0}
Vshift pg shifted {pg_level - 0.9}
Lloop shifted vref 1G

* Inject the drive at VREF
Cinject drive vref 1
Vdrive drive 0 dc 0 ac 1

* Load PG with the pass device gate
Cgate pg 0 5.3p
