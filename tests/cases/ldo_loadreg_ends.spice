LDO half load regulation at its two ends

* A second method for bench ldo_loadreg. Two operating points, at no load
* and at the end of the load range, give VOUT's change without the sweep.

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
.include ../../benches/ldo_half.spice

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

* Solve both ends of the range
* Each op makes a plot of its own, so each prints its VOUT.
op
let noload_v = v(vout)
echo "noload_v = $&noload_v"
alter iload dc = $&load_max
op
let full_v = v(vout)
echo "full_v = $&full_v"
.endc

.end
