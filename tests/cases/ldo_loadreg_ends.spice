LDO half load regulation at its two ends

* A second method for bench ldo_loadreg. Two operating points, at no load
* and at the end of the load range, give VOUT's change without the sweep.

* Defaults for a run by hand
* Such a run loads the kit's ngspice start-up file, as section "The
* benches" of the guide "LDO loop study" shows.
.param vin = 1.352

* Supply, reference and biases
Vvin vin 0 {vin}
Vref vref 0 0.9
Ibias vin ibias 5u
Idriverbias vin driverbias 5u

* Device under test and the PG driver
* A1's inputs are swapped, since the driver inverts: the divider reaches
* its VREF port and the reference its FB port, and its output drives GATE.
xdut vin 0 fb vref gate ibias error_amp
xdriver driversupply 0 gate pg driverbias pg_driver

* Measure the driver's own supply current
Vdriversupply vin driversupply 0

* Pass device, divider, network and minimum pass current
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
