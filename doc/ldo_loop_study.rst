LDO loop study
==============

The LDO half is the error amplifier A1 (cell ``error_amp``) and the PG
driver (cell ``pg_driver``) closed around the pass device, the divider, the
slow-rolloff network and a minimum pass current, all kit devices, with VIN
held by a source. Four benches of the cells measure it: the loop gain by a
Tian probe at FB, load regulation with every current of the driver, the 1
to 10 mA load step, and settling at a constant load. signoff runs them on
the extracted netlists at tt, ss_cold and ff_hot, and holds them to the
specification's limits of pm_ldo, load_regulation and load_step and to
rows of the project's own.

A1 drives PG through the driver, whose gate node is a diode and whose PG
node is the loop's one integrating node. With 200 uA sunk from VOUT and the
network retuned, the LDO half now meets the phase margin and load
regulation rows at the three corners, and the 300 nF step. The 100 pF step
misses by about nine times and waits for the transient path. The step also
fails at every C_L between 100 pF and 150 nF, so the transient path must
close it over that range, not only at 100 pF. Section "PG driver" gives the
cause of the first probe's oscillation, every variant tried, the chosen
driver, its bias, what sets load regulation, and its figures. The sections
after it describe the first LDO half, without the driver and the minimum
pass current, and what its figures said about DR12 to DR16 of "Design
review of the Shunt-LDO plan".

The LDO half
------------

benches/ldo_half.spice builds everything around A1 and the driver. Each bench
places A1 and the driver and joins FB to the divider node, directly or
through the probe.

.. list-table::
   :header-rows: 1

   * - Part
     - Device
     - Size
     - Connection
   * - A1
     - cell error_amp
     - as built, in the guide "Error amplifier A1"
     - VIN, VSS, VREF to the divider node, FB to the reference, PG port to GATE, IBIAS
   * - PG driver
     - cell pg_driver
     - as built, in the guide "PG driver"
     - VIN, VSS, GATE, PG, its own 5 uA bias
   * - MP
     - pfet_g5v0d10v5
     - 150 fingers of 50 um at L = 0.5 um
     - VIN to VOUT, gate PG
   * - R1, R2
     - four res_high_po_0p35 of 29.1 um, 30 kOhm each
     - R1 one unit, R2 three in series
     - VOUT to the divider node to VSS
   * - MC
     - pfet_g5v0d10v5
     - one finger of MP, 50 um at L = 0.5 um, so kc = 150
     - VIN to CS, gate PG
   * - Rs
     - res_high_po_1p41 of 1.54 um
     - 0.5 kOhm
     - CS to the bottom of Rs
   * - MF
     - pfet_01v8_lvt
     - 20 um at L = 0.5 um
     - diode from the bottom of Rs to VSS, well at its source
   * - Cs
     - cap_mim_m3_1, 52 um square
     - 5.5 pF at tt
     - CS to the divider node
   * - minimum pass current
     - nfet_g5v0d10v5, 40 units of 5/2 um against one
     - 200 uA from a 5 uA bias
     - VOUT to VSS

MP, MC and MF carry the drain and source areas, perimeters and squares that
xschem writes for the kit's symbols, from each one's W and nf.

The divider is four equal units so that each sees the same voltage, which
keeps the poly's voltage coefficient out of the 1:3 ratio. The bench supplies
the rest, as ideal elements: VIN, VREF at 0.9 V, three 5 uA biases from VIN
into A1, the driver and the minimum pass current's mirror (until the bias
cell exists), C_L and the load current.

The driver inverts, so A1's inputs are swapped: the divider node reaches
its VREF port and the reference its FB port. A1's input pair is symmetric,
so its rows, measured with the ports as named, still hold.

VIN sits at the two ends of the trimmed line Vin = VOFS/b + Reff (Iin -
0.8 mA), with VOFS/b at 1.0 V and Reff trimmed to 39.35 Ohm at 27 C.

.. list-table::
   :header-rows: 1

   * - VIN
     - Point of the line
     - Used by
   * - 1.352 V
     - Iin 10 mA, Reff 0.972 times the target (res_high_po at -40 C)
     - ldo_loop and ldo_loadreg, loads up to 8 mA
   * - 1.428 V
     - the same line at Iin 12 mA, the least Iin of the load_step row
     - ldo_step
   * - 1.835 V
     - Iin 20 mA, Reff 1.061 times the target (125 C), no current taken off
     - all three, loads up to 15 mA

The load range is min(15 mA, Iin - 2 mA), so a bench takes VIN below 1.5 V as
the low end of the line with loads to 8 mA.

The network
-----------

Equation 2.1 of the Shunt-LDO stabilization paper (section 2) gives the double
zero of the slow-rolloff network,

    omega_zs = 1 / (sqrt(2) Cout R_LG) sqrt(-1 + sqrt(1 + R_LG^4 gm1^2 Cout^2 / (gm2^2 Ro^2 Cs^2 Rx^2)))

with Ro = rds2 || (Rs + 1/gm_MF), since MF is a diode on MC's current (DR22).
MC, MF and Rs follow the architecture's plan (kc = 150, Rs of about 1 kOhm),
and Cs is solved from equation 2.1 for the middle of the C_L range,
sqrt(100 pF x 300 nF) = 5.48 nF, at tt, VIN 1.6 V (the middle of the line) and
1 mA of load (the start of the load step).

The placement rule is that the notch of the double zero at that point stays
at twice unity. Near the zeros the loop gain is about H 2 zeta, where
H = omega_A1 K is the compensation path's gain above the zeros, zeta =
omega_p / (2 omega_n), omega_p = 1/(R_LG C_L), K = gm2 Ro Cs Rx and omega_A1 =
gm_A1 / C_PG. With omega_u0^2 = omega_A1 beta gm1 / C_L, the unity-gain
frequency of the loop without the network, this gives omega^3 = omega_p
omega_u0^2 / 2 for the zeros' frequency, and equation 2.1 is set to it.

The operating point comes from ``signoff sim signoff/shuntldo.toml ldo_loop
--schematic --corner tt --at vin=1.6 --at cl=5.477n --at load=1m``, whose
batch0_round0.log prints the devices' values, and A1's transconductance from the
56.9 MHz crossover into 5.3 pF of ``signoff sim signoff/shuntldo.toml
error_amp_loop --schematic --corner tt --at vin=1.6``.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
     - From
   * - gm1, gds1 of MP
     - 18.06 mS, 0.668 mS
     - operating point
   * - gm2, gds2 of MC
     - 169.0 uS, 4.28 uS
     - operating point
   * - 1/gm_MF, Rs
     - 7.59 kOhm, 987 Ohm
     - operating point
   * - R_LG = Rload || (R1 + R2) || rds1
     - 661 Ohm
     - 1.197 kOhm || 120 kOhm || 1.50 kOhm
   * - Ro = rds2 || (Rs + 1/gm_MF)
     - 8.27 kOhm
     -
   * - Rx = R1 || R2, beta
     - 22.5 kOhm, 0.75
     -
   * - gm_A1, C_PG
     - 1.895 mS, 4.23 pF
     - 2 pi 56.9 MHz x 5.3 pF, Cgg of MP and MC
   * - omega_A1, omega_p, omega_u0
     - 2 pi x 71.3 MHz, 2 pi x 43.9 kHz, 2 pi x 5.30 MHz
     -
   * - target of equation 2.1
     - 2 pi x 0.851 MHz
     - (omega_p omega_u0^2 / 2)^(1/3)
   * - K from equation 2.1
     - 57.6 ns
     - R_LG^2 gm1 C_L / X, X^2 = (1 + 2 (C_L R_LG omega)^2)^2 - 1
   * - Cs = K / (gm2 Ro Rx)
     - 1.83 pF
     - MiM of 30.1 um square
   * - omega_n = sqrt(beta gm1 / (K C_L))
     - 2 pi x 1.043 MHz
     - equation 2.1 reads 0.816 of it (DR6)

Because equation 2.1 reads 0.816 of omega_n, the true notch at that point sits
at 1.09 times unity rather than 2. ldo_loop at that point gives one crossing,
60.8 degrees at 37.1 MHz, and its own estimate of omega_n from the operating
point is 1.043 MHz. That run was made with the diffusion areas of MP, MC and
MF, which left the operating point's values of the table within 0.1%.

That network belongs to the first LDO half. The present one, Rs of 0.5 kOhm
and Cs of 5.5 pF, was chosen with the PG driver and the minimum pass current
(section "PG driver").

PG driver
---------

A1 as first built drives PG itself, and PG then sits at 0.09 V at ss_cold,
1.352 V and 8 mA, where A1's cascoded pull-down is in triode and the loop
loses its gain (DR12). This section gives the driver that replaces that
drive, the minimum pass current and the network retuned with it, and every
variant tried on the way.

Why the first probe's driver oscillated
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first probe's driver is a 5 V NMOS Mn pulling PG against MD, a
diode-connected replica of kd fingers of MP, with A1's inputs swapped and
its output on Mn's gate. benches/probes/pg_mirror_driver.spice rebuilds it
on the present LDO half with kd = 4 and Mn of 100 um, breaks the loop at
Mn's gate with a Tian probe, and then steps the load by 1% at each end of
the range. The whole loop crosses that break, the Cs path as well as the
path through VOUT. Run by hand as its first lines show, at VIN 1.428 V,
100 pF and 1 mA, it gave:

.. list-table::
   :header-rows: 1

   * - Corner
     - Phase reaches -180 deg at
     - Loop gain there
     - Unity crossing
     - Phase at the crossing
     - Swing after a 1% step, 0 mA / 8 mA
   * - tt, 27 C
     - 48.9 MHz
     - 17.2 dB
     - 122.4 MHz
     - -257.2 deg
     - 182 / 242 mV
   * - ss, -40 C
     - 64.2 MHz
     - 16.3 dB
     - 152.7 MHz
     - -261.2 deg
     - 170 / 198 mV
   * - ff, 125 C
     - 34.3 MHz
     - 17.9 dB
     - 89.1 MHz
     - -251.3 deg
     - 22 / 232 mV

The ss and ff runs take the kit's process sections without the res and cap
corners of ss_cold and ff_hot. The swing is VOUT's span over the last
microsecond of a 3 us run.

The loop is unstable in small signal. Its phase passes -180 degrees while its
gain is still 16 to 18 dB, and it keeps falling to about -255 degrees at the
crossing. Read with the wrapped phase, +103 degrees at tt, the same crossing
gives a margin of 77 degrees. A probe of the earlier LDO half with this
driver, with an ideal 100 uA sink and the first network, read 74.5 degrees
at 116.7 MHz that way, close to the 79 degrees at 130 MHz that the first
probe reported. In that probe a transient at tt from the operating point
grew from numerical noise at about 86 MHz and reached A1's rails within
200 ns, with largest time steps of 0.1 ns and of 2 ns alike.

The extra lag comes from two integrating nodes in the fast path. Above the
double zero the loop closes through MC, Rs and Cs into FB, and the gain of
that path from PG to FB is about gm_MC (Rs + 1/gm_MF) Cs/(Cs + C_A1). Since
MF is a diode on MC's own current, it stays near 1 at light load and was 2
(6 dB) at 15 mA in a probe's operating point. A1's output on Mn's gate is a
high-impedance node and integrates. PG is the diode MD, 1/gm_MD with MP's
gate of about 5 pF, a pole at gm_MD/C_PG that moves with the load, about
1 MHz per finger of kd at no load, estimated from MP's gm at 210 uA. The two
poles sit under a crossing of 90 to 150 MHz.

The crossing finder of ldo_loop had the same blind spot, since it too read
each crossing's wrapped phase. It now counts the crossings of the negative
real axis left of -1 (section "The crossing finder").

The driver
~~~~~~~~~~

The cure keeps PG as the loop's only integrating node and moves the second
stage's gain to a node that does not integrate. The cell ``pg_driver`` (its
guide, "PG driver", gives the ports, devices and layout) holds:

.. list-table::
   :header-rows: 1

   * - Device
     - Size
     - Role
   * - MDIODE
     - nfet_g5v0d10v5, 4 fingers of 10/0.5 um
     - diode at GATE, fed 15 uA by MPGATE, which A1's output current moves
   * - MN
     - nfet_g5v0d10v5, 2 fingers of 10/0.5 um
     - pulls PG down, half of MDIODE
   * - MPULLUP
     - pfet_g5v0d10v5, 6 fingers of 10/1 um
     - pulls PG up with 7.5 uA
   * - MPGATE
     - pfet_g5v0d10v5, 12 fingers of 10/1 um
     - feeds MDIODE 15 uA
   * - MPDIODE
     - pfet_g5v0d10v5, 4 fingers of 10/1 um
     - PMOS diode of the bias mirror, 5 uA
   * - MBIASN, MBIASM
     - nfet_g5v0d10v5, 4 fingers of 5/2 um each
     - mirror the 5 uA bias into MPDIODE

GATE is a diode node of about 1/gm_MDIODE, so A1's output no longer
integrates. Its pole, gm_MDIODE over the gate and wiring capacitance, lies
well above the crossings. PG is high impedance,
with MPULLUP's current source against MN. At DC MN carries MPULLUP's current
at every load, so PG can reach 0.09 V with MN in weak inversion, where its
drain still has gain at 4.5 Ut. A1's output current into GATE times
gm_MN/gm_MDIODE is the transconductance that charges PG, half of A1's own
by the sizes and a third in bench ea_driver with PG held at 0.3 V,
so the loop above the PG pole is the first LDO half's with a slower
integrator, which lowers the crossing at 100 pF and no load away from A1's
own poles.

A1's inputs are swapped, since MN inverts. MPGATE's 15 uA in MDIODE gives MN
the 7.5 uA of MPULLUP, so A1's output current is near zero at rest, -2.2
to 1.0 uA at tt, 1.835 V. Where PG must fall low it rises to 21 uA
(section "What sets load regulation"). Every
device that PG or VIN reaches is a 5 V device. A1's output now sits at 0.57
to 0.95 V instead of swinging with PG. The PMOS mirrors first had fingers of
5 um at L = 2 um, which starved the driver at the low end of the line
(section "The driver's bias").

The minimum pass current and the network
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A mirror of 40 units of nfet_g5v0d10v5 5/2 um against one sinks 200 uA from
VOUT (200.3 to 200.9 uA at the three corners of CI in the loadreg runs
below).
It is a 5 V mirror because VOUT follows VIN while the regulator starts. Its
bias is an ideal 5 uA from VIN until the bias cell exists. It raises gm1 at
no load, which sets the no-load margin at 100 pF, and it lets the loop hold
VOUT at no load at ff_hot, where MP alone at VIN - 0.40 V still carries
10.9 uA (section "What sets the worst points").

The notch of the double zero at 100 nF to 300 nF and high loads set the least
margin once the minimum current had mended the no-load point. A larger Cs
lifts it, and a smaller Rs lifts it further with the driver. A larger Cs also
slows VOUT's settling after the 300 nF step, since PG then runs to VIN on the
falling edge, MC stops, and the CS node falls by about 0.6 V through Cs into
FB before MC's small current at 1 mA brings it back. The present network,
Rs of 0.5 kOhm (res_high_po_1p41 of 1.54 um) and Cs of 5.5 pF
(cap_mim_m3_1 of 52 um square), holds both.

Variants
~~~~~~~~

Unless a row says that it ran on the benches, each variant ran in probes of
the LDO half on the schematic netlist, from a script outside the repository
that is not committed, with ideal bias and pull-up sources where the row
says so, and with the first network (Rs 1.0 kOhm, Cs 1.83 pF) unless the
row names another. Each probe read load regulation from a DC sweep at
ss_cold, 1.352 V, 0 to 8 mA unless the row names other points, and the least
margin, with the Nyquist count, over a grid of C_L and loads at the three
corners of CI: three to eight C_L from 100 pF to 300 nF and three to seven
loads to 8 or 15 mA, at 1.835 V and in most runs at 1.352 V too. "Not run"
marks a figure that the probe did not read.

.. list-table::
   :header-rows: 1

   * - Variant
     - Load regulation
     - Least margin
     - Verdict
   * - A1 as built, 100 uA ideal sink (the first LDO half with the sink)
     - 29.6 mV, 6.4 mV at ff_hot
     - 32.6 deg in the notch, ff_hot, 300 nF, 15 mA
     - rejected, A1 loses its gain at low PG
   * - first probe's mirror driver, kd 1, Mn 100 um, ideal 100 uA sink
     - 4.4 mV, 8.5 mV at ff_hot and 1.835 V
     - -75 deg at tt, 1.428 V, 100 pF, 1 mA (kd 4)
     - rejected, unstable (above)
   * - mirror driver, kd 2 and 4, Mn 100 and 400 um
     - 3.4 to 6.3 mV
     - kd 1 and kd 4 oscillate in the step, kd 2 was not run for margin
     - rejected
   * - two-stage, 39 variants: Mn 40 um with an ideal 30 to 100 uA pull-up, Miller Cc of 1 to 20 pF from PG to Mn's gate, nulling Rz of 0 to 3 kOhm, a capacitor of 0 to 15 pF at FB, MC of 10 to 50 um and Cs of 1.8 to 7.3 pF
     - not run, DC loop gain 95 to 108 dB
     - -107 to +7 deg, unstable at 300 nF and 15 mA or at 100 pF in every variant
     - rejected, PG's pole gm_Mn/C_PG sits under the crossing of the Cs path
   * - A1 with one 5 V pull-down and a 5 V mirror diode in place of its cascoded pull-down, 22 sizes at L of 0.5 to 4 um
     - 7.1 to 43.6 mV
     - 15.1 to 42.5 deg for three sizes and four networks with a 100 uA ideal sink. Of six sizes whose own loop ran, the two under 11 mV leave A1 57.4 and 57.6 deg at tt (row ea_pm of that time, 60 deg)
     - rejected, it breaks a met row of A1
   * - A1 as built with a wider MP, 200, 250 and 300 fingers, 150 uA kit sink
     - 19.7, 14.6 and 11.6 mV
     - not run
     - rejected
   * - A1 as built, kit sink of 100 or 150 uA, Cs 2.5 to 7.3 pF, Rs 0.7 to 1.5 kOhm
     - 29.7 mV
     - 41.9 to 45.2 deg, and 45.06 deg at ss_cold on the bench with Cs 3.56 pF, Rs 1 kOhm and 150 uA
     - rejected for load regulation, kept as the network's starting point
   * - diode-gate driver, ideal sources, MN equal to MDIODE, 2 to 20 fingers of 10 um at L of 0.5 to 2 um, 5 to 40 uA, in part with Cs of 3.6 to 11.4 pF, Rs of 0.5 to 2 kOhm and sinks of 150 to 250 uA
     - 2.4 to 20.2 mV
     - 11.2 to 47.3 deg
     - rejected, more gain at low PG costs margin in the notch
   * - the same with a resistor from PG to GATE
     - 3.3 to 13.4 mV at 150 kOhm to 1 MOhm. At 50 to 150 kOhm with 5 to 10 uA VOUT leaves regulation at ff_hot, 37.5 to 618 mV
     - 15.4 to 46.8 deg
     - rejected, no better than the sizes alone
   * - diode-gate driver, MN 2 or 4 fingers against MDIODE of 3 to 6, ideal sources, 8 to 20 uA, Cs 2.6 to 6.1 pF, Rs 0.5 kOhm, 200 uA sink
     - 5.5 to 14.4 mV
     - 34.3 to 54.3 deg
     - the chosen family, a slower integrator than MN equal to MDIODE
   * - MN 2 and MDIODE 3 fingers of 10/0.5 um, kit mirrors of 7.5 and 12.5 uA, 200 uA kit sink, Cs 6.1 pF, Rs 0.5 kOhm
     - 3.5 mV
     - 50.3 deg at tt, 1.835 V, 100 pF, no load, over 8 C_L and 6 or 7 loads. On the benches after extraction 46.5 deg at tt, and 45.4 deg at ss_hot, with VOUT's span over the last quarter of a 300 nF hold 925.7 uV at ss_hot (row ldo_half_settled, 500 uV)
     - rejected, settling and a thin margin
   * - the same with MDIODE of 4 fingers, or MPULLUP of 4 and MPGATE of 6 to 8, on the benches on the schematic, 100 pF and no load at 1.835 V
     - 4.5 to 5.8 mV
     - 54.6 to 55.6 deg at tt and 52.2 to 53.3 at ss_hot, against 50.5 and 49.1 with 3 fingers
     - MDIODE of 4 fingers kept
   * - MN 2 and MDIODE 3 or 4 fingers, Cs 3.6 to 6.1 pF, on the benches on the schematic at tt, ff_hot, ss_hot and tt_hot
     - not run
     - 31.8 to 54.8 deg, least at ff_hot, 300 nF and 6 to 7 mA, in the notch, and VOUT's span at ss_hot 63 to 937 uV
     - Cs of 5.5 pF with 4 fingers kept, 47.2 deg and 337 uV
   * - chosen: MN 2 and MDIODE 4 fingers of 10/0.5 um, kit mirrors of 7.5 and 15 uA, 200 uA kit sink, Cs 5.5 pF, Rs 0.5 kOhm
     - 4.57 mV after extraction with the first bias, whose MPULLUP gave 3.8 of its 7.5 uA
     - 47.2 deg after extraction, ff_hot, 300 nF, 7.4 mA
     - adopted, with the bias of the next section

The driver's bias
~~~~~~~~~~~~~~~~~

The driver's bias mirror first had PMOS fingers of 5 um at L = 2 um and
NMOS devices of one 5/2 um finger. At ss_cold and VIN 1.352 V, the low end
of the trimmed line, MPDIODE then needed a VSG of 1.30 V, which left
MBIASM's drain about 54 mV, deep in triode. MPULLUP gave 3.8 of its 7.5 uA
and MPGATE 7.2 of its 15 uA there, and 6.3 and 12.3 uA at tt (DR29). Load
regulation still looked good, 4.57 mV, because the starved pull-up let MN
hold PG with less gate drive.

The fix lowers the overdrive of the whole mirror. The PMOS devices are
10 um fingers at L = 1 um, 8 times the W/L of the first, and the NMOS pair
four 5/2 um fingers each, so that MPDIODE's VSG falls and MBIASM's VDSAT
with it. In an operating point of the LDO half at ss_cold, 1.352 V, on the
schematic, MPDIODE's VSG is 1.21 V and MBIASM's VDS 145 mV against its
VDSAT of 74 mV. The IBIAS pin then sits 386 mV under VIN after extraction
(driver_headroom_mv), for the bias cell that will feed it.

Bench ldo_loadreg prints the drain current of every device of the driver
at no load and full load, found by its connections in the netlist, and
driver_error_pct, the distance of MBIASM, MPDIODE, MPULLUP, MPGATE and MN
from the current that the mirrors' W/L give from 5 uA. Row
ldo_half_driver_bias holds each within 20% at both ends of the line. MDIODE
also carries A1's output current and has no design current of its own.

Each variant below ran on the schematic with the present network and sink,
in a copy of the project with only the driver's sizes changed, by ``signoff
sim signoff/shuntldo.toml BENCH --schematic`` on 2026-12-22: ldo_loadreg at
ss_cold, 1.352 V for the currents of MPULLUP and MPGATE (design 7.5 and
15 uA), the worst driver_error_pct and load regulation, ea_driver at
ff_hot, 1.352 V for the lag at 30 MHz, and ldo_loop's short grid at
ff_hot, 1.835 V for the least margin.

.. list-table::
   :header-rows: 1

   * - Bias mirror
     - MPULLUP, MPGATE
     - Worst error
     - Load regulation
     - Lag
     - Least margin
     - Verdict
   * - first: PMOS 2, 3 and 6 fingers of 5/2 um, NMOS one 5/2 um finger each
     - 3.78, 7.21 uA
     - 51.9%
     - 4.56 mV
     - 21.70 deg
     - 47.2 deg
     - rejected, starved (DR29)
   * - PMOS 4, 6 and 12 fingers of 10/1 um, NMOS two 5/2 um fingers each
     - 6.75, 12.25 uA
     - 18.3%
     - 7.52 mV
     - 22.27 deg
     - 49.0 deg
     - rejected, less room than the chosen mirror
   * - PMOS 4, 6 and 12 fingers of 10/0.5 um, NMOS four 5/2 um fingers each
     - 7.21, 9.86 uA
     - 34.2%
     - 9.82 mV
     - 21.55 deg
     - 52.1 deg
     - rejected, the shorter PMOS mirror loses more to its VDS
   * - PMOS 8, 12 and 24 fingers of 10/1 um, NMOS four 5/2 um fingers each
     - 7.03, 12.68 uA
     - 15.5%
     - 7.83 mV
     - 23.71 deg, 30.39 after extraction
     - 49.1 deg
     - rejected, over row ea_driver_lag's 30 degrees after extraction at ff_hot, from the larger PMOS drains on GATE and PG
   * - chosen: PMOS 4, 6 and 12 fingers of 10/1 um, NMOS four 5/2 um fingers each
     - 6.87, 12.47 uA
     - 16.9%
     - 7.64 mV
     - 22.27 deg, 28.43 after extraction
     - 49.0 deg
     - adopted

The figures after extraction of the fourth row come from ``signoff run
signoff/shuntldo.toml`` on that variant, the run of 2026-12-22.

After extraction the chosen mirror leaves MPGATE 17.0% and MPULLUP 8.4%
under their design at ss_cold, 1.352 V. Both lose to their VDS, which at that point is smaller
than MPDIODE's VSG: MPGATE's drain sits at GATE, 0.93 V, so it has 0.42 V.
Its layout is 33.93 um by 32.70 um, 1116.8 um2, against 1969.9 um2 for the
rejected mirror of 8, 12 and 24 fingers.

What sets load regulation
~~~~~~~~~~~~~~~~~~~~~~~~~

At DC MN carries MPULLUP's current at every load, so the driver itself has
no load error. As the load rises PG falls, 0.28 to 0.09 V at ss_cold,
1.352 V, and MN at L = 0.5 um, with its drain lower, needs more gate drive
for the same current. GATE rises 16.6 mV, MDIODE then carries more than
MPGATE gives it, and A1 sources the difference: 10.9 uA at no load and
21.1 uA at 8 mA in ldo_loadreg after extraction. A1 needs an input of
that change over its transconductance into GATE, and VOUT moves by 4/3 of
it, the divider's ratio:

    dv = 4/3 x (I_A1,full - I_A1,noload) / gm_A1

With 10.2 uA and the 1.774 mS of ea_driver at ss_cold this gives 7.67 mV,
against 7.66 mV from the sweep, and 4.25 against 4.25 mV at tt, 1.352 V.
tests/test_ldo_half.py holds the sweep to this sum at tt and ss_cold on
the schematic.

The first bias looked better, 4.57 mV, only because its pull-up was
starved. The same sum says that load regulation can improve in two ways,
with more of A1's transconductance or with less change of MN's gate drive
along PG's path, which is the output conductance of MN at low VDS. A
longer MN cuts that change, but it also raises PG's output resistance, so
that PG integrates over a wider band and the double zero's notch at
300 nF loses its damping. Each variant below ran on the schematic with the
present bias and network, in the same way as the bias variants above:
ldo_loadreg at ss_cold, 1.352 V, for load regulation and A1's current into
GATE at no load and at 8 mA, and ldo_loop's short grid at ff_hot and tt,
1.835 V.

.. list-table::
   :header-rows: 1

   * - MN and MDIODE
     - Load regulation
     - A1 into GATE
     - Least margin, ff_hot / tt
     - Verdict
   * - 2 and 4 fingers of 10/0.5 um, chosen
     - 7.64 mV
     - 11.0 to 21.2 uA
     - 49.0 deg at 300 nF, 8.07 mA / 54.2 deg at 100 pF, no load
     - adopted
   * - 4 and 8 fingers of 10/0.5 um
     - 8.04 mV
     - 11.4 to 22.5 uA
     - 49.9 / 52.3 deg, both at 100 pF, no load
     - rejected, no better
   * - 2 and 4 fingers of 10/0.75 um
     - 3.54 mV
     - 4.1 to 8.6 uA
     - 32.7 deg at 300 nF, 4.8 mA / 46.7 deg at 300 nF, 3.70 mA
     - rejected, margin
   * - 2 and 4 fingers of 10/1 um
     - 2.66 mV
     - 2.4 to 5.7 uA
     - 26.8 deg at 300 nF, 3.70 mA / 40.8 deg at 300 nF, 2.85 mA
     - rejected, margin
   * - 4 and 8 fingers of 10/1 um
     - 2.17 mV
     - 2.3 to 5.1 uA
     - 27.0 deg at 300 nF, 3.70 mA / 41.0 deg at 300 nF, 3.11 mA
     - rejected, margin

Load regulation and the notch's margin trade through PG's output
conductance. The row has 2.3 mV left at ss_cold, 1.352 V, so more room
must come from A1's transconductance, that is from its bias, which the
bias cell will set.

Figures after extraction
~~~~~~~~~~~~~~~~~~~~~~~~

These come from ``signoff run signoff/shuntldo.toml``, the run that ``make
signoff`` makes, on the extracted netlists of both cells at the three
corners of CI, for the commit that sizes the driver's bias for the low end
of the line, the run of 2026-12-22. Load regulation, with the other
figures that ldo_loadreg prints:

.. list-table::
   :header-rows: 1

   * - Corner
     - VIN
     - dv_mv
     - VOUT at no load
     - PG at no load, full load
     - GATE at no load, full load
     - Driver's supply current
     - LDO half's own current at full load
   * - ss_cold
     - 1.352 V
     - **7.66**
     - 1.1966 V
     - 0.285, 0.089 V
     - 0.935, 0.952 V
     - 24.0 uA
     - 509 uA
   * - ss_cold
     - 1.835 V
     - 2.26
     - 1.2010 V
     - 0.784, 0.544 V
     - 0.918, 0.928 V
     - 26.7 uA
     - 569 uA
   * - tt
     - 1.352 V
     - 4.25
     - 1.2018 V
     - 0.478, 0.245 V
     - 0.788, 0.802 V
     - 25.9 uA
     - 532 uA
   * - tt
     - 1.835 V
     - 2.15
     - 1.2035 V
     - 0.980, 0.699 V
     - 0.769, 0.781 V
     - 27.3 uA
     - 584 uA
   * - ff_hot
     - 1.352 V
     - 4.20
     - 1.2115 V
     - 0.739, 0.446 V
     - 0.593, 0.611 V
     - 27.0 uA
     - 548 uA
   * - ff_hot
     - 1.835 V
     - 2.68
     - 1.2110 V
     - 1.244, 0.900 V
     - 0.572, 0.589 V
     - 28.1 uA
     - 589 uA

Every point is within the limit of 10 mV, and all but ss_cold, 1.352 V
within the sizing target of 7.5 mV. The driver's supply current is what
its VIN port draws, 27.5 uA by design. VOUT at no load sits 10 to 11 mV
high at ff_hot, an offset that load regulation does not see.

The driver's currents from the same runs, at no load and full load where
they differ, with A1's current into GATE and the largest driver_error_pct:

.. list-table::
   :header-rows: 1

   * - Corner
     - VIN
     - MBIASM
     - MPULLUP and MN
     - MPGATE
     - MDIODE
     - A1 into GATE
     - Worst error
   * - ss_cold
     - 1.352 V
     - 4.64 uA
     - 6.87, 7.01 uA
     - 12.49, 12.45 uA
     - 23.4, 33.5 uA
     - 10.9, 21.1 uA
     - **17.0%**
   * - ss_cold
     - 1.835 V
     - 4.97 uA
     - 7.33, 7.51 uA
     - 14.43 uA
     - 16.1, 19.8 uA
     - 1.6, 5.4 uA
     - 3.9%
   * - tt
     - 1.352 V
     - 4.89 uA
     - 7.20, 7.39 uA
     - 13.81 uA
     - 18.1, 23.4 uA
     - 4.3, 9.7 uA
     - 8.2%
   * - tt
     - 1.835 V
     - 4.99 uA
     - 7.33, 7.56 uA
     - 15.01 uA
     - 12.8, 16.0 uA
     - -2.2, 1.0 uA
     - 2.2%
   * - ff_hot
     - 1.352 V
     - 4.97 uA
     - 7.25, 7.53 uA
     - 14.81 uA
     - 13.1, 17.0 uA
     - -1.7, 2.3 uA
     - 3.3%
   * - ff_hot
     - 1.835 V
     - 5.02 uA
     - 7.30, 7.63 uA
     - 15.76 uA
     - 9.8, 12.5 uA
     - -6.0, -3.2 uA
     - 5.0%

MN carries MPULLUP's current at DC, as it must. The IBIAS pin sits 386 mV
under VIN at ss_cold, 1.352 V, and 487 mV at tt.

Over 40 fixed-seed mismatch samples, ``signoff sim signoff/shuntldo.toml
ldo_loadreg --schematic --corner ss_cold,ff_hot --samples 40 --at
vin=1.352``, the run of 2026-12-22, gave load regulation of at most
8.97 mV, VOUT at no load from 1.1863 to 1.2047 V at ss_cold and from
1.2027 to 1.2207 V at ff_hot, and the driver's supply current from 22.4 to
26.7 uA and from 25.8 to 29.0 uA. The worst driver_error_pct reached
23.4% at ss_cold, where MPGATE fell to 11.49 uA, so the mirror holds its
20% at the nominal point but not in every sample. Row ldo_half_driver_bias
runs without samples. The driver has no replica of MP, so no net static
pull-down can run VOUT up to VIN at no load (DR20).

Phase margin, the least of each run over its grid and walks:

.. list-table::
   :header-rows: 1

   * - Corner
     - 1.352 V
     - 1.835 V
   * - tt
     - 58.8 deg, 100 pF, no load
     - 50.9 deg, 100 pF, no load
   * - ss_cold
     - 61.8 deg, 100 pF, no load
     - 53.7 deg, 100 pF, no load
   * - ff_hot
     - 55.4 deg, 100 pF, no load
     - **48.6** deg, 100 pF, no load

The notch at 300 nF follows closely at ff_hot, 1.835 V: 49.0 degrees at
8.07 mA, where the first bias had its least, 47.2 degrees at 7.40 mA. The
highest crossing at 100 pF and 1 mA (row ldo_half_crossover) is 9.7 and
18.9 MHz at tt, 7.3 and 18.5 MHz at ss_cold and 8.4 and 13.9 MHz at
ff_hot, at 1.352 and 1.835 V, against the 30 MHz of the architecture's
budget for the 100 pF step (DR14). The driver passes PG a third of A1's
transconductance into GATE (pg_gm_ms of ea_driver), and the first LDO half
crossed at 19.0 to 43.9 MHz there.

The load step, dv_mv on the rising and then the falling edge:

.. list-table::
   :header-rows: 1

   * - Corner
     - 100 pF, 1.428 V
     - 100 pF, 1.835 V
     - 300 nF, 1.428 V
     - 300 nF, 1.835 V
   * - tt
     - 521.0 / 211.9
     - 522.3 / 497.0
     - 39.1 / 32.2
     - 37.8 / 30.9
   * - ss_cold
     - 523.7 / 219.4
     - 525.6 / 489.4
     - 39.4 / 32.8
     - 38.0 / 31.3
   * - ff_hot
     - **531.0** / 201.9
     - 529.3 / 529.7
     - 39.4 / 32.4
     - 38.1 / 31.1

VOUT's span over the last quarter of each level is at most 53.3 uV
(ss_cold, 300 nF, 1.835 V). Every 300 nF point is within 60 mV, and every
100 pF point misses by about nine times. The driver's slower integrator
and the larger Cs slow the loop's answer to the fast droop, 521 to 531 mV
against 288 to 302 mV in the first LDO half. On load release PG rises
with MPULLUP's 7.5 uA alone, so VOUT overshoots by 489 to 530 mV at
1.835 V (DR31). The transient path of the next step of the study must
carry both edges.

Settling at the least-margin points
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A small-signal margin of 47 to 49 degrees at 300 nF hides a lightly damped
pole pair of the closed loop near the double zero (DR32). Bench ldo_settle
steps the load once in 100 ns from 1 mA, the load step's low level, to the
point's load and holds it, and reads settle_us, the time from the end of
the edge to VOUT's last exit from 1 mV about its final value, the
operating point at that load. A run that ends outside the band gives no
figure, which voids the row's point. The run lasts twice the row's limit.

The limits come from ldo_step's holds. Row ldo_half_settled reads VOUT's
span over the last quarter of each hold, so VOUT must have settled within
3/4 of it: 300 us of the 400 us hold at 300 nF (row ldo_half_settling)
and 3 us of the 4 us hold at 100 pF (row ldo_half_settling_fast). The
points are the least-margin points of ldo_loop: 300 nF at 7.40 and
8.07 mA and 1.835 V, the notch's least with the first bias and now, and
100 pF at no load at both ends of the line.

.. list-table::
   :header-rows: 1

   * - Corner
     - 300 nF, 7.40 mA / 8.07 mA
     - 100 pF, no load, 1.352 V / 1.835 V
   * - tt
     - 137.5 / 137.8 us
     - 0.32 / 0.39 us
   * - ss_cold
     - 133.1 / 133.7 us
     - 0.32 / 0.36 us
   * - ff_hot
     - 125.1 / 125.5 us
     - 0.38 / 0.59 us

The ringing is there as DR32 describes it. VOUT written at ff_hot,
8.07 mA (``signoff sim tests/cases/ldo_checks.toml ldo_settle_written
--corner ff_hot --at vin=1.835 --at cl=300n --at load=8.07m`` on the
extracted netlists) rings with a period of 6.1 us, 0.163 MHz, and its
envelope decays with 37 us, a Q of about 19. The step's peak is 29.9 mV,
and 37 us times ln(29.9) is 126 us, which is the time to 1 mV that the
bench reads. ldo_step's hold of 400 us is more than ten such decay
times. Both rows are met with more than half of their time to spare.

At the other four corners
~~~~~~~~~~~~~~~~~~~~~~~~~

``make characterise`` adds tt_cold, tt_hot, ss_hot and ff_cold and runs
ldo_loop on its full grid. ``signoff run signoff/shuntldo_full.toml`` on
the extracted netlists, the run of 2026-12-22 for the same commit, gave:

.. list-table::
   :header-rows: 1

   * - Corner
     - Least phase margin
     - Load regulation 1.352 V / 1.835 V
     - Step at 100 pF, worst edge
     - Step at 300 nF, worst edge
     - Settling at 300 nF
   * - tt_cold
     - 53.8 deg, 1.835 V, 100 pF, no load
     - 5.44 / 2.13 mV
     - 453.1 mV
     - 35.8 mV
     - 117.8 us
   * - tt_hot
     - 48.4 deg, 1.835 V, 100 pF, no load
     - 4.14 / 2.52 mV
     - 625.5 mV
     - 43.6 mV
     - 157.6 us
   * - ss_hot
     - **48.4** deg, 1.835 V, 100 pF, no load
     - 4.41 / 2.49 mV
     - **722.3** mV
     - 47.7 mV
     - 181.7 us
   * - ff_cold
     - 52.8 deg, 1.835 V, 300 nF, 9.6 mA
     - 4.56 / 2.01 mV
     - 383.8 mV
     - 32.2 mV
     - 99.8 us

VOUT's span over the last quarter of each level is at most 220 uV (ss_hot,
300 nF). The worst driver_error_pct of these corners is 13.5% at tt_cold,
and ea_gate_gm reads 1.33 mS at tt_hot and 1.29 mS at ss_hot, just inside
its 1.3 mS. Over all seven corners the worst points are 48.4 degrees
(ss_hot), 7.66 mV (ss_cold), 722.3 mV (ss_hot, 1.835 V, 100 pF) and
181.7 us (ss_hot). The hot corners droop most at 100 pF, as they did in the
first LDO half.

Budget of the LDO half
~~~~~~~~~~~~~~~~~~~~~~

The currents that follow the pass current are MC's and MF's, Ipass/150 with
Ipass = load + 200 uA + 10 uA. The driver follows nothing, since MN carries
MPULLUP's fixed current at every load.

.. list-table::
   :header-rows: 1

   * - Part
     - Current
     - At 15 mA of load
   * - A1 with its 5 uA bias
     - 195 to 219 uA (row ea_current)
     - 219 uA
   * - PG driver with its 5 uA bias
     - 32.5 uA
     - 32.5 uA
   * - minimum pass current with its 5 uA bias
     - 205 uA
     - 205 uA
   * - divider
     - 10 uA
     - 10 uA
   * - MC into Rs and MF
     - Ipass/150
     - 101 uA
   * - total
     - 443 to 467 uA + load/150
     - 568 uA

ldo_loadreg prints the LDO half's own current, all that VIN supplies less
the load, and gave 569 to 589 uA at 15 mA in the runs above, the ideal
biases included. That leaves 211 to 231 uA of the 0.8 mA budget for A2,
the bias cell and the sense path. The stretch row amp_current allows
100 uA for A1 and A2 together, and A1 alone takes 195 to 219 uA, so the
row is exceeded before A2 exists. Most of A1's current is its output
stage, the mirrors of 4 that give its transconductance.
The driver of the first probe with kd 4 took Ipass/37.5 on top, 400 uA at
15 mA (DR21). The minimum pass current is now the largest part that could
still shrink, and the no-load margin at 100 pF is what it buys.

The benches
-----------

.. list-table::
   :header-rows: 1

   * - Bench
     - Run
     - Prints
     - Row, limit
   * - ldo_loop
     - AC by a Tian probe at FB over a grid of 15 C_L from 100 pF to 300 nF and 11 or 12 loads from 0 to 8 or 15 mA, then a search between the grid points around every local least
     - pm_deg and crossover_mhz at each grid and refined point
     - ldo_half_pm, at least 45 deg
   * - ldo_loadreg
     - DC sweep of the load from 0 to 8 or 15 mA
     - dv_mv, vout_noload_v, pg_noload_v, pg_full_v, the LDO half's and the driver's supply current, each driver device's current at no load and full load, driver_error_pct, A1's current into GATE, mcasp_margin_mv and driver_headroom_mv
     - ldo_half_load_regulation, at most 10 mV, ldo_half_driver_bias, at most 20%, and ea_mcasp_saturation, at least 0 mV
   * - ldo_settle
     - load from 1 mA to the point's load in 100 ns, then constant for twice the row's time
     - settle_us, settled_at_end, peak_mv and final_v
     - ldo_half_settling, at most 300 us at 300 nF, and ldo_half_settling_fast, at most 3 us at 100 pF
   * - ldo_step
     - load from 1 to 10 mA in 100 ns and back, C_L of 100 pF and 300 nF
     - dv_mv on each edge, droop_mv, overshoot_mv, and span_uv, VOUT's span over the last quarter of each level
     - ldo_half_load_step, at most 60 mV, and ldo_half_settled, at most 500 uV

Each row of signoff/shuntldo_cells.toml names cell = "error_amp", and the
benches place both cells, so signoff runs each bench on the extracted
netlists of A1 and the driver in ``make signoff``. ldo_loadreg is a
command, benches/ldo_loadreg.py, on the deck benches/ldo_loadreg.spice.
The extracted netlist renumbers devices and splits their fingers, so the
command finds each device of the driver and A1's MCASP by its model, gate
and drain and source nets in the schematic netlist of its cell
(benches/devices.py), checks that its fingers add up to its width within
1%, and adds the lines that print their currents and margin to the deck's
control section. A device that it cannot find voids the run. You run one
bench alone on the schematic with, for example,

    signoff sim signoff/shuntldo.toml ldo_loop --schematic --corner ss_cold

and narrow it with ``--at vin=1.352 --at cl=100p --at load=0`` (one ``--at``
for each parameter, since a comma makes a sweep). In ldo_loop a fixed
``cl`` or ``load`` leaves that axis one value, and the search then runs along
the other, so both together give one point. ``--at cs_side=...``,
``--at rs_length=...`` and ``--at sink_units=...`` reach the network's sizes
and the minimum pass current in benches/ldo_half.spice.

The decks of ldo_loadreg and ldo_step, and the case decks of tests/cases
that follow them, give "Defaults for a run by hand" so that you can also run
them in ngspice outside signoff. signoff runs every deck with the kit's
ngspice start-up file, which sets ngbehavior=hsa, and a run by hand must
load it too. ngspice looks for a start-up file named .spiceinit in the
folder where it runs and then in your HOME, so copy the kit's file there
under that name, with the LDO half, and add the models and the netlists of
A1 and the driver after the deck's title line:

    mkdir -p build/hand
    cp $PDK_ROOT/sky130A/libs.tech/ngspice/spinit build/hand/.spiceinit
    cp benches/ldo_half.spice build/hand/
    sed "1a .lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt\n.include ../netlist/error_amp.spice\n.include ../netlist/pg_driver.spice" benches/ldo_loadreg.spice > build/hand/ldo_loadreg.spice
    cd build/hand && ngspice -b ldo_loadreg.spice

A case deck runs the same way from build/hand, where its
``../../benches/ldo_half.spice`` reaches the bench's copy. On 2026-12-22
this run gave dv_mv of 4.2643 mV and VOUT of 1.2018 V at no load, the same
as ``signoff sim signoff/shuntldo.toml ldo_loadreg --schematic --corner tt
--at vin=1.352``. With ``ngspice -n``, which skips .spiceinit, it gave
4.0601 mV and 1.1968 V. The deck alone prints no driver currents, which
the command adds.

ldo_step holds each level for 4 us at 100 pF and 400 us at 300 nF. Its
largest time step is 2 ns at 100 pF, 50 points along each ramp, and 20 ns
at 300 nF, 5 points along each ramp. The deck takes both the hold and the
step from C_L. In the check run of DR33, in the design review's fifth round,
a 20 ns step moved dv_mv at 300 nF by at most 0.002 mV, while any step
coarser than 2 ns moved it at 100 pF by 2 to 10 mV. The run starts from
the DC operating point at 1 mA, where VOUT is settled, and the first level
is still held in full, so that a loop that oscillates or drifts away from
that point has the time to show it before the rising edge. Row
ldo_half_settled, the project's own, holds VOUT's span over the last quarter
of each level to 500 uV, since each edge's dv_mv is read against that
level. For the first LDO half, ``signoff sim signoff/shuntldo.toml ldo_step
--schematic --corner C`` gave at most 2.7 uV at tt, 27.8 uV at ss_cold and
0.22 uV at ff_hot, each at 300 nF and VIN 1.835 V, and the same runs on the
extracted netlist 2.8, 29.9 and 0.19 uV. The full first hold made each 300 nF point about 40%
longer, 41 s against 28 to 30 s alone on the schematic at tt, and 114 s
against 80 s after extraction at 1.835 V, both with a 2 ns step at 300 nF.
A 1 ns step changed dv_mv by 0.08 mV or less at three points.

On 2026-12-22, on the tree of commit f960392 with the 2 ns step at both C_L
and then with the present deck, ``signoff sim signoff/shuntldo.toml ldo_step
--schematic --corner tt --at vin=1.428 --at cl=300n`` took 70.8 s with
600124 time points at 2 ns and 9.0 s with 60038 at 20 ns, beside other runs
on the machine's 8 cores. The same command with ``--at cl=100p``, and with
``--corner ff_hot --at vin=1.835 --at cl=100p,300n``, gave these edges:

.. list-table::
   :header-rows: 1

   * - Corner, VIN, C_L
     - dv_mv at 2 ns, rise and fall
     - dv_mv at the present step, rise and fall
   * - tt, 1.428 V, 100 pF
     - 518.969, 211.191 mV
     - 518.969, 211.191 mV
   * - tt, 1.428 V, 300 nF
     - 38.9786, 32.1213 mV
     - 38.9776, 32.1212 mV
   * - ff_hot, 1.835 V, 100 pF
     - 527.292, 530.504 mV
     - 527.292, 530.504 mV
   * - ff_hot, 1.835 V, 300 nF
     - 38.0131, 31.0227 mV
     - 38.0113, 31.0222 mV

The ff_hot run of both C_L took 75.9 s before and 10.9 s after, and the
300 nF figures moved by 0.0018 mV at most. At 100 pF a coarser step moved
the schematic's dv_mv by less than DR33 found. With the largest step of the
deck that signoff sim wrote for each 100 pF point above set to 3, 4, 5, 10
and 20 ns, ``ngspice -b`` moved dv_mv by up to 2.25 mV at tt and up to
3.50 mV at ff_hot, the most at 20 ns. The 100 pF run takes about 2 s at 2 ns, so it keeps that step.

Test test_step_against_fine_step of tests/test_ldo_half.py holds the step.
At tt, 1.428 V and each C_L it runs the bench and case deck ldo_step_fine,
the same circuit with a 2 ns step at both C_L, and holds each edge's dv_mv
within 0.1 mV of the 2 ns run. It also holds the bench's 300 nF run under a
fifth of the 2 ns run's time points, as ngspice counts them in the run's
log, so that a deck that kept 2 ns fails. The 2 ns run at 300 nF takes most
of the test's 82 s.

The crossing finder
-------------------

ldo_loop is a command bench (benches/ldo_loop.py), because the finder adds AC
points where the loop gain needs them. Its configuration names both cells,
so that signoff's netlist holds the driver too. Each run places A1 and the
driver from $SIGNOFF_NETLIST into the LDO half and breaks the loop at FB
with a voltage source from the divider node to FB and a current source into
the divider node. Two AC runs, one for each source, give T_v = -v(divider)/v(FB) and
T_i = i(divider side)/i(FB side), and the loop gain is

    T = (T_v T_i - 1) / (T_v + T_i + 2)

benches/crossings.py then finds every crossing. It starts from a sweep of 100
points a decade from 1 Hz to 1 GHz and a sweep of 1000 points a decade over a
factor of 4 either side of the double zero that it expects from the operating
point, omega_n = sqrt(beta gm1 / (K C_L)). In each round it adds 24 points
inside every bracket where ``|T| - 1`` changes sign, and around every dip of ``|T|``
above unity and every peak below it, until each bracket is narrower than 1e-4
of its frequency. A round is one ngspice run over every point that still
needs points. A dip that the coarse points read more than 100 times above
unity is not refined. A notch narrower than the coarse spacing under a flat
gain of about 1000 or more was once found only if the dense band covered it.
Where the phase passes -180 degrees beside such a notch, the refinement of
the imaginary part's sign change (below) now lands points in it, and
tests/test_crossings.py holds that case (damping 0.0002), which was a listed
miss before. A notch under a flat gain whose phase stays away from -180
degrees still needs the dense band.
The finder also counts the crossings of the negative real axis left of -1,
+1 where the phase falls through -180 degrees and -1 where it comes back, and
refines each sign change of the loop gain's imaginary part where ``|T|`` may be
above unity until it can place that crossing. The phase margin of a crossing
is 180 degrees less the magnitude of its phase, taken on from the phase below
it with that count, and pm_deg is the least over all crossings. A loop whose
phase passes -180 degrees while ``|T|`` is above unity therefore reports a
negative margin at the crossing beyond, however its phase wraps there, and a
conditionally stable loop that comes back above -180 degrees before its
crossing reports that crossing's own margin. Before the count the finder read
each crossing's wrapped phase, the blind spot of section "Why the first
probe's driver oscillated". A loop that never crosses unity, one still
above unity at 1 GHz, a crossing left unresolved after 40 rounds, a failed
ngspice run and a missing or garbled AC file each make the bench exit
non-zero, which fails the row.

tests/test_crossings.py holds the finder to synthetic loops: three crossings
with the worst first and then last, a double zero of damping 0.004 whose notch
reaches 0.5 of unity (its lower crossing, near 30 degrees, found to 1e-5 of
its frequency), the same notch between the points of a 20-a-decade sweep,
phases of 180, -179.2, 179.2 and -417 degrees at a crossing, an unstable loop
of three poles whose phase passes -180 degrees above unity, two conditionally
stable loops, a phase of -180 degrees at ``|T|`` just above and just below
unity, axis crossings left unrefined or too fast to place, no crossing, a
loop just above and just below unity at 1 GHz, and missing and garbled
files. tests/test_ldo_loop.py compares one point with the same loop broken by
a 1 GH inductor and driven through a 1 F capacitor
(tests/cases/ldo_loop_broken.spice). A second copy of A1, whose input sits on
the divider node, loads that node as the first does in the closed loop.
For the first LDO half at tt, VIN 1.352 V, 100 pF and no load the two agree
to 0.001 degrees (29.067 degrees at 3.477 MHz in the run of ``python3 -m
pytest tests/test_ldo_loop.py`` for the commit that searches C_L and load).
The broken loop's deck places the driver too, and the test holds the two to
2 degrees. Without the second copy the
broken loop read 33.6 degrees, in a run made before MP, MC and MF carried
their diffusion areas.

The range search
----------------

The least margin of the LDO half can lie between the points of any fixed
grid, where the double zero's notch crosses unity at one C_L and load
(DR28). ldo_loop therefore searches C_L and load with
benches/range_search.py instead of only sampling them.

It first runs a grid of 15 C_L, four a decade from 100 pF with 300 nF as the
last, and the loads below. MP carries the load and the divider's 10 uA, and
that current changes by a factor of two or less between neighbouring loads.
A dip a factor of two wide in C_L or in MP's current therefore always has a
grid point on its slope.

.. list-table::
   :header-rows: 1

   * - VIN
     - Loads
   * - below 1.5 V
     - 0, 10, 30, 70, 150, 300 and 600 uA, 1.2, 2.4, 4.8 and 8 mA
   * - 1.5 V and above
     - the same to 4.8 mA, then 9.6 and 15 mA

The search then starts a walk at every local least of the grid, a grid
point whose margin is at or below that of each of its eight neighbours. A
walk counts its position in grid cells, geometric between two positive grid
values and linear between no load and 10 uA. It runs the points half a cell
away along each axis and moves to the lowest of them if that is lower. After
a fall of more than 0.2 degree it keeps its step, otherwise it halves it, and
it ends when the step falls below a sixteenth of a cell. Each point is a full
crossing search, and all the points that one step of the walks asks for run
as one batch of ngspice runs.

The bench prints each refined point like a grid point, marked "refined
point", with its pm_deg and crossover_mhz, and signoff judges every one of
them, so ldo_half_pm holds the least over the grid and all the walks. The
last lines give where each walk started and ended, and the least point with
the number of grid points, refined points and walks. Walks that have not
all ended after 40 rounds, a margin that is not finite and a crossing search
that fails each make the bench exit non-zero.

The grid above is the full form of the search. CI runs a short form, whose
grid is half as dense in log along both axes, followed by the same walks
with the same steps. The bench's option ``--form`` chooses the form, and
each top configuration sets it in its [vars] entry ``ldo_loop_form``, which
the bench's command in signoff/shuntldo_cells.toml reads.

.. list-table::
   :header-rows: 1

   * - Configuration
     - Run by
     - Form
     - Grid
   * - signoff/shuntldo.toml
     - ``make signoff`` in CI, and ``signoff sim signoff/shuntldo.toml ldo_loop``
     - short
     - 8 C_L by 6 or 7 loads
   * - signoff/shuntldo_full.toml
     - ``make characterise``, and ``signoff sim signoff/shuntldo_full.toml ldo_loop``
     - full
     - 15 C_L by 11 or 12 loads

The short form's C_L are 100 pF, 316 pF, 1 nF, 3.16 nF, 10 nF, 31.6 nF,
100 nF and 300 nF, two a decade with 300 nF as the last. Between
neighbouring loads MP's current changes by a factor of four or less, so a
dip a factor of four wide in C_L or in MP's current has a grid point on its
slope. A narrower dip between the short grid's points may start no walk.

.. list-table::
   :header-rows: 1

   * - VIN
     - Loads of the short form
   * - below 1.5 V
     - 0, 30, 150 and 600 uA, 2.4 and 8 mA
   * - 1.5 V and above
     - the same to 2.4 mA, then 9.6 and 15 mA

A row or ``--at`` that fixes both C_L and the load runs that one point in
either form, and one that fixes C_L alone searches the form's loads. A
configuration that includes signoff/shuntldo_cells.toml without setting
``ldo_loop_form``, such as the test configurations under tests/cases, passes
``--form`` without a value, and ldo_loop there exits with status 2 and gives
no figure. ``-D ldo_loop_form=full`` on ``signoff sim
signoff/shuntldo.toml ldo_loop`` runs the full form with the CI
configuration.

On 2026-12-22, on the tree of commit f960392 with the short form added,
``signoff sim signoff/shuntldo.toml ldo_loop --schematic --corner C --at
vin=V`` and the same command with signoff/shuntldo_full.toml ran at each
corner and VIN below, the short and the full form of one corner and VIN at
the same time, beside other jobs on the machine's 8 cores. Each pair ran
twice, and both runs gave the same margins. The CPU time is the user and
system time of ``signoff sim`` with its ngspice runs, by ``/usr/bin/time``,
for the first and the second run.

.. list-table::
   :header-rows: 1

   * - Corner, VIN
     - Short form, least margin and its C_L and load
     - Full form, least margin and its C_L and load
     - Points, short and full
     - CPU time of the short form
     - CPU time of the full form
     - Short form's share of the time
   * - tt, 1.352 V
     - 60.646 deg, 100 pF, no load
     - 60.646 deg, 100 pF, no load
     - 75 and 203
     - 35.1 and 46.6 s
     - 82.0 and 101.8 s
     - 43 and 46%
   * - tt, 1.835 V
     - 54.819 deg, 100 pF, no load
     - 54.819 deg, 100 pF, no load
     - 85 and 208
     - 47.8 and 54.4 s
     - 102.8 and 121.5 s
     - 46 and 45%
   * - ss_cold, 1.352 V
     - 59.379 deg, 131.6 nF, 2.018 mA
     - 59.370 deg, 133.4 nF, 1.933 mA
     - 91 and 204
     - 45.3 and 60.6 s
     - 90.8 and 113.6 s
     - 50 and 53%
   * - ss_cold, 1.835 V
     - 56.854 deg, 100 pF, no load
     - 56.854 deg, 100 pF, no load
     - 85 and 208
     - 52.1 and 66.2 s
     - 127.3 and 139.8 s
     - 41 and 47%
   * - ff_hot, 1.352 V
     - 53.941 deg, 107.1 nF, 1.2 mA
     - 53.939 deg, 103.7 nF, 1.2 mA
     - 74 and 189
     - 41.1 and 44.0 s
     - 80.2 and 101.0 s
     - 51 and 44%
   * - ff_hot, 1.835 V
     - 47.176 deg, 300 nF, 7.403 mA
     - 47.176 deg, 300 nF, 7.403 mA
     - 84 and 208
     - 33.0 and 44.4 s
     - 78.0 and 98.4 s
     - 42 and 45%

The short form's least is within 0.009 degree of the full form's at every
corner and VIN. Over the six runs it took 254.4 s of CPU against 561.3 s in
the first set, 45%, and 316.0 s against 676.1 s in the second, 47%. That is
above the 40% that was aimed at. Its grid has 48 or 56 points against 165 or
180, but its walks run 26 to 43 refined points, about as many as the full
form's 24 to 39, and in smaller batches. These runs are on the schematic.
The extracted netlist's runs, which CI makes, were not timed in either form.

tests/test_range_search.py holds the search to synthetic margin surfaces on
the bench's own grid, each dip 8 degrees deep and a factor of two wide at
half its depth: a dip off the grid on either side of a grid point along each
axis, a least on the grid's corner, a dip on the last C_L between two loads,
two dips of 8 and 5 degrees in both orders, and a walk along the load with
C_L fixed. It finds each least within 0.05 degree of a fine scan, where the
grid alone reads 2.6 to 5.0 degrees high. It keeps one case as a listed
miss. A dip a factor of 1.3 wide, centred between the grid points of both
axes, leaves under 0.1 degree at its nearest grid points, starts no walk, and
is missed by 6.7 degrees.

On the short grid the same file holds dips a factor of four wide between
the grid points, where the grid alone reads 2.9 to 5.3 degrees high and the
walks find each least within 0.03 degree of a fine scan. It keeps one more
listed miss. A dip a factor of two wide at 5.0 nF and 79 uA leaves 0.32
degree at the nearest short grid point, which stays 0.11 degree above its
lowest neighbour, so no walk starts there, and the short form misses the dip
by 6.9 degrees. The full form finds it within 0.02 degree, where its grid
alone reads 1.05 degrees high.

tests/test_ldo_loop.py runs the walk along the load at tt, VIN 1.835 V and
150 nF on the schematic in both forms, and runs each form's least refined
point again as a point of its own. For the first LDO half the full form and
its rerun gave 37.193 degrees at 3.394 mA. For the present LDO half both
forms and their reruns gave 65.574 degrees at 3.394 mA, in the run of
``build/venv/bin/python3 -m pytest -q tests/test_ldo_loop.py
tests/test_range_search.py`` of 2026-12-22 on the same tree. The file also
runs one point, 100 pF and 1 mA at tt and VIN 1.352 V, in each top
configuration, and checks that each runs its own form and prints one point.

Results of the first LDO half
-----------------------------

This section and the four after it describe the first LDO half: A1 driving
PG itself, no minimum pass current, Rs of 1.0 kOhm and Cs of 1.83 pF. Section
"PG driver" gives the present design's figures. The figures below come from
``signoff sim signoff/shuntldo.toml ldo_loop`` and ``signoff sim
signoff/shuntldo.toml ldo_loadreg ldo_step`` on the extracted netlist at the
three corners of CI, the same runs that ``make signoff`` made, for the commit
that searches C_L and load, with MP, MC and MF carrying their diffusion
areas. Their margins were read with the wrapped phase, before the finder
counted the axis crossings.

Phase margin, the least of each run over its grid and walks, with the point
where it fell. The last two columns give the least among the points at C_L of
1 nF and above, where the double zero's notch sets the margin. Each run
searched 165 grid points at 1.352 V or 180 at 1.835 V, and 8 to 38 refined
points.

.. list-table::
   :header-rows: 1

   * - Corner
     - VIN
     - Least
     - At C_L, load
     - Least from 1 nF
     - At C_L, load
   * - tt
     - 1.352 V
     - 28.2 deg
     - 100 pF, no load
     - 57.7 deg
     - 300 nF, 4.60 mA
   * - tt
     - 1.835 V
     - **27.2** deg
     - 100 pF, no load
     - 36.9 deg
     - 159.6 nF, 3.39 mA
   * - ss_cold
     - 1.352 V
     - 30.0 deg
     - 100 pF, no load
     - 57.0 deg
     - 1 nF, 0.3 mA
   * - ss_cold
     - 1.835 V
     - **28.6** deg
     - 100 pF, no load
     - 48.1 deg
     - 300 nF, 15 mA
   * - ff_hot
     - 1.352 V
     - 44.5 deg
     - 31.6 nF, 1.93 mA
     - 44.5 deg
     - 31.6 nF, 1.93 mA
   * - ff_hot
     - 1.835 V
     - **30.7** deg
     - 124.1 nF, 9.19 mA
     - 30.7 deg
     - 124.1 nF, 9.19 mA

The bench that the search replaced ran five C_L (100 pF, 1 nF, 10 nF,
100 nF and 300 nF) and three loads (0, 1 mA and 8 or 15 mA) per VIN. Run
from a copy of the project with that bench and the same LDO half and
netlists, it gave the least margins below. At tt and ss_cold the least is
the grid's own corner at 100 pF and no load, which both benches run. At
ff_hot, and in the notch at tt, the least lies between the old grid points.

.. list-table::
   :header-rows: 1

   * - Corner
     - Five C_L, three loads
     - Searched
   * - tt
     - 27.2 deg at 1.835 V, 100 pF, no load
     - 27.2 deg at the same point
   * - tt, from 1 nF
     - 45.0 deg at 1.835 V, 300 nF, 15 mA
     - 36.9 deg at 1.835 V, 159.6 nF, 3.39 mA
   * - ss_cold
     - 28.6 deg at 1.835 V, 100 pF, no load
     - 28.6 deg at the same point
   * - ff_hot
     - 32.9 deg at 1.835 V, 300 nF, 15 mA
     - 30.7 deg at 1.835 V, 124.1 nF, 9.19 mA

Load regulation, dv_mv with VOUT at no load and PG at both ends.

.. list-table::
   :header-rows: 1

   * - Corner
     - VIN
     - dv_mv
     - VOUT at no load
     - PG at no load
     - PG at full load
   * - tt
     - 1.352 V
     - 5.13
     - 1.1932 V
     - 0.630 V
     - 0.250 V
   * - tt
     - 1.835 V
     - 2.43
     - 1.2001 V
     - 1.130 V
     - 0.701 V
   * - ss_cold
     - 1.352 V
     - **28.31**
     - 1.1925 V
     - 0.407 V
     - 0.094 V
   * - ss_cold
     - 1.835 V
     - 1.56
     - 1.1983 V
     - 0.906 V
     - 0.545 V
   * - ff_hot
     - 1.352 V
     - **17.23**
     - 1.2050 V
     - 0.932 V
     - 0.455 V
   * - ff_hot
     - 1.835 V
     - **18.34**
     - 1.2149 V
     - 1.435 V
     - 0.903 V

VOUT and PG come from the schematic runs, which differ from the extracted
ones by under 1 mV in VOUT.

Load step, dv_mv on the rising and then the falling edge. The rising edge's
excursion is a droop at every point.

.. list-table::
   :header-rows: 1

   * - Corner
     - 100 pF, 1.428 V
     - 100 pF, 1.835 V
     - 300 nF, 1.428 V
     - 300 nF, 1.835 V
   * - tt
     - 288.3 / 197.5
     - 289.4 / 201.7
     - 24.3 / 20.2
     - 23.7 / 19.3
   * - ss_cold
     - 289.3 / 206.7
     - 288.7 / 200.4
     - 25.3 / 22.8
     - 23.8 / 19.7
   * - ff_hot
     - **302.3** / 197.4
     - 301.9 / 211.4
     - 24.9 / 20.2
     - 24.3 / 19.4

The other four corners
~~~~~~~~~~~~~~~~~~~~~~

``make characterise`` adds tt_cold, tt_hot, ss_hot and ff_cold. The figures
below come from the same two commands on signoff/shuntldo_full.toml with
``--corner tt_cold,tt_hot,ss_hot,ff_cold``, on the extracted netlist and for
the same commit.

.. list-table::
   :header-rows: 1

   * - Corner
     - Least phase margin
     - Load regulation 1.352 V / 1.835 V
     - Step at 100 pF, worst edge
     - Step at 300 nF, worst edge
   * - tt_cold
     - 30.7 deg, 1.835 V, 100 pF, no load
     - **10.83** / 1.64 mV
     - 248.0 mV
     - 22.5 mV
   * - tt_hot
     - 36.8 deg, 1.835 V, 165.5 nF, 7.09 mA
     - **11.51** / **10.99** mV
     - 352.6 mV
     - 27.4 mV
   * - ss_hot
     - 38.9 deg, 1.835 V, 100 pF, 5 uA
     - 9.47 / 7.56 mV
     - **406.2** mV
     - 30.0 mV
   * - ff_cold
     - 31.6 deg, 1.835 V, 100 pF, no load
     - 4.90 / 1.40 mV
     - 208.8 mV
     - 19.9 mV

The least phase margins come from the search of ldo_loop. ff_cold's notch
reads 32.5 degrees at 115.5 nF and 2.20 mA, close to its least at no load.
Over all seven corners the worst points are 27.2 degrees (tt), 28.3 mV
(ss_cold) and 406.2 mV (ss_hot, 1.835 V, 100 pF). The hot corners droop most,
since A1's gm falls with its fixed bias.

What sets the worst points
--------------------------

The poles and zeros named here come from hand values at each operating point,
from runs of ldo_loop with ``--at cs_side`` and ``--at rs_length``, and from a
rational fit of the Tian loop gain of those runs made from /tmp (the fit is
not committed).

Phase margin at 100 pF and no load (tt 27.2 degrees, ss_cold 28.6). MP
carries only the divider's 10 uA, so gm1 is 0.23 mS. Below the crossing at
3.5 to 4.6 MHz sit the output pole (18.6 kHz at tt, 1.835 V) and the PG pole
(0.48 MHz, A1's output resistance of about 0.1 MOhm with MP's gate of 3.1 pF). The
network's zeros are overdamped here. The lower one cancels the CS node's pole
(0.22 MHz, Rs + 1/gm_MF of about 380 kOhm with Cs), and the upper one, near
5 MHz, lies above the crossing. MP's gate-drain capacitance adds a
right-half-plane zero at 26 MHz (gm1 over Cgd). Cs from a quarter to four times its size and
Rs of 3.4 kOhm moved this margin by at most 1 degree (27.4 to 28.3 degrees at
tt, 1.835 V, schematic, in runs made before MP, MC and MF carried their
diffusion areas), so the network cannot mend it. gm1 at no load and
the PG pole set it.

Phase margin in the double zero's notch (ff_hot 30.7 degrees at 124.1 nF and
9.19 mA, tt 36.9 degrees at 159.6 nF and 3.39 mA, both at 1.835 V). This is
the lower crossing of the notch, at 0.42 MHz at ff_hot and 0.29 MHz at tt,
with the notch's upper crossing 9% and 6% above it and the highest crossing
at 44 and 51 MHz. The fit of the earlier runs gave the zeros a damping of
0.009 at 300 nF and 0.016 at 100 nF with 15 mA, and the notch dips through
unity with the phase still near -150 degrees. How deep it dips depends on
both C_L and the load, so its worst point lies between the grid points of
five C_L and three loads, which read 32.9 degrees at ff_hot and 45.0 at
tt.

Load regulation at ss_cold, 1.352 V (28.3 mV). MP needs PG at 0.094 V for
8 mA, where A1's pull-down stack is in triode and A1's gain collapses (DR12).
At 1.835 V the same corner gives 1.55 mV, with PG at 0.546 V at 15 mA.

Load regulation at ff_hot (17.2 and 18.3 mV). The gain is there, but A1 cannot
turn MP off. PG tops out at VIN - 0.40 V, where MP at ff, 125 C still carries
10.9 uA (a separate run of the pass device alone), more than the divider's
10 uA. VOUT rises to 1.215 V at no load, and from 94 uA of load upward it
moves only 6.5 mV. A minimum current through MP (DR17) removes this.

Load step at 100 pF (288 to 302 mV at every CI corner). A run of ldo_step at tt,
1.428 V with FB, PG and CS saved (a copy of the deck under build/, not
committed) shows why. VOUT bottoms at 0.906 V 45 ns into the ramp, while FB
has moved at most 14 mV of the 216 mV that the divider would pass at DC. The
divider's 22.5 kOhm with Cs and A1's input filters FB with about 45 ns, and Cs carries the 0.1 V rise
of CS (MC's current follows PG) into FB in the opposite sense. By then PG has
fallen 90 mV of the 163 mV that MP needs for 10 mA. At high frequency the
loop closes through the Cs path, driven by PG rather than VOUT, which is the
slow-rolloff network's purpose and also why the fast droop does not reach A1
(DR17). At 300 nF the droop is 24 to 25 mV, within the row.

Comparison with the probes
--------------------------

Probes of the LDO half made before these benches gave the figures in the
middle column, and DR12 of the design review quotes the first of them. The
same points run through the benches on the schematic give the last column.

.. list-table::
   :header-rows: 1

   * - Point
     - Probe
     - Bench
   * - load regulation, ss_cold, 1.352 V, 0 to 8 mA
     - 1.1925 to 1.1631 V, 29.5 mV, PG 0.094 V
     - 1.1925 to 1.1631 V, 29.46 mV, PG 0.0938 V
   * - load regulation, ss_cold, 1.40 V
     - 11.3 mV
     - 11.28 mV
   * - load regulation, tt, 1.37 V
     - 4.3 mV
     - 4.29 mV
   * - phase margin, tt, 100 pF, no load, the probe's network (Rs 2 kOhm, Cs 0.98 pF)
     - 28.6 deg
     - 29.1 deg at 1.47 V, 28.3 deg at 1.835 V
   * - phase margin, tt, 10 nF, 1 mA, the probe's network
     - 37.7 deg (with a 0.2 mA minimum load)
     - 36.3 deg at 1.47 V
   * - load step, tt, 1.47 V, 100 pF, the probe's network
     - 208 mV
     - 216.8 mV (``--at rs_length=7.5 --at cs_side=22``)

The load regulation probe is reproduced. The phase margins agree within 1.4
degrees, and the step within 9 mV. With this study's network the step droops
287.8 mV at the same point, and 10 nF at 1 mA has 62.5 degrees instead of
36.3. The rows of the probe with the 3k/9k divider were not rerun, because the
divider is not a parameter of benches/ldo_half.spice.

The design review's second round
--------------------------------

The verdicts of this section come from the runs of the bench of five C_L and
three loads, made before MP, MC and MF carried their diffusion areas. The
searched figures above change none of them, and the next section adds DR28.

DR12 is confirmed. ldo_loadreg at ss_cold, 1.352 V misses by 28.1 mV after
extraction (29.5 mV on the schematic), with PG at 0.094 V at 8 mA. The benches
add a second cause at ff_hot, where A1 cannot take PG high enough to hold MP
below the divider's current at no load (17.2 and 18.3 mV).

DR13 is confirmed in its conclusion and refined in its numbers. No point of
the present design reaches 45 degrees everywhere (27.4 degrees at worst), and
at no load Cs and Rs hardly move the margin. The small-signal model of DR13
gave -12 degrees at no load and a crossover near 150 MHz at 15 mA. The bench
gives 27.4 to 30.3 degrees at no load, where the network's upper zero near
5 MHz and the PG pole at 0.48 MHz shape the crossing, and highest crossings
of 15.6 to 75 MHz at full load. The full-load margins fall to 32.8 degrees,
at the notch's lower crossing (DR16), not at the high crossing.

DR14 is confirmed at ff_hot. At 1 mA and 100 pF the highest crossing is 32.1
to 43.9 MHz at tt and ss_cold but 19.0 and 21.0 MHz at ff_hot, where A1's gm
falls with its fixed 5 uA bias. The margin there is 70 to 76 degrees. The step
itself misses by about five times at every corner, so the crossover is not
what limits it here (see the load step above).

DR15 is confirmed. At tt, 1.835 V, 100 pF and 1 mA the fit puts a pole at
2.68 MHz that moves to 0.70 MHz with four times Cs, the FB pole
1/((Cs + C_A1) Rx), against the double zero at 7.8 MHz (damping 0.43), a
factor of 2.9 above it. The bench's own estimate of omega_n there, which has
no FB pole, is 7.75 MHz.

DR16 is refined. The least damping of the double zero is 0.008 at 300 nF and
1 mA, about twice the 0.004 of the review, and at every one of the 90 points
the sweep of 100 points a decade already showed each crossing that the
refinement resolved. The notch's lower crossing is still the worst point at
ff_hot (32.8 degrees) and the next at tt (44.8 degrees). The finder stays, as
a design with more gain or less damping brings back the narrow notch, and its
tests hold the case the review describes.

The design review's fourth round
--------------------------------

DR28 is confirmed. The search finds the notch's worst point between the
points of five C_L and three loads. At tt, 1.835 V it reads 36.9 degrees at
159.6 nF and 3.39 mA, 8.1 degrees under the 45.0 of that grid, and at
ff_hot, 1.835 V the row's worst moves from 32.9 to 30.7 degrees at
124.1 nF and 9.19 mA. The no-load point at 100 pF still binds at tt and
ss_cold.

A dense grid checked the search at tt and ff_hot, VIN 1.835 V, each point a
run of its own of ``signoff sim signoff/shuntldo.toml ldo_loop --corner
tt,ff_hot --at vin=1.835 --at cl=... --at load=...`` on the extracted
netlist, with both C_L and load fixed so that no walk ran. It held 29 C_L,
eight a decade from 100 pF with 300 nF, and 23 loads, MP's current a factor
of the square root of two apart from no load to 14.5 mA, with 15 mA, so 667
points at each corner. It took 8.3 minutes on 8 cores beside other runs.

.. list-table::
   :header-rows: 1

   * - Corner, 1.835 V
     - Dense grid
     - Search
   * - tt, least
     - 27.2 deg at 100 pF, no load
     - 27.2 deg at the same point
   * - tt, from 1 nF
     - 37.0 deg at 177.8 nF, 3.61 mA
     - 36.9 deg at 159.6 nF, 3.39 mA
   * - ff_hot, least
     - 30.8 deg at 133.4 nF, 10.2 mA
     - 30.7 deg at 124.1 nF, 9.19 mA

The search reads 0.04 and 0.07 degree below the dense grid, whose points
fall beside the least, with 206 and 218 points against 667.

The design review's fifth round
-------------------------------

The fifth round read the LDO half with the PG driver. Section "PG driver"
gives the figures, from the runs of 2026-12-22 named there.

DR29 is confirmed and fixed. The first bias gave MPULLUP 3.78 of its
7.5 uA and MPGATE 7.21 of its 15 uA at ss_cold, 1.352 V on the schematic.
The chosen mirror holds every current within 17.0% after extraction
(section "The driver's bias"). Load regulation rose from 4.57 to 7.66 mV
there, since A1 now supplies MN's whole gate drive (section "What sets load
regulation").

DR30 is confirmed. A1 drives GATE at 0.57 to 0.95 V, and MCASP is in
triode at 1.352 V at every corner, 45 to 248 mV short of saturation. The
rows of A1 with the driver replace the six rows of A1 alone, as the guide
"Error amplifier A1" describes.

DR31 is confirmed. VOUT overshoots by 489 to 530 mV at 100 pF and 1.835 V
on load release, with PG rising on MPULLUP's current alone.

DR32 is confirmed in its ringing and not in its settling time. The pole
pair rings at 0.163 MHz with a decay of 37 us, but VOUT enters 1 mV of its
final value 125 to 182 us after a step to the least-margin load, at every
corner (section "Settling at the least-margin points").

DR33 is confirmed and fixed. The section "The benches" gives the time step
and its test.

What is missed
--------------

signoff/pending lists the rows that the LDO half and A1 with the driver
still miss, with their worst points. The phase margin, load regulation,
settling and driver bias rows are met at the three corners of CI after
extraction.

.. list-table::
   :header-rows: 1

   * - Row
     - Worst after extraction (CI corners unless the row names another)
     - Limit
   * - ldo_half_load_step
     - 531.0 mV at ff_hot, 1.428 V, 100 pF, and 489 to 531 mV at every 100 pF point. Every 300 nF point is met. The step also fails at every C_L between 100 pF and 150 nF, so the transient path must close it over that range, not only at 100 pF.
     - 60 mV
   * - ldo_half_crossover
     - 7.34 MHz at ss_cold, 1.352 V, and 7.3 to 18.9 MHz at every point
     - 30 MHz
   * - ea_gate_gm
     - 1.27 mS at ff_hot, 1.352 V
     - 1.3 to 3.8 mS
   * - ea_mcasp_saturation
     - -235.5 mV at tt, 1.352 V, and -45.1 mV at best (ff_hot)
     - 0 mV
   * - crossings:shuntldo
     - The LDO half's phase margin fails 45 degrees at ss with low R and C, 125 C, VIN 1.835 V, C_L 100 pF and no load. Of the crossings, only the LDO half's phase margin has been run, at ss with low R and C and at ff with high R and C, each at -40 and 125 C. tt with R and C at both ends, R and C at opposite ends, the LDO half's other benches and the regulator, which is not drawn yet, have not been run at the crossings.
     - 45 deg

The transient path of the next step of the study must close the 100 pF
step (DR17). It must add pull-up on PG as well as pull-down, since on load
release PG rises with MPULLUP's 7.5 uA alone (DR31), and it carries the
step where the loop's crossover at 100 pF stays under 30 MHz. A1's
transconductance at ff_hot waits for the constant-gm bias cell, and
MCASP's saturation for an output stage of A1 redrawn for the GATE level.
The pending reason of ea_mcasp_saturation gives three attempts with a
single diode for casp, each of which took MPULLUP out of saturation.
