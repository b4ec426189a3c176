LDO half load step at a 2 ns largest step

* A second run of bench ldo_step with a largest time step of 2 ns at both
* C_L, against which the bench's coarser step at 300 nF is compared. The
* circuit is the bench's, and each edge's dv_mv is measured as the bench
* measures it.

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

* The bench's largest step, kept so that the circuit stays the bench's
* This deck runs at 2 ns at both C_L instead.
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

* Run with a largest step of 2 ns at both C_L
save vout pg
tran 0.1n $&t_stop 0 2n

* Mark each edge's window and the last point before it, as the bench does
let rise_window = (time ge t_rise) * (time le t_fall)
let fall_window = time ge t_fall
let rise_index = floor(mean(time lt t_rise)*length(time) + 0.5) - 1
let fall_index = floor(mean(time lt t_fall)*length(time) + 0.5) - 1

* Measure the rising edge against the level before it
let level = v(vout)[rise_index]
let droop_mv = (vecmin(v(vout) + (1 - rise_window)*10) - level)*1000
let overshoot_mv = (vecmax(v(vout) - (1 - rise_window)*10) - level)*1000
let rise_mv = overshoot_mv
if -droop_mv gt overshoot_mv
  let rise_mv = -droop_mv
end
echo "rise_mv = $&rise_mv"

* Measure the falling edge against the level before it
let level = v(vout)[fall_index]
let fall_droop_mv = (vecmin(v(vout) + (1 - fall_window)*10) - level)*1000
let fall_mv = (vecmax(v(vout) - (1 - fall_window)*10) - level)*1000
if -fall_droop_mv gt fall_mv
  let fall_mv = -fall_droop_mv
end
echo "fall_mv = $&fall_mv"
.endc

.end
