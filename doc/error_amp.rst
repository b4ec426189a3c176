Error amplifier A1
==================

The cell ``error_amp`` is the error amplifier A1 of the Shunt-LDO. It compares
FB with VREF. It was drawn to drive PG, the gate of the pass device MP, a
5.3 pF load. In the LDO half it drives GATE, the diode MDIODE of the PG
driver (cell ``pg_driver``), with its inputs swapped, and the driver drives
PG. It is a single-stage current-mirror amplifier with 1.8 V devices in the
input pair and mirrors and a 5 V cascode where its output can reach VIN.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Level
     - Use
   * - VIN
     - supply
     - 1.352 V to 2.1 V
     - the regulator's input node
   * - VSS
     - ground
     - 0 V
     - common ground, the only substrate tie
   * - VREF
     - input
     - 0.9 V
     - inverting input with respect to PG
   * - FB
     - input
     - 0.9 V in regulation
     - non-inverting input with respect to PG
   * - PG
     - output
     - about 0.05 V to VIN alone, 0.57 to 0.95 V on GATE
     - GATE of the PG driver in the LDO half, the pass device's gate in A1's own benches
   * - IBIAS
     - bias input
     - 5 uA into the pin
     - sunk by the diode MBIAS

FB sits on the non-inverting side because MP inverts: a rise of VOUT raises
FB, which raises PG and turns MP down. The PG driver inverts once more, so
the LDO half joins the divider to VREF and the reference to FB. The
reference at FB must then come from a low-impedance source, or a resistive
reference must be bypassed to VSS at FB, since A1's tail couples into an
undecoupled FB and takes phase margin. A capacitor on VREF there loads the
divider node and takes phase margin too.

Bias
----

A1 takes its bias as a 5 uA current into IBIAS. The regulator biases itself
from one constant-gm reference with its own start-up (the architecture,
section The regulator), which feeds A1 and A2 alike, so the cell has a bias
port and no reference of its own. Every bench feeds IBIAS from an ideal 5 uA
source from VIN. With that fixed current, gm of the weak-inversion input pair
falls by about a third from ss_cold to ff_hot, which is what sets the
crossover's spread below. A constant-gm reference holds gm instead.

How it works
------------

.. list-table::
   :header-rows: 1

   * - Devices
     - Role
   * - MBIAS, MTAIL, MSINK
     - bias mirror: the tail takes 13 times the 5 uA, MSINK 5 uA for the cascode bias
   * - MFB, MREF
     - input pair, nfet_01v8, interdigitated A B B A with a dummy at each end
   * - MLOAD1, MLOAD2
     - diode loads, pfet_01v8_lvt, so that the loads fit at VIN = 1.36 V and ss, -40 C
   * - MPULLUP, MCASP
     - pull-up: MLOAD1's current times 4, with the lvt cascode MCASP in its own n-well tied to its source
   * - MMIRROR, MCASMIRROR, MNDIODE, MPULLDOWN
     - pull-down: MLOAD2's current mirrored twice, times 4 at PG
   * - MCASN
     - 5 V cascode of the pull-down, gate at VIN, which keeps PG's high level off the thin MPULLDOWN
   * - MSTACK1, MSTACK2
     - two lvt diodes from VIN that set the gate line casp of both PMOS cascodes

PG swings to either rail because the pass device's gate draws no DC current.
When FB is above VREF the pull-down turns off and PG rises to VIN less the
drop of an idle PMOS pair. When FB is below VREF the pull-up turns off and PG
falls to a few tens of mV.

A1's transconductance into PG is four times gm of the pair, 1.3 to 2.2 mS over
the corners, which puts the unity-gain frequency into 5.3 pF at 39 to 64 MHz.
This is the PG drive of DR7 (1.3 to 3.8 mS into 5.3 pF) in a form that
reaches both rails. PG is A1's dominant pole and its only high-impedance
node, and the mirrors are A1's higher poles. There is no separate
low-impedance buffer. A follower cannot take PG both to 0.1 V at ss, -40 C
(DR8) and to within 0.4 V of VIN at ff, 125 C, where the pass device still
conducts 60 uA with its gate 0.5 V below VIN (probe below).

The LDO loop study found that the LDO half needs the PG driver: with PG as
A1's output, A1's pull-down leaves saturation where PG must fall to 0.09 V
(DR12). In the LDO half A1's output sits at GATE, one VGS of MDIODE above
VSS, a diode of about 2.4 kOhm, and its transconductance goes into that
diode almost whole. Section "A1 with the PG driver" gives the rows of that
load.

Building it
-----------

You build the schematic's netlist and the layout from the sizes with

.. code-block:: sh

   make schematic
   make layout

``make schematic`` writes W, L and nf from ``sizes/shuntldo.tcl`` into
``xschem/error_amp.sch`` through xschem's own commands and netlists it into
``build/netlist/error_amp.spice``. A test fails when the committed schematic
differs from what the writer writes, so you change a size in the sizes file
and never in the schematic. ``make layout`` runs ``layout/error_amp.tcl`` in
Magic, which draws every device with the kit's generators from the same
sizes, with the NMOS devices in a VSS ring, MCASN in its own 5 V ring, the
PMOS devices in a VIN n-well and MCASP in its own n-well, and writes
``build/gds/error_amp.gds``.

You run one bench while you work with

.. code-block:: sh

   signoff sim signoff/shuntldo.toml error_amp_loop --corner ss_cold --schematic

and the whole judgement with ``make signoff``.

Benches and rows
----------------

Each bench of A1 alone feeds IBIAS with 5 uA and loads PG with 5.3 pF. In
the loop benches FB is held at 0.9 V and PG is fed back to VREF through a
DC level shift and a 1 GH inductor, with the AC drive at VREF through 1 F.
The loop bench holds PG at its parameter pg_level, which is VIN - 1.0 V
unless you set it with ``--at pg_level=...``.

These rows hold A1 alone:

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Reason
   * - ea_noise
     - at most 112 uVrms
     - 150 uVrms at the output divided by the noise gain of 4/3; the sizing target is 84 uVrms
   * - ea_offset_sigma
     - at most 3.75 mV
     - 5 mV of Vout spread (vout_offset_mc) divided by 4/3
   * - ea_offset_max
     - at most 11.25 mV
     - every sample within three times the sigma budget
   * - ea_current
     - at most 250 uA
     - A1's share of the 0.8 mA quiescent budget

Rows ea_gain, ea_gain_low_vin, ea_gain_at_pass_level, ea_crossover, ea_pm
and ea_pg_low held A1 alone driving PG into 5.3 pF. That load is not the
one that A1 has in the LDO half, so the rows of section "A1 with the PG
driver" replace them with the same bounds (DR30). Benches error_amp_loop,
error_amp_loop_pass and error_amp_pglow stay for this guide and its tests,
and no row reads them.

The loop benches error_amp_loop and error_amp_loop_pass are commands.
``benches/error_amp_loop.py`` takes the bench's circuit file,
``benches/error_amp_loop.spice`` or ``benches/error_amp_loop_pass.spice``,
includes it after the corner's header and the netlist, and reads the loop
gain T = -v(PG)/v(VREF). It sweeps 100 points a decade from 1 Hz to 1 GHz
and hands the points to the crossing finder of the LDO half (the LDO loop
study, section "The crossing finder"). The finder adds AC points round by
round, one ngspice run a round, until it has placed every unity-gain
crossing and every crossing of the negative real axis left of -1 to
1e-4 of its frequency. The circuits are as they were. Where you set
``--at pg_level=...``, the command repeats the header's parameters after
the circuit, so that your level replaces VIN - 1.0 V.

Each run prints each figure once:

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - pg_v
     - PG's level at the operating point, in V
   * - gain_db
     - ``|T|`` at 1 Hz, in dB
   * - pm_deg
     - the least phase margin over every unity-gain crossing, with the phase
       taken on through each crossing of the negative real axis left of -1
   * - crossover_mhz
     - the highest unity-gain crossing, in MHz

A failed ngspice run, a missing or garbled AC file, a loop that never
crosses unity or is still above it at 1 GHz, and a crossing that the
finder cannot place each make the command exit non-zero. signoff then
voids the run and its rows fail, gain_db included. A loop whose gain at
1 Hz is below unity therefore gives no gain_db at all.

Before, each bench read its margin with meas on one crossing, the first
point where the loop gain passed 0 dB on a sweep of 50 points a decade,
with 180 degrees plus the phase that cph unwraps along the sweep. That
reading misses every later crossing, such as one where a resonance lifts
the gain back above unity beyond -180 degrees, and it follows the phase
the wrong way where it turns more than 180 degrees between two points.
``tests/cases/error_amp_loop_meas.spice`` keeps that reading, and
``tests/test_error_amp_loop.py`` holds the bench to it at tt, VIN 1.8 V.
On a made-up loop with a resonance at 200 MHz above its first crossing,
the first-crossing reading gives 64.1 degrees and the bench -139.7
degrees, in the run of ``build/venv/bin/python3 -m pytest -q
tests/test_error_amp_loop.py`` of 2026-12-22. error_amp_loop_pass printed crossover_hz and crossover_phase
from its meas lines before. It now prints crossover_mhz instead, and
error_amp_loop prints pg_v as well.

On A1 the finder finds one crossing at every point, and the two readings
agree within 0.005 degrees and 0.02%, as the table shows. The figures come from
``signoff sim signoff/shuntldo.toml error_amp_loop --schematic --corner
tt,ss_cold,ff_hot -j 2`` and the same command for error_amp_loop_pass,
the runs of 2026-12-22 on the schematic, first with the benches' meas
decks and then with the command, both on A1's sizes of the commit that
sets the mirror ratio to 4. gain_db is the same in both.

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - VIN (V)
     - pm_deg before (deg)
     - pm_deg now (deg)
     - crossover before (MHz)
     - crossover now (MHz)
     - gain_db (dB)
   * - error_amp_loop
     - tt
     - 1.4
     - 66.779
     - 66.784
     - 53.337
     - 53.326
     - 41.931
   * - error_amp_loop
     - tt
     - 1.8
     - 66.473
     - 66.476
     - 58.010
     - 58.002
     - 51.044
   * - error_amp_loop
     - ss_cold
     - 1.4
     - 67.927
     - 67.930
     - 59.720
     - 59.711
     - 51.468
   * - error_amp_loop
     - ss_cold
     - 1.8
     - 66.990
     - 66.993
     - 66.811
     - 66.799
     - 51.905
   * - error_amp_loop
     - ff_hot
     - 1.4
     - 70.840
     - 70.844
     - 39.332
     - 39.324
     - 35.077
   * - error_amp_loop
     - ff_hot
     - 1.8
     - 69.386
     - 69.391
     - 42.894
     - 42.885
     - 45.300
   * - error_amp_loop_pass
     - tt
     - 1.4
     - 67.403
     - 67.405
     - 52.757
     - 52.752
     - 37.083
   * - error_amp_loop_pass
     - tt
     - 1.8
     - 66.424
     - 66.426
     - 57.872
     - 57.866
     - 49.363
   * - error_amp_loop_pass
     - ss_cold
     - 1.4
     - 73.393
     - 73.396
     - 54.258
     - 54.247
     - 23.710
   * - error_amp_loop_pass
     - ss_cold
     - 1.8
     - 67.068
     - 67.070
     - 66.450
     - 66.443
     - 47.374
   * - error_amp_loop_pass
     - ff_hot
     - 1.4
     - 69.956
     - 69.956
     - 39.738
     - 39.737
     - 40.874
   * - error_amp_loop_pass
     - ff_hot
     - 1.8
     - 69.127
     - 69.132
     - 42.906
     - 42.896
     - 46.205

A1 with the PG driver
---------------------

Bench ea_driver (benches/ea_driver.spice) places three copies of A1 at VIN
1.352 V, the low end of the trimmed line, each with its inputs swapped as
in the LDO half. The first drives the PG driver with PG held at 0.3 V, and
an AC source on its divider side gives the transconductance into GATE at
1 kHz, the transconductance into PG and that path's phase lag at 30 MHz,
the LDO crossover that the architecture sets for 100 pF. Both inputs sit
at 0.9 V. Where the LDO half biases A1, with the divider side at its level
in the loop, ea_driver_lag fails 30 degrees at ff_hot, tt_hot and ss_hot.
The second has its output held at the first one's GATE level and gives
the current that A1 sources and sinks there with its divider side 0.4 V
low and high. The third drives its own driver open loop into 5.3 pF with
the divider side 50 mV low and gives PG's low level.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Reason
   * - ea_gate_gm
     - 1.3 to 3.8 mS
     - DR7's drive, which ea_crossover held as 39 to 114 MHz into 5.3 pF
   * - ea_driver_lag
     - at most 30 deg
     - ea_pm's 60 degrees in unity feedback left A1 30 degrees of lag at the crossover
   * - ea_gate_source
     - at least 20 uA
     - the 100 pF step needs about 1 pC into MP's gate in 100 ns, 10 uA in MN beyond MPULLUP, so 20 uA into MDIODE beyond MPGATE
   * - ea_gate_sink
     - at least 15 uA
     - PG rises with all of MPULLUP only when A1 takes all of MPGATE's current from MDIODE
   * - ea_driver_pg_low
     - at most 100 mV, at ss_cold
     - MP is sized for PG at 100 mV at ss, -40 C and the lowest VIN (DR8)
   * - ea_mcasp_saturation
     - at least 0 mV
     - MCASP must stay in saturation where the LDO half puts A1's output (bench ldo_loadreg)

tests/test_ea_driver.py checks ea_driver on the schematic: the source and
sink currents against the largest of a sweep of the divider side from 0.3
to 1.5 V, the transconductance into GATE against A1's transconductance
with its output held, taken by a DC difference of 20 mV, and the lag
against two single AC points.

These figures come from ``signoff run signoff/shuntldo.toml`` on the
extracted netlists, the run of 2026-12-22 for the commit that sizes the
driver's bias, and the rows of the other four corners from ``signoff run
signoff/shuntldo_full.toml`` of the same day. Each is at VIN 1.352 V.

.. list-table::
   :header-rows: 1

   * - Corner
     - ea_gate_gm (mS)
     - ea_driver_lag (deg)
     - ea_gate_source (uA)
     - ea_gate_sink (uA)
     - ea_mcasp_saturation (mV)
   * - tt
     - 1.681
     - 25.03
     - 200.9
     - 185.1
     - -235.5
   * - ss_cold
     - 1.774
     - 21.23
     - 181.8
     - 173.4
     - -215.8
   * - ff_hot
     - **1.266**
     - 28.43
     - 188.1
     - 164.8
     - -61.7
   * - tt_cold
     - 1.925
     - 21.47
     - 196.9
     - 189.2
     - -238.8
   * - tt_hot
     - 1.327
     - 28.96
     - 195.9
     - 170.5
     - -161.3
   * - ss_hot
     - 1.287
     - 29.31
     - 191.2
     - 164.9
     - -203.7
   * - ff_cold
     - 2.028
     - 21.66
     - 207.6
     - 198.9
     - **-248.3**

ea_driver_pg_low gives 16.6 mV at ss_cold. The driver passes PG 0.47 to
0.69 mS of these, a third, as the LDO loop study describes.

ea_gate_gm misses at ff_hot, as ea_crossover's 39 MHz stood close to its
bound there before. The input pair's gm falls with mobility at 125 C on
the fixed 5 uA bias, and the constant-gm reference must hold it (section
Bias). ea_mcasp_saturation misses at every corner. GATE sits at 0.57 to
0.95 V, so MPULLUP and MCASP share only VIN less that, 0.42 V at ss_cold,
where they need about 0.52 V at their VDSAT, and the two lvt diodes that
set casp need more than VIN, so casp falls to a few mV. A single diode
for casp put MCASP in saturation in three attempts on the schematic but
took MPULLUP out of it, and load regulation rose to 38 mV or more.
signoff/pending gives the attempts. The output stage must be redrawn for
the GATE level, with less VDSAT in its pull-up branch.

Results
-------

These figures of A1 alone come from ``make signoff`` on the extracted
netlist (Magic's extraction with wiring capacitance), the run of 2026-12-22
for the commit that sizes the driver's bias, on this machine with 8 cores.
The offset rows ran 40 fixed-seed mismatch samples at tt.

.. list-table::
   :header-rows: 1

   * - Row
     - tt, VIN 1.4 / 1.8
     - ss_cold, VIN 1.4 / 1.8
     - ff_hot, VIN 1.4 / 1.8
     - State
   * - ea_noise (uVrms)
     - 36.0 / 36.2
     - 34.8 / 34.9
     - 41.7 / 41.8
     - met
   * - ea_current (uA)
     - 209 / 219
     - 195 / 209
     - 213 / 218
     - met

ea_offset_sigma gives 3.19 mV at tt, VIN 1.8 V, and ea_offset_max 9.05 mV,
the worst of 40 samples. Both are met.

The last run of the rows of A1 alone, ``make signoff`` of 2026-12-21 for
the commit that brought this guide, gave ea_gain 51.1, 51.9 and 45.2 dB at
VIN 1.8 V, ea_gain_low_vin 42.0, 51.8 and 34.9 dB at 1.4 V, ea_crossover
39.1 to 64.3 MHz and ea_pm 60.9 to 65.7 degrees at tt, ss_cold and ff_hot,
and ea_pg_low 53.5 mV at ss_cold, VIN 1.36 V.

The layout spans 76.32 um by 34.85 um (2676 um2 in lvs). drc (KLayout's deck and Magic's full
rules), lvs (16 devices and 6 ports) and pex pass. The wiring capacitance
took about 5 degrees of phase margin from the schematic's figures, mostly on
the mirror nodes load1 and load2.

Noise is well under its target of 84 uVrms because the offset rows set the
pair's area (DR11): a pair small enough to reach 84 uVrms would miss
ea_offset_sigma.

Known limits
------------

Gain at low VIN and hot corners
   This limit belongs to A1 alone driving PG, which the LDO half no longer
   does. At ff_hot with VIN = 1.4 V and PG at 0.4 V, MCASN's gate at VIN
   leaves its source above PG, so MCASN leaves saturation and the gain
   falls to 34.9 dB. ea_gain_low_vin stood in signoff/pending for it until
   the rows of A1 with the driver replaced it. Four
   changes were simulated on the schematic, the first two with the earlier
   mirror ratio of 5, and none met the row at every corner. MCASN at 5, 8
   and 40 um gave 22.1, 28.5 and 37.1 dB at ff_hot. A gate bias for MCASN
   from a 5 V diode fed from the stack line gave 41.0 dB at ff_hot but
   31.3 dB at ss_cold, where the feed starves. On the present sizes, a
   wide-swing bias for MCASN (a replica of MCASN over a replica of
   MPULLDOWN, fed from the stack line) gave 35.5 to 36.1 dB at ff_hot and
   28.4 dB at ss_cold for the same reason. A 5 V pull-down without
   cascode, in an early probe run without the hsa setting and with PG set by
   the replica of MP, gave 24.8 to 28.5 dB at ss, -40 C.

Gain where the pass device sets PG
   With PG where a replica of MP carries 8 mA (benches/error_amp_loop_pass.spice),
   PG sits at 0.19 V at ss, -40 C and VIN = 1.4 V, and the pull-down stack
   leaves saturation. These figures come from ``signoff sim
   signoff/shuntldo.toml error_amp_loop_pass --schematic --corner C`` at
   tt, ss_cold and ff_hot, the runs of 2026-12-21 on the sizes of the
   commit that moved the benches to ``signoff sim``:

   .. list-table::
      :header-rows: 1

      * - Corner
        - PG at VIN 1.4 / 1.8
        - gain (dB)
        - phase margin (deg)
      * - tt
        - 0.34 / 0.74 V
        - 37.1 / 49.4
        - 67.4 / 66.4
      * - ss, -40 C
        - 0.19 / 0.58 V
        - 23.7 / 47.4
        - 73.4 / 67.1
      * - ff, 125 C
        - 0.55 / 0.95 V
        - 40.9 / 46.2
        - 70.0 / 69.1

   The stretch row ea_gain_at_pass_level printed these in every run until
   the PG driver took PG off A1's output. The LDO half's ldo_loadreg now
   judges load regulation directly.

   The gain at VIN = 1.4 V against PG's level shows the window where A1
   keeps its gain. These come from the loop bench on the schematic,
   ``signoff sim signoff/shuntldo.toml error_amp_loop --schematic --corner C
   --at vin=1.4 --at pg_level=0.1,0.2,0.3,0.4,0.5,0.6,0.7`` at tt, ss_cold
   and ff_hot, the runs of 2026-12-21 on the same sizes:

   .. list-table::
      :header-rows: 1

      * - PG (V)
        - 0.1
        - 0.2
        - 0.3
        - 0.4
        - 0.5
        - 0.6
        - 0.7
      * - tt, 27 C (dB)
        - 9.3
        - 21.5
        - 33.7
        - 41.9
        - 49.4
        - 48.4
        - 43.6
      * - ss, -40 C (dB)
        - 11.4
        - 27.0
        - 39.4
        - 51.5
        - 57.1
        - 56.7
        - 51.5
      * - ff, 125 C (dB)
        - 7.4
        - 15.8
        - 27.3
        - 35.1
        - 39.6
        - 41.3
        - 37.7

   Below about 0.4 V the pull-down leaves saturation, and above about 0.6 V
   the pull-up does. With its gate at VIN, MCASN sits in triode at these
   levels (0.05 V from drain to source at PG = 0.4 V, at tt and at ff,
   125 C), so the pull-down's output resistance is MPULLDOWN's alone, which
   is what limits the gain at 125 C. For the sizing engine this means that A1 holds 41 dB
   only with PG near 0.5 V, well above the 100 mV that DR8 sizes MP for.

Thin-oxide stress
   The gate on thin-oxide stress comes with the regulator's benches. The
   table gives the largest voltage between any two terminals of each 1.8 V
   device at VIN = 2.1 V, from an operating point of the schematic with PG
   where the replica of MP carries 8 mA. You get it with

   .. code-block:: sh

      signoff sim signoff/shuntldo.toml error_amp_stress_op --schematic --corner ss_cold --at vin=2.1

   The bench writes its operating point to a rawfile, and its post step
   ``benches/thin_oxide_op.py`` prints one figure largest_v_DEVICE for each
   1.8 V device, thin_oxide_max_v, and a table with the two terminals of
   each in post.log of the run folder. No row reads the bench, so ``signoff
   run`` leaves it out. The figures below are the runs of 2026-12-21 at tt,
   ss_cold and ff_hot on the sizes of the commit that moved the benches to
   ``signoff sim``. Only this regulating point was run. The rails of PG and
   transients come with the regulator's stress bench.

   .. list-table::
      :header-rows: 1

      * - Device
        - tt
        - ss_cold
        - ff_hot
      * - MBIAS
        - 0.764
        - 0.810
        - 0.711
      * - MTAIL
        - 0.764
        - 0.810
        - 0.711
      * - MSINK
        - 0.764
        - 0.810
        - 1.070
      * - MFB
        - 1.333
        - 1.176
        - 1.527
      * - MREF
        - 1.332
        - 1.174
        - 1.525
      * - MLOAD1, MPULLUP
        - 0.767
        - 0.924
        - 0.573
      * - MLOAD2, MMIRROR
        - 0.768
        - 0.926
        - 0.575
      * - MCASP
        - 0.782
        - 0.945
        - 0.578
      * - MCASMIRROR
        - 1.485
        - 1.860
        - 1.341
      * - MSTACK2
        - 1.485
        - 1.860
        - 1.030
      * - MSTACK1
        - 0.682
        - 0.855
        - 0.473
      * - MNDIODE
        - 0.806
        - 0.844
        - 0.759
      * - MPULLDOWN
        - 0.937
        - 0.844
        - 1.075

   The largest is 1.860 V, between the VIN bulk and the casp gate line of
   MCASMIRROR and MSTACK2 at ss_cold, 0.09 V inside the limit of 1.95 V.
   That holds only while the loop regulates. With VIN above 1.95 V and the
   loop saturated, as during start-up, the load pulls the drain of an input
   device to VIN, so A1 as built fails thin_oxide_stress.
   The bulks of MCASMIRROR and MSTACK2 can move to their sources in wells
   of their own if the regulator's stress bench needs the margin.

Size changes that the rows pass
-------------------------------

A random draw of twelve size changes on error_amp (one device's W with its
fingers times 0.25 or 4, or its L times 0.5 or 2, the pair moved together,
seed 20261221) was run against ``make signoff``. Eight were caught by the
cell rows and one was refused by the layout generator. Three passed. The
table gives, for each, the row that you would expect to catch it, or why the
cell is robust to it.

Unless a line names another run, the figures come from ``signoff run
signoff/shuntldo_full.toml`` on the extracted netlist, at seven corners, in
a clone with only that change, on 2026-12-21. Before these runs ea_gain
covered both ends of VIN.

.. list-table::
   :header-rows: 1
   :widths: 18 50 32

   * - Change
     - What moved
     - Row
   * - MFB and MREF at half length
     - The offset sigma fell from 2.57 to 2.50 mV (``signoff sim
       signoff/shuntldo.toml error_amp_offset --schematic --corner tt --at
       vin=1.8 --samples 300``). The crossover rose 6 to 8%, the noise 5 to
       6.5% (36.1 to 38.0 uVrms at tt) and the gain 0.4 to 0.8 dB. ea_pm at
       ff_cold, VIN 1.4 V fell from 60.52 to 60.16 deg.
     - None. The cell is robust to it, because the lvt mirrors set the
       offset, not the pair (below).
   * - MSTACK2 at double length
     - casp falls by 85 to 120 mV, and MCASP leaves saturation at VIN
       1.8 V. ea_gain at tt, VIN 1.8 V fell from 51.1 to 46.9 dB, and at
       ss_hot to 44.5 dB. At VIN 2.1 V and ss_cold the largest thin-oxide
       voltage rose from 1.860 to 1.945 V (``signoff sim
       signoff/shuntldo.toml error_amp_stress_op --schematic --corner
       ss_cold --at vin=2.1``). With ``--samples 300`` added, 87 of 300
       samples exceed 1.95 V, against none of 300 on the present sizes.
     - thin_oxide_stress, once the regulator's stress bench exists. At one
       operating point without mismatch it passes by 5 mV, so the stress
       bench needs mismatch samples to catch this change.
   * - MSINK at four times its width
     - casp falls by up to 0.59 V, and MCASP and MCASMIRROR leave
       saturation at VIN 1.8 V. ea_gain at VIN 1.8 V fell to 39.8 dB at
       ff_hot and 40.4 dB at tt_hot. ea_current at ff_hot, VIN 1.8 V rose
       from 218 to 246 uA. The largest thin-oxide voltage at VIN 2.1 V rose
       to 2.058 V at ss_cold and 1.971 V at tt (the same command).
     - ea_gain caught it at ff_hot and VIN 1.8 V in CI once the row was
       split from ea_gain_low_vin. Since ea_gain was removed (DR30),
       ea_driver_lag catches it: 31.27 degrees at ff_hot, VIN 1.352 V
       against 30, in ``signoff run signoff/shuntldo.toml`` of 2026-12-22
       on the extracted netlists of a clone with only this change.
       thin_oxide_stress will catch it too.

The offset comes from threshold mismatch only, and the kit's mismatch
constant of the lvt PMOS is about three times that of nfet_01v8. A
sensitivity run on the schematic, which moved each device's threshold by
1 mV and scaled the change by the kit's sigma, gave MMIRROR, MLOAD1 and
MLOAD2 about 1.2 mV each and MNDIODE 1.0 mV at the input, against 0.53 mV
for each half of the pair, 8% of the variance. Halving the pair's length
raises its share to 0.75 mV, but its gm rises by 8% and every mirror share
referred to the input falls by as much. That run was a one-off script and
is not kept in the repository.

Probes behind the starting sizes
--------------------------------

These ngspice runs, with ``set ngbehavior=hsa`` as signoff runs, chose the
topology and the first sizes. The decks are in ``benches/probes``. To run
one again, you run ngspice in a folder that holds the kit's ngspice start-up
file as .spiceinit, which sets ngbehavior=hsa as signoff does, for example
from the project root

    mkdir -p build/probes
    cp $PDK_ROOT/sky130A/libs.tech/ngspice/spinit build/probes/.spiceinit
    sed 's/CORNER/ss/;s/TEMP/-40/' benches/probes/diode_vgs.spice > build/probes/run.sp
    cd build/probes && ngspice -b run.sp

That run gives the row for ss, -40 C of the first table below.

Gate-source voltage of diode-connected devices at 10 uA, W = 10 um,
L = 1 um (``diode_vgs.spice``):

.. list-table::
   :header-rows: 1

   * - Corner
     - nfet_01v8
     - nfet_01v8_lvt
     - nfet_g5v0d10v5
     - pfet_01v8
     - pfet_01v8_lvt
     - pfet_g5v0d10v5
   * - tt, 27 C
     - 0.653
     - 0.542
     - 0.910
     - 1.168
     - 0.648
     - 1.201
   * - ss, -40 C
     - 0.706
     - 0.600
     - 1.009
     - 1.273
     - 0.827
     - 1.346
   * - ff, 125 C
     - 0.588
     - 0.474
     - 0.778
     - 1.017
     - 0.428
     - 1.012

A 5 V or a standard thin PMOS diode takes 1.27 to 1.35 V at ss, -40 C, which
leaves nothing of VIN = 1.36 V for the pair below it, so the loads and
mirrors are lvt PMOS devices.

Current of the pass device, 7.5 mm at L = 0.5 um with its drain at 1.2 V and
VIN = 2.1 V, against its gate (``pass_device_off.spice``): at ff, 125 C it
carries 12.6 mA with PG at 1.2 V, 61 uA at 1.6 V and 12.6 uA at 1.7 V. PG must
therefore reach within about 0.4 V of VIN, which rules out a source follower
at PG.

The sizes then came from runs of the loop and offset benches on the
schematic. A mirror ratio of 5 with a 45 uA tail left 56 to 58 degrees of
phase margin after extraction. A ratio of 4 with a 65 uA tail gave the
figures above.
