A1 with the PG driver

* A1 drives GATE, the diode of the PG driver, with its inputs swapped as
* in the LDO half: the divider side reaches its VREF port and the reference
* its FB port. Three copies of A1 measure it into the load it has.
* The first drives the driver with PG held at 0.3 V, the middle of PG's
* range at VIN 1.352 V, for the transconductance into GATE, the
* transconductance into PG and its phase lag at 30 MHz.
* The second has its output held at the first one's GATE level, for the
* largest current it sources and sinks there.
* The third drives its own driver open loop with the divider side 50 mV
* low and PG free, for PG's low level.

* Defaults for a run by hand
.param vin = 1.352

* Supply, reference and one bias for each cell
Vvin vin 0 {vin}
Vref vref 0 0.9
Ibias1 vin ibias1 5u
Ibias2 vin ibias2 5u
Ibias3 vin ibias3 5u
Idriverbias1 vin driverbias1 5u
Idriverbias3 vin driverbias3 5u

* Drive the divider side with the AC input
Vdivider1 divider1 0 dc 0.9 ac 1

* First copy, PG held
xamp1 vin 0 divider1 vref gateout1 ibias1 error_amp
Vgate1 gateout1 gate1 0
xdriver1 vin 0 gate1 pg1 driverbias1 pg_driver
Vpg1 pg1 0 0.3

* Second copy, output held at GATE's level
Vdivider2 divider2 0 0.5
xamp2 vin 0 divider2 vref out2 ibias2 error_amp
Ehold out2 0 gate1 0 1

* Third copy, open loop into its driver
Vdivider3 divider3 0 0.85
xamp3 vin 0 divider3 vref gate3 ibias3 error_amp
xdriver3 vin 0 gate3 pg3 driverbias3 pg_driver
Cpg3 pg3 0 5.3p

.control
set num_threads=1

* Measure the largest source current, divider side 0.4 V low
* Each plot's vectors go with it, so each figure is printed at once.
op
let source_ua = i(ehold)*1e6
let pg_low_mv = v(pg3)*1000
let gate_v = v(gate1)
echo "gate_v = $&gate_v"
echo "source_ua = $&source_ua"
echo "pg_low_mv = $&pg_low_mv"

* Measure the largest sink current, divider side 0.4 V high
alter vdivider2 dc = 1.3
op
let sink_ua = -i(ehold)*1e6
echo "sink_ua = $&sink_ua"

* Sweep from 1 kHz to the LDO crossover of 30 MHz
* A rise of the divider side turns MN off, so the driver's current into PG
* rises and A1's current into GATE falls: both read positive at 1 kHz.
ac dec 100 1k 30meg
let last = length(frequency) - 1
let into_pg = i(vpg1)/v(divider1)
let into_gate = -i(vgate1)/v(divider1)
let gate_gm_ms = real(into_gate[0])*1000
let pg_gm_ms = real(into_pg[0])*1000
let lag = (cph(into_pg)[0] - cph(into_pg))*180/pi
let lag_deg = lag[last]
let stop_mhz = real(frequency[last])/1e6

* Report
echo "gate_gm_ms = $&gate_gm_ms"
echo "pg_gm_ms = $&pg_gm_ms"
echo "lag_deg = $&lag_deg"
echo "lag_at_mhz = $&stop_mhz"
.endc

.end
