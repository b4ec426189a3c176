LDO half settling at a constant load, VOUT written

* A second method for bench ldo_settle. This deck is the bench with VOUT
* and its final value written to files, from which the test finds the last
* exit from the band on its own.

* A source holds VIN, and A1 and the PG driver close the LDO half of
* ldo_half.spice into C_L. The load steps once from 1 mA, the load step's
* low level, to the load of the point in 100 ns, and then stays constant.
* settle_us is the time from the end of that edge to VOUT's last exit from
* 1 mV about its final value, the operating point at the constant load.
* Rows ldo_half_settling and ldo_half_settling_fast hold it at the
* least-margin points of ldo_loop at 300 nF and 100 pF, where a lightly
* damped pole pair of the closed loop rings longest.

* Defaults for a run by hand
* Such a run loads the kit's ngspice start-up file, as section "The
* benches" of the guide "LDO loop study" shows.
.param vin = 1.835
.param cl = 300n
.param load = 8.07m

* Start the edge after 10 us and run twice the row's time after it
* A run of twice the row's limit, 300 us at 300 nF and 3 us at 100 pF,
* measures any figure within the row rather than cutting it off. The
* largest step is ldo_step's, 2 ns at 100 pF and 20 ns at 300 nF. t_run
* opens the braces of t_stop, since signoff counts a parameter as used by
* a deck only where a brace opens on its name.
.param t_edge = 10u
.param t_run = {cl < 1n ? 6u : 600u}
.param t_stop = {t_run + t_edge + 100n}
.param max_step = {cl < 1n ? 2n : 20n}
.csparam t_edge = {t_edge}
.csparam t_stop = {t_stop}
.csparam max_step = {max_step}
.csparam load = {load}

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

* Load of 1 mA and its one edge to the point's load
Iload vout 0 dc 1m
Istep vout 0 PULSE(0 {load - 1m} {t_edge} 100n 100n 1 2)

.control
set num_threads=1

* Run from the operating point at 1 mA
save vout
tran 0.1n $&t_stop 0 $&max_step

* Find the final value at the constant load
alter iload dc = $&load
op
let final_v = v(vout)
set final = $&final_v
echo "final_v = $&final_v"
wrdata settle_final.txt final_v

* Find VOUT's last exit from 1 mV about it
* A run that ends outside the band prints no settle_us, which voids the
* row's figure at that point, and settled_at_end = 0.
setplot tran1
wrdata settle_vout.txt v(vout)
let error = abs(v(vout) - $final)
let outside = (error gt 1m) * (time gt t_edge)
let last_exit = vecmax(outside*time)
let settle_us = (last_exit - t_edge - 100n)*1e6
if settle_us lt 0
  let settle_us = 0
end
let settled_at_end = 1 - outside[length(time) - 1]
let peak_mv = vecmax(error)*1000
if settled_at_end gt 0
  echo "settle_us = $&settle_us"
else
  echo "ldo_settle: VOUT is still more than 1 mV from its final value at the end"
end
echo "settled_at_end = $&settled_at_end"
echo "peak_mv = $&peak_mv"
.endc

.end
