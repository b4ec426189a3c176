LDO half load regulation

* A source holds VIN where the trimmed line puts it, and A1 closes the
* LDO half of ldo_half.spice. The load range is min(15 mA, Iin - 2 mA),
* so 8 mA at the low end of the line (Iin 10 mA) and 15 mA at the high
* end (Iin 20 mA). The bench takes VIN below 1.5 V as the low end.

* Defaults for a run by hand
* Such a run loads the kit's ngspice start-up file, as section "The
* benches" of the guide "LDO loop study" shows.
.param vin = 1.352

* Supply, reference and bias
Vvin vin 0 {vin}
Vref vref 0 0.9
Ibias vin ibias 5u

* Device under test
xdut vin 0 vref fb pg ibias error_amp

* Pass device, divider and network
.include ldo_half.spice

* Join FB to the divider
Vjoin fb divided 0

* Load
Iload vout 0 0

.control
set num_threads=1

* Choose the load range from VIN
let load_max = 15m
if @vvin[dc] < 1.5
  let load_max = 8m
end
let load_step = load_max/160

* Sweep the load
dc Iload 0 $&load_max $&load_step

* Report VOUT's spread and PG at both ends
let last = length(v(vout)) - 1
let dv_mv = (vecmax(v(vout)) - vecmin(v(vout)))*1000
let vout_noload_v = v(vout)[0]
let pg_noload_v = v(pg)[0]
let pg_full_v = v(pg)[last]
echo "dv_mv = $&dv_mv"
echo "vout_noload_v = $&vout_noload_v"
echo "pg_noload_v = $&pg_noload_v"
echo "pg_full_v = $&pg_full_v"
.endc

.end
