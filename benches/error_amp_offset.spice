error_amp input offset

* Supply and bias
Vvin vin 0 {vin}
Ibias vin ibias 5u

* Device under test
xdut vin 0 vref fb pg ibias error_amp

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
