LDO half load regulation

* A source holds VIN where the trimmed line puts it, and A1 closes the
* LDO half of ldo_half.spice. The load range is min(15 mA, Iin - 2 mA),
* so 8 mA at the low end of the line (Iin 10 mA) and 15 mA at the high
* end (Iin 20 mA). The bench takes VIN below 1.5 V as the low end.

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
save all @m.xmsink.msky130_fd_pr__nfet_g5v0d10v5[id]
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

* Report the LDO half's own current at both ends
* It is all that VIN supplies less the load, the 5 uA biases included.
let quiescent_noload_ua = -i(vvin)[0]*1e6
let quiescent_full_ua = (-i(vvin)[last] - load_max)*1e6
let sink_ua = @m.xmsink.msky130_fd_pr__nfet_g5v0d10v5[id][0]*1e6
echo "quiescent_noload_ua = $&quiescent_noload_ua"
echo "quiescent_full_ua = $&quiescent_full_ua"
echo "sink_ua = $&sink_ua"

* Report the driver's supply current at both ends
* At DC all of the pull-up's current flows through MN, so a driver that
* holds PG keeps this near its design value at both ends.
let driver_noload_ua = i(vdriversupply)[0]*1e6
let driver_full_ua = i(vdriversupply)[last]*1e6
let gate_noload_v = v(gate)[0]
let gate_full_v = v(gate)[last]
echo "driver_noload_ua = $&driver_noload_ua"
echo "driver_full_ua = $&driver_full_ua"
echo "gate_noload_v = $&gate_noload_v"
echo "gate_full_v = $&gate_full_v"
.endc

.end
