error_amp input offset with a source in series with FB

* The circuit is benches/error_amp_offset.spice with the FB pin moved to
* fb_pin and the source Vseries between fb_pin and fb, which the bench tests
* check. With shift = 0 it is the bench itself.

* Supply and bias
Vvin vin 0 {vin}
Ibias vin ibias 5u

* Device under test
xdut vin 0 vref fb_pin pg ibias error_amp
Vseries fb_pin fb {shift}

* Hold FB at the reference
Vfb fb 0 0.9

* Close the loop with PG at vin - 1.0 V
Vshift pg shifted {vin - 1.9}
Lloop shifted vref 1G

* Load PG with the pass device gate
Cgate pg 0 5.3p

.control
set num_threads=1
op

* Report VREF less FB, where the loop settles
let offset_mv = (v(vref) - v(fb))*1000
let offset_abs_mv = abs(offset_mv)
echo "offset_mv = $&offset_mv"
echo "offset_abs_mv = $&offset_abs_mv"
.endc

.end
