error_amp output level with FB above VREF

* The circuit is benches/error_amp_pglow.spice with FB at 0.95 V instead of
* 0.85 V, which the bench tests check.

* Supply at its lowest and bias
Vvin vin 0 1.36
Ibias vin ibias 5u

* Device under test
xdut vin 0 vref fb pg ibias error_amp

* Drive the inputs 50 mV apart, open loop
Vref vref 0 0.9
Vfb fb 0 0.95

* Load PG with the pass device gate
Cgate pg 0 5.3p

.control
set num_threads=1
op

* Report PG
let pg_low_mv = v(pg)*1000
echo "pg_low_mv = $&pg_low_mv"
.endc

.end
