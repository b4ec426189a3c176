error_amp loop gain read by meas on its first crossing

* The circuit is benches/error_amp_loop.spice line for line, which the
* bench tests check. The control section is the bench's reading before it
* moved to the crossing finder: one crossing where loop_db first passes 0 dB
* on a sweep of 50 points a decade, with the phase that cph unwraps along it.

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
ac dec 50 1 1G

* Form the loop gain
let loop = -v(pg)/v(vref)
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)

* Measure gain, crossover and margin
meas ac gain_db find loop_db at=1
meas ac crossover_hz when loop_db=0
meas ac crossover_phase find loop_phase when loop_db=0
let crossover_mhz = crossover_hz/1e6
let pm_deg = 180 + crossover_phase
echo "crossover_mhz = $&crossover_mhz"
echo "pm_deg = $&pm_deg"
.endc

.end
