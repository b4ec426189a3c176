A1 with the PG driver, its output current swept

* A second method for bench ea_driver's source and sink currents, which
* it reads at one input each, and for its transconductance into GATE,
* which it reads by AC. This deck sweeps the second copy's divider side
* from 0.3 to 1.5 V and takes the largest current either way, and takes
* the second copy's transconductance with its output held by a DC
* difference. It reads gm of the first copy's MFB by name, so it runs only
* with --schematic.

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

* Read gm of the first copy's input device by name
op
let gm_mfb_ms = @m.xamp1.xmfb.msky130_fd_pr__nfet_01v8[gm]*1000
echo "gm_mfb_ms = $&gm_mfb_ms"

* Take the second copy's transconductance by a DC difference
* Its output is held, so this is A1's short-circuit transconductance, which
* the GATE diode takes almost whole.
dc Vdivider2 0.89 0.91 0.01
let held_gm_ms = (i(ehold)[0] - i(ehold)[2])/0.02*1000
echo "held_gm_ms = $&held_gm_ms"

* Sweep the second copy's divider side
dc Vdivider2 0.3 1.5 2m
let sweep_source_ua = vecmax(i(ehold))*1e6
let sweep_sink_ua = -vecmin(i(ehold))*1e6
echo "sweep_source_ua = $&sweep_source_ua"
echo "sweep_sink_ua = $&sweep_sink_ua"
.endc

.end
