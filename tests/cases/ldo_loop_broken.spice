LDO half loop broken by a large L and C

* A second method for the Tian probe of bench ldo_loop. The inductor closes
* the loop at DC and opens it for the AC sweep, and the drive reaches FB
* through a large capacitor. A second error_amp, whose divider-side input
* sits on the divider node, gives that node the input load that the first
* one gives it in the closed loop. Its output follows the first one's at DC
* only.

.param vin = 1.352
.param cl = 100p
.param load = 0

* Supply, reference and biases
Vvin vin 0 {vin}
Vref vref 0 0.9
Ibias vin ibias 5u
Ibias_load vin ibias_load 5u
Idriverbias vin driverbias 5u

* Amplifier in the loop, its inputs swapped into the PG driver
xdut vin 0 fb vref gate ibias error_amp
xdriver vin 0 gate pg driverbias pg_driver
.include ../../benches/ldo_half.spice

* Break the loop at FB
Lbreak divided fb 1G
Cinject drive fb 1
Vdrive drive 0 dc 0 ac 1

* Load the divider node with a second amplifier
xload vin 0 divided vref gate_load ibias_load error_amp
Lload gate_load gate 1G
Cload_gate gate_load 0 1p

* Output capacitor and load
Cout vout 0 {cl}
Iload vout 0 {load}

.control
set num_threads=1
ac dec 200 1 1G

* Form the loop gain and its margin
let loop = -v(divided)/v(fb)
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)
meas ac crossover_hz when loop_db=0 fall=last
meas ac crossover_phase find loop_phase when loop_db=0 fall=last
let crossover_mhz = crossover_hz/1e6
let pm_deg = 180 - abs(crossover_phase)
echo "crossover_mhz = $&crossover_mhz"
echo "pm_deg = $&pm_deg"
.endc

.end
