LDO half load regulation with named driver devices

* A second method for the driver currents of bench ldo_loadreg, which
* finds each device by its connections. This deck reads each device of the
* schematic netlist by its drawn name, so it runs only with --schematic.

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
let load_step = load_max/160

* Save each driver device by name
save all @m.xdriver.xmbiasn.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdriver.xmbiasm.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdriver.xmpdiode.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdriver.xmpullup.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdriver.xmpgate.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdriver.xmn.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdriver.xmdiode.msky130_fd_pr__nfet_g5v0d10v5[id]
dc Iload 0 $&load_max $&load_step
let last = length(v(vout)) - 1

* Report each current at both ends
let current = abs(@m.xdriver.xmbiasn.msky130_fd_pr__nfet_g5v0d10v5[id])*1e6
let at_end = current[0]
echo "named_mbiasn_noload_ua = $&at_end"
let at_end = current[last]
echo "named_mbiasn_full_ua = $&at_end"
let current = abs(@m.xdriver.xmbiasm.msky130_fd_pr__nfet_g5v0d10v5[id])*1e6
let at_end = current[0]
echo "named_mbiasm_noload_ua = $&at_end"
let at_end = current[last]
echo "named_mbiasm_full_ua = $&at_end"
let current = abs(@m.xdriver.xmpdiode.msky130_fd_pr__pfet_g5v0d10v5[id])*1e6
let at_end = current[0]
echo "named_mpdiode_noload_ua = $&at_end"
let at_end = current[last]
echo "named_mpdiode_full_ua = $&at_end"
let current = abs(@m.xdriver.xmpullup.msky130_fd_pr__pfet_g5v0d10v5[id])*1e6
let at_end = current[0]
echo "named_mpullup_noload_ua = $&at_end"
let at_end = current[last]
echo "named_mpullup_full_ua = $&at_end"
let current = abs(@m.xdriver.xmpgate.msky130_fd_pr__pfet_g5v0d10v5[id])*1e6
let at_end = current[0]
echo "named_mpgate_noload_ua = $&at_end"
let at_end = current[last]
echo "named_mpgate_full_ua = $&at_end"
let current = abs(@m.xdriver.xmn.msky130_fd_pr__nfet_g5v0d10v5[id])*1e6
let at_end = current[0]
echo "named_mn_noload_ua = $&at_end"
let at_end = current[last]
echo "named_mn_full_ua = $&at_end"
let current = abs(@m.xdriver.xmdiode.msky130_fd_pr__nfet_g5v0d10v5[id])*1e6
let at_end = current[0]
echo "named_mdiode_noload_ua = $&at_end"
let at_end = current[last]
echo "named_mdiode_full_ua = $&at_end"
.endc

.end
