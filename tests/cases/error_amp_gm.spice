error_amp gm of the input device at the loop bench's operating point

* The circuit is benches/error_amp_loop.spice line for line, which the
* bench tests check. Only the control section differs.

* Supply and bias
Vvin vin 0 {vin}
Ibias vin ibias 5u

* Device under test
xdut vin 0 vref fb pg ibias error_amp

* Hold FB at the reference
Vfb fb 0 0.9

* Close the loop with PG at pg_level
.param pg_level = {vin - 1.0}
Vshift pg shifted {pg_level - 0.9}
Lloop shifted vref 1G

* Inject the drive at VREF
Cinject drive vref 1
Vdrive drive 0 dc 0 ac 1

* Load PG with the pass device gate
Cgate pg 0 5.3p

.control
set num_threads=1
op

* Report gm of MFB in mS
let gm_ms = @m.xdut.xmfb.msky130_fd_pr__nfet_01v8[gm]*1e3
echo "gm_ms = $&gm_ms"
.endc

.end
