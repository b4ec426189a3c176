LDO half load step by measure

* A second method for bench ldo_step. ngspice's own measures find the level
* before each edge and the least and greatest VOUT after it.

* Defaults for a run by hand
* Such a run loads the kit's ngspice start-up file, as section "The
* benches" of the guide "LDO loop study" shows.
.param vin = 1.428
.param cl = 100p

* Hold each load level for 4 us at 100 pF and 400 us at 300 nF, as the
* bench does
.param hold = {cl < 1n ? 4u : 400u}
.param t_rise = {hold}
.param t_fall = {t_rise + 100n + hold}
.param t_stop = {t_fall + 100n + hold}

* Take the largest time step by C_L, as the bench does
.param max_step = {cl < 1n ? 2n : 20n}
.csparam max_step = {max_step}

* Supply, reference and biases
Vvin vin 0 {vin}
Vref vref 0 0.9
Ibias vin ibias 5u
Idriverbias vin driverbias 5u

* Device under test and the PG driver
* A1's inputs are swapped, since the driver inverts: the divider reaches
* its VREF port and the reference its FB port, and its output drives GATE.
xdut vin 0 fb vref gate ibias error_amp
xdriver vin 0 gate pg driverbias pg_driver

* Pass device, divider, network and minimum pass current
.include ../../benches/ldo_half.spice

* Join FB to the divider
Vjoin fb divided 0

* Output capacitor, ideal as the specification defines C_L
Cload vout 0 {cl}

* Load step, 1 to 10 mA and back
Iload vout 0 PWL(0 1m {t_rise} 1m {t_rise + 100n} 10m {t_fall} 10m {t_fall + 100n} 1m {t_stop} 1m)

.control
set num_threads=1

* Read the edge times from the load
let load_points = @iload[pwl]
let t_rise = load_points[2]
let t_fall = load_points[6]
let t_stop = load_points[10]

* Run as the bench does
save vout
tran 0.1n $&t_stop 0 $&max_step

* Measure the level before each edge and the extremes after it
meas tran level_rise find v(vout) at=$&t_rise
meas tran low_rise min v(vout) from=$&t_rise to=$&t_fall
meas tran high_rise max v(vout) from=$&t_rise to=$&t_fall
meas tran level_fall find v(vout) at=$&t_fall
meas tran low_fall min v(vout) from=$&t_fall to=$&t_stop
meas tran high_fall max v(vout) from=$&t_fall to=$&t_stop

* Take the larger excursion of each edge
let rise_mv = max(level_rise - low_rise, high_rise - level_rise)*1000
let fall_mv = max(level_fall - low_fall, high_fall - level_fall)*1000
echo "rise_mv = $&rise_mv"
echo "fall_mv = $&fall_mv"
.endc

.end
