error_amp supply current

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

* Report the current drawn from VIN, bias included
let supply_ua = -i(Vvin)*1e6
echo "supply_ua = $&supply_ua"
.endc

.end
