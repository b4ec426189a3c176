PG mirror driver of the first probe, inner loop at Mn's gate

* The driver that the first probe of the LDO loop study tried, on the LDO
* half of benches/ldo_half.spice. A 5 V NMOS Mn pulls PG against MD, a
* diode-connected replica of kd fingers of MP, and A1 drives Mn's gate with
* its inputs swapped. A Tian probe breaks the loop at Mn's gate. The deck
* prints where the loop gain's continuous phase first reaches -180 degrees
* and the gain there, then the unity crossing with its continuous phase, and
* then VOUT's swing after small load steps at both ends of the load range.
*
* Run with a corner and temperature in a folder that holds the kit's
* ngspice start-up file as .spiceinit, the LDO half and A1's netlist, for
* example from the project root
*   mkdir -p build/probes
*   cp $PDK_ROOT/sky130A/libs.tech/ngspice/spinit build/probes/.spiceinit
*   cp benches/ldo_half.spice build/probes/
*   sed 's/CORNER/tt/;s/TEMP/27/' benches/probes/pg_mirror_driver.spice > build/probes/run.sp
*   cd build/probes && ngspice -b run.sp
* after make schematic, which writes build/netlist/error_amp.spice.

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice CORNER
.option temp=TEMP
.include ../netlist/error_amp.spice

* Driver sizes, kd = 4 and Mn of 100 um
.param kd = 4
.param mn_units = 10

* Operating point, the low end of the load step's line at 1 mA
.param vin = 1.428
.param cl = 100p
.param load = 1m

* Supply, reference and bias
Vvin vin 0 {vin}
Vref vref 0 0.9
Ibias vin ibias 5u

* A1 with its inputs swapped, driving Mn's gate through the probe
xdut vin 0 fb vref driven ibias error_amp
Vjoin fb divided 0

* Tian probe at Mn's gate
Vprobe gate driven dc 0 ac 0
Iprobe 0 driven dc 0 ac 0

* Mn and the replica diode MD
XMN pg gate 0 0 sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=10 nf=1 mult={mn_units} m={mn_units}
XMD pg pg vin vin sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=50 nf=1 mult={kd} m={kd}

* Pass device, divider, network and minimum pass current
.include ldo_half.spice

* Output capacitor and load
Cload vout 0 {cl}
Iload vout 0 dc {load} pwl(0 {load} 1 {load})

.control
set num_threads=1

* Print the bias
op
let mn_ua = @m.xmn.msky130_fd_pr__nfet_g5v0d10v5[id]*1e6
echo "mn_ua = $&mn_ua"
let pg_v = v(pg)
echo "pg_v = $&pg_v"

* Inject voltage, then current
alter vprobe acmag=1
ac dec 200 1 1G
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 200 1 1G

* Combine the two runs
let tv = -ac1.v(driven)/ac1.v(gate)
let ti = (1 + ac2.i(vprobe))/(-ac2.i(vprobe))
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)
settype decibel loop_db
settype phase loop_phase

* Find the phase of -180 degrees and the crossing
meas ac phase180_hz when loop_phase=-180 cross=1
meas ac gain_at_phase180_db find loop_db at=phase180_hz
meas ac crossing_hz when loop_db=0 fall=last
meas ac phase_at_crossing_deg find loop_phase at=crossing_hz
let phase180_mhz = phase180_hz/1e6
let crossing_mhz = crossing_hz/1e6
echo "phase180_mhz = $&phase180_mhz"
echo "gain_at_phase180_db = $&gain_at_phase180_db"
echo "crossing_mhz = $&crossing_mhz"
echo "phase_at_crossing_deg = $&phase_at_crossing_deg"

* Step the load by 1% at each end of the range
* A stable loop rings down within a few hundred ns. The swing over the
* last microsecond of each run is printed.
alter iload pwl = [ 0 0 1u 0 1.01u 80u 3u 80u ]
tran 0.05n 3u 0 0.2n
let late = time ge 2u
let swing_low_mv = (vecmax(v(vout) - (1 - late)*10) - vecmin(v(vout) + (1 - late)*10))*1000
echo "swing_low_mv = $&swing_low_mv"
alter iload pwl = [ 0 7.92m 1u 7.92m 1.01u 8m 3u 8m ]
tran 0.05n 3u 0 0.2n
let late = time ge 2u
let swing_high_mv = (vecmax(v(vout) - (1 - late)*10) - vecmin(v(vout) + (1 - late)*10))*1000
echo "swing_high_mv = $&swing_high_mv"
.endc

.end
