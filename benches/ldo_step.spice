LDO half load step

* A source holds VIN where the trimmed line puts it, and A1 closes the
* LDO half of ldo_half.spice into C_L. The load steps from 1 to 10 mA in
* 100 ns and back in 100 ns. Each level is held for a fixed time, by whose
* end VOUT must have settled, and dv_mv is printed once per edge.

* Defaults for a run by hand
* Such a run loads the kit's ngspice start-up file, as section "The
* benches" of the guide "LDO loop study" shows.
.param vin = 1.428
.param cl = 100p

* Hold each load level for 4 us at 100 pF and 400 us at 300 nF
* The run starts from the DC operating point at 1 mA, so VOUT starts
* settled. The first level is still held in full, since a loop that
* oscillates or drifts away from that point needs the time to show it.
* Row ldo_half_settled holds VOUT's span over the last quarter of each
* hold. Other values of C_L take one of the two holds.
.param hold = {cl < 1n ? 4u : 400u}
.param t_rise = {hold}
.param t_fall = {t_rise + 100n + hold}
.param t_stop = {t_fall + 100n + hold}

* Take the largest time step by C_L
* 2 ns puts 50 points along each 100 ns ramp at 100 pF, where steps of 3 to
* 20 ns moved dv_mv by up to 3.5 mV. At 300 nF a 20 ns step moved dv_mv by
* 0.002 mV or less and cut the run's points tenfold. .csparam hands the
* step to the control section.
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
.include ldo_half.spice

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

* Run with the largest step of C_L
* A largest step of 1 ns moves dv_mv by 0.2 mV or less.
save vout pg
tran 0.1n $&t_stop 0 $&max_step

* Mark each edge's window and the last point before it
* meas prints its own results, which signoff would read as figures. Each
* window is a mask that pushes the points outside it out of range instead.
let rise_window = (time ge t_rise) * (time le t_fall)
let fall_window = time ge t_fall
let rise_index = floor(mean(time lt t_rise)*length(time) + 0.5) - 1
let fall_index = floor(mean(time lt t_fall)*length(time) + 0.5) - 1

* Measure the rising edge against the level before it
let level = v(vout)[rise_index]
let droop_mv = (vecmin(v(vout) + (1 - rise_window)*10) - level)*1000
let overshoot_mv = (vecmax(v(vout) - (1 - rise_window)*10) - level)*1000
let dv_mv = overshoot_mv
if -droop_mv gt overshoot_mv
  let dv_mv = -droop_mv
end
echo "dv_mv = $&dv_mv"
echo "droop_mv = $&droop_mv"
echo "overshoot_mv = $&overshoot_mv"

* Measure the falling edge against the level before it
let level = v(vout)[fall_index]
let fall_droop_mv = (vecmin(v(vout) + (1 - fall_window)*10) - level)*1000
let dv_mv = (vecmax(v(vout) - (1 - fall_window)*10) - level)*1000
if -fall_droop_mv gt dv_mv
  let dv_mv = -fall_droop_mv
end
echo "dv_mv = $&dv_mv"

* Measure VOUT's span over the last quarter of each hold
* The first level lasts one hold. span_uv is printed before the rising
* edge, before the falling edge and at the end, in that order.
let quarter = t_rise/4
let rise_tail = (time ge t_rise - quarter) * (time le t_rise)
let fall_tail = (time ge t_fall - quarter) * (time le t_fall)
let end_tail = time ge t_stop - quarter
let span_uv = (vecmax(v(vout) - (1 - rise_tail)*10) - vecmin(v(vout) + (1 - rise_tail)*10))*1e6
echo "span_uv = $&span_uv"
let span_uv = (vecmax(v(vout) - (1 - fall_tail)*10) - vecmin(v(vout) + (1 - fall_tail)*10))*1e6
echo "span_uv = $&span_uv"
let span_uv = (vecmax(v(vout) - (1 - end_tail)*10) - vecmin(v(vout) + (1 - end_tail)*10))*1e6
echo "span_uv = $&span_uv"
.endc

.end
