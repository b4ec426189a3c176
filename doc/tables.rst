Device tables
=============

The device tables are the characterisation that every sizing decision rests
on. Each table holds the operating point of one finger of one kit device, at
one finger width, one process corner and one temperature, over a grid of
length, drain-source voltage and gate-source voltage. Beside them, one small
file holds each device's mismatch coefficients. The sizing engine reads
nothing else about the devices.

The tables are built from the kit's combined library,
``$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice``, by ngspice DC
sweeps. Every figure in them is the device's own operating-point value
(``@m...[id]``, ``[gm]``, ``[gds]``, ``[cgg]`` and the overlap capacitances),
saved once per sweep. They are built in CI and never committed.

Building the tables
-------------------

You build the whole grid from the project root with

::

    make tables

which writes ``build/tables/DEVICE-CORNER-TEMP-wWIDTH.tsv``, such as
``nfet_01v8-ss-n40-w10.tsv`` for a 10 um finger at ss and -40 C. A cold
temperature is spelled with ``n``, as in the kit's own library names, and a
point in a width with ``p`` (``w0p42``). ``make test`` builds the tables
before it runs the tests.

Each device and corner runs in one ngspice process with one thread, in its
own run folder under ``build/tables/runs``. The process loads the kit once,
holds one instance per length and finger width, and runs the sweep at
-40, 27 and 125 C in turn. After ngspice ends, a tclsh in the same worker
turns the sweeps into tables, so the conversions run in parallel too. The
step runs as many processes at once as the machine has cores, or ``JOBS`` if
you set it (``make tables JOBS=4``), the largest first. It prints a line for
each table written and one for each finished run. A failed run fails the
whole step after the others end, with the path of its log, and leaves none
of its tables behind, neither new nor old.

You time a whole build from an empty folder with

::

    make benchmark-tables

which builds into ``build/benchmark/tables`` and prints the time, the number
of tables and their size. In its run of 2026-12-22 for the commit that adds
the width axis, on this machine's 8 cores, the 144 tables and the mismatch
file took 51.3 s and 757 MB, of which the mismatch runs took 8.7 s. Before
the width axis, the 54 tables of one 5 um finger took 62 s to 67 s and
320 MB.

Inside xschem or Magic, started from the project root so that the package
loads, you run the same step with

::

    denimslope::tables::build

.. list-table:: Options of ``denimslope::tables::build``
   :header-rows: 1

   * - Option
     - Default
     - Use
   * - ``-kit``
     - ``sky130A``
     - the kit under ``$PDK_ROOT``
   * - ``-folder``
     - ``build/tables``
     - where the tables go
   * - ``-jobs``
     - the core count
     - ngspice processes at once
   * - ``-devices``
     - all six
     - devices to sweep
   * - ``-corners``
     - ``tt ss ff``
     - process corners
   * - ``-temperatures``
     - ``-40 27 125``
     - temperatures in C

The grid
--------

Each sweep holds one instance per length and finger width, all on the same
gate and drain sources, with source and bulk at 0 V. Every instance is one
finger, written as xschem writes the kit's symbol, with the same area and
perimeter expressions as the project's netlists. A PMOS is swept with
negative gate and drain voltages, and its table holds magnitudes, so that it
reads like an NMOS table.

.. list-table::
   :header-rows: 1

   * - Device
     - Finger widths (um)
     - Lengths (um)
     - VGS (V)
     - VDS (V)
   * - nfet_01v8
     - 2, 4, 5, 10
     - 0.15, 0.18, 0.25, 0.35, 0.5, 0.75, 1, 1.5, 2, 3, 4
     - 0 to 1.8 in 10 mV
     - 0.05 to 1.8 in 50 mV
   * - pfet_01v8
     - 2, 5, 8
     - 0.15, 0.18, 0.25, 0.35, 0.5, 0.75, 1, 1.5, 2, 3, 4
     - 0 to 1.8 in 10 mV
     - 0.05 to 1.8 in 50 mV
   * - nfet_01v8_lvt
     - 5
     - 0.15, 0.18, 0.25, 0.35, 0.5, 0.75, 1, 1.5, 2, 3, 4
     - 0 to 1.8 in 10 mV
     - 0.05 to 1.8 in 50 mV
   * - pfet_01v8_lvt
     - 2, 5, 8
     - 0.35, 0.5, 0.75, 1, 1.5, 2, 3, 4
     - 0 to 1.8 in 10 mV
     - 0.05 to 1.8 in 50 mV
   * - nfet_g5v0d10v5
     - 5, 10
     - 0.5, 0.6, 0.75, 1, 1.5, 2, 3, 4
     - 0 to 5 in 25 mV
     - 0.05 to 2.5 in 50 mV
   * - pfet_g5v0d10v5
     - 5, 10, 50
     - 0.5, 0.6, 0.75, 1, 1.5, 2, 3, 4
     - 0 to 5 in 25 mV
     - 0.05 to 2.5 in 50 mV

The finger widths are those that the design draws, kept in one list per
device in ``denimslope::tables::devices``, which ``denimslope::tables::widths``
returns:

.. list-table::
   :header-rows: 1

   * - Width
     - Devices that use it
   * - nfet_01v8 2, 4 and 10 um
     - error_amp's bias, tail and sink (2), diode and pull-down (4), and
       input pair (10)
   * - pfet_01v8_lvt 2 and 8 um
     - error_amp's stack (2), loads, mirrors and pull-up (8)
   * - nfet_g5v0d10v5 10 um
     - error_amp's MCASN, and the finger that the sizing engine gives MN
       and its replica
   * - pfet_g5v0d10v5 50 um
     - the pass device MP and its replica MC
   * - pfet_01v8 2, 5 and 8 um, pfet_g5v0d10v5 5 and 10 um
     - the shunt amplifier A2
   * - 5 um of every device
     - the reference finger of the accuracy tests

A test holds every finger width of ``sizes/shuntldo.tcl`` and the MP and MC
fingers of the LDO half to a width with tables. To draw another width, add
it to the device's list and run ``make tables``.

Each device is swept at tt, ss and ff, at -40, 27 and 125 C.

.. list-table:: Columns of a table
   :header-rows: 1

   * - Column
     - Unit
     - Content
   * - ``l``
     - um
     - drawn length
   * - ``vds``
     - V
     - drain-source voltage
   * - ``vgs``
     - V
     - gate-source voltage
   * - ``id_w``
     - A/um
     - drain current per um of width
   * - ``gm_id``
     - 1/V
     - gm/ID
   * - ``gds_id``
     - 1/V
     - gds/ID
   * - ``cgg_w``
     - F/um
     - gate capacitance per um, ``cgg + cgso + cgdo + cgbo``
   * - ``cgd_w``
     - F/um
     - gate-drain capacitance per um, ``cgdo - cgd``

The device's own ``cgg`` leaves out the overlap capacitances, so the table
adds them, summing them in ngspice. ``cgd`` is the derivative of the gate
charge with respect to the drain and is negative, so the table subtracts
it.

Above the columns, a table names its device, model, polarity, corner,
temperature, kit, finger width and the counts of its grid, and it ends with
the line ``# end``. Its figures have seven significant digits.

Looking up a point
------------------

``denimslope::tables::lookup`` reads a table and returns a dict of every
column at one point, with ``gm_gds`` added:

::

    denimslope::tables::lookup nfet_01v8 tt 27 -w 10 -l 1 -vds 0.9 -gmid 15
    denimslope::tables::lookup pfet_g5v0d10v5 ss -40 -w 50 -l 0.5 -vds 0.2 -vgs 1.25

You give the finger width ``-w``, ``-l`` and ``-vds``, and one of ``-vgs``
and ``-gmid``. ``-kit`` and ``-folder`` choose another kit or folder of
tables.

A device of several fingers reads the table of its finger width W/nf, and
its current and capacitances are the table's figures per um times its whole
width W. For MCASN, W = 40 um in 4 fingers:

::

    set point [denimslope::tables::lookup nfet_g5v0d10v5 tt 27 -w 10 -l 0.5 -vds 0.6 -vgs 1.2]
    set current [expr {[dict get $point id_w] * 40}]

A width without tables is an error that names the widths the device has.
The look-up never takes the nearest width and never interpolates across
width, since the kit's models are binned there. The sizing engine sizes in
whole fingers of a tabulated width.

Between grid points the look-up interpolates linearly. Along VGS it
interpolates log(ID/W), which is straight in weak inversion. Along L it
interpolates ID/W times L and gds/ID times L, which stay flat where ID and
gds scale as 1/L, and the other columns directly. At a gm/ID it takes, on
each neighbouring curve, the gate voltage on the falling side of the curve's
peak, so the weak-inversion rise at the bottom of the sweep is never used.

A point outside the grid is an error that names the axis, the value and the
grid's range. Nothing is clamped. A missing table, a garbled or cut-short
table, a table of another width under the name, an unknown device or
corner, a temperature without tables and a kit that is not installed each
fail with a message that names what is wrong.

Why the finger width matters
----------------------------

The kit bins its models in width, so a table holds only for its own finger
width. You look a device up at its finger width W/nf, which must be one of
the device's tabulated widths, and never at a neighbouring one.

The test ``test_width_tables_against_finger`` in ``tests/test_tables.py``
shows what a neighbouring width costs. It runs one 10 um finger of
nfet_g5v0d10v5 at tt and 27 C with ``signoff sim`` on
``tests/cases/device_width.spice``, at VDS = 1 V and at every length of the
grid from 0.5 to 4 um. Weak inversion is VGS = 0.7 V, gm/ID 18 1/V, and
strong inversion is VGS = 1.5 V, gm/ID 2.1 to 2.7 1/V. The test reads the
device from the 10 um table and from the 5 um table, each times 10 um.

In the test run of 2026-12-22 the 10 um table agreed with the device within
0.001% in ID, gm, gds, Cgg and Cgd, and the test holds it to 1%. The 5 um
table read the errors below, where a positive figure reads high. Cgg and
Cgd stayed within 0.9%.

.. list-table:: Error of the 5 um table for a 10 um finger, in %
   :header-rows: 1

   * - L (um)
     - ID, weak
     - gm, weak
     - gds, weak
     - ID, strong
     - gm, strong
     - gds, strong
   * - 0.5
     - +9.4
     - +7.3
     - +10.7
     - 0.0
     - -0.1
     - +6.1
   * - 0.6
     - +13.2
     - +14.1
     - +18.8
     - +9.1
     - +7.3
     - +25.1
   * - 0.75
     - +12.7
     - +13.5
     - +21.5
     - +8.8
     - +7.0
     - +25.6
   * - 1
     - +8.4
     - +6.8
     - -27.9
     - -6.0
     - -5.3
     - -40.3
   * - 1.5
     - +0.7
     - -0.2
     - -19.1
     - -1.8
     - -1.7
     - -15.9
   * - 2
     - -2.9
     - -3.6
     - -2.5
     - +0.5
     - +0.7
     - +4.8
   * - 3
     - -4.1
     - -4.7
     - -24.9
     - -1.0
     - -0.6
     - -17.2
   * - 4
     - -4.5
     - -5.0
     - -29.3
     - -1.8
     - -1.2
     - -22.7

The error changes sign from one length to another, so no single factor
corrects one width's table for another width.

Accuracy
--------

The table tests compare one point of each device and finger width at tt,
ss_cold and ff_hot with a separate ngspice operating point of the same
device and bias, run by ``signoff sim`` on ``tests/cases/device_points.spice``.
``tests/cases/device_decks.py`` writes that deck. In the test run of
2026-12-22 for the commit that adds the width axis, ID, gm, gds, Cgg and Cgd
of all 16 widths agreed within 0.002%, and the tests hold them within 1%.

The same deck holds multi-finger devices in the project's instance form,
W = 10 um in 2 fingers of every device and W = 40 um in 4 fingers of each
device with a 10 um table. The tests hold ID, gm and Cgg of the table of the
finger width, times W, within 1% of the device. In the same run they agreed
exactly at tt and within 0.8% at ff_hot, and Cgg within 0.11% everywhere. At
ss_cold the device carried 1.0% to 2.1% more current than the table, and
six cases stay listed in the tests as misses:

.. list-table:: Multi-finger devices at ss_cold, table against device
   :header-rows: 1

   * - Device
     - ID
     - gm
   * - nfet_01v8, 10 um in 2 fingers
     - -1.54%
     - -1.42%
   * - nfet_01v8, 40 um in 4 fingers
     - -1.06%
     - -1.01%
   * - pfet_01v8_lvt, 10 um in 2 fingers
     - -1.74%
     - -1.64%
   * - nfet_g5v0d10v5, 10 um in 2 fingers
     - -1.52%
     - -1.02%
   * - nfet_g5v0d10v5, 40 um in 4 fingers
     - -2.05%
     - -2.01%
   * - pfet_g5v0d10v5, 10 um in 2 fingers
     - -1.33%
     - within 1%

The cause is in the kit. Each model shifts its threshold at the ss and ff
corners by a ``delvto`` that scales with the whole W and with W times L, not
with the finger's, and at tt that shift is zero. So at a process corner a
device of nf fingers is not nf single fingers, and the table of its finger
reads its current up to 2% low at ss. A device drawn as separate single
fingers, as MP and MC are, reads its table exactly.

The same deck measures the terminal values by an ac run at 1 MHz. These
include the source and drain resistance, which the device's own values leave
out, so the table reads a little high. In the same run the largest
difference was 2.7% on gm and gds of the 5 um pfet_g5v0d10v5 at ff_hot, at
VDS = 0.2 V where the device is in triode, and the tests hold these within
3%. pfet_01v8_lvt misses at ff_hot on Cgd, which is only some 0.03 fF/um
there, by -9.8%, -8.5% and -4.6% at 2, 5 and 8 um. The 5 um point of the
first tables, rebuilt from the commit that adds them, read the same -8.5%
in a run of 2026-12-22. These three stay listed.

Between grid points, a second deck, ``tests/cases/device_between.spice``,
puts each 5 um device at a point whose L, VDS and VGS all lie between grid
points, and the tests hold ID, gm and Cgg of the look-up within 5% of the
device at tt, by VGS and by gm/ID. In the test run of 2026-12-21 for the
commit that adds the tables, the look-up by VGS stayed within 3.7% on ID and
gm and 0.3% on Cgg for all six devices. Two cases miss and stay listed in
the tests, with the same figures in the run of 2026-12-22:

- nfet_01v8 at L = 0.2 um, between 0.18 and 0.25 um where the kit's model
  changes bins, read ID 15.7% low by VGS and 5.6% low by gm/ID.
- pfet_01v8 keeps gm/ID near 17.5 1/V from VGS = 0.86 V to 0.96 V at tt and
  27 C. Over that plateau a look-up by gm/ID hardly fixes VGS, and at
  L = 1.25 um it read ID 14% high. Look up such a device by VGS.

Near the peak of a curve gm/ID hardly changes with VGS, so there too a
look-up by gm/ID fixes VGS poorly and ID can read far off. Keep look-ups by
gm/ID well below the greatest gm/ID of the device, or look up by VGS. The
tests read each on-grid point's gm/ID back to its VGS at all three corners.
At ss_cold, pfet_01v8's gm/ID falls, dips and rises again above
VGS = 0.9 V, so at 2, 5 and 8 um the look-up finds the first crossing on
the falling side, 0.86 V to 0.94 V, and not the point's 1.0 V or 1.05 V.
These three stay listed.

gds is printed but not held. Between lengths it can read well off, 15% high
for nfet_01v8 at L = 0.6 um in the first run, because gds changes across the
kit's bins. Where gain matters, choose a length on the grid.

Every row of every table keeps gm/ID below q/kT at its temperature, which a
test checks over every row. In the run of 2026-12-22 the greatest gm/ID of
a table lay at 60% to 92% of q/kT, highest in nfet_01v8-ff-n40-w10.

Mismatch
--------

The sizing engine sizes the replicas of the regulator from the mismatch of
single devices (DR23 and DR24 of the design review). For each device of the
tables, ``build/tables/mismatch.tsv`` holds two of Pelgrom's coefficients
at tt and 27 C, A_VT for the threshold and A_beta for the current factor.
They are fitted to fixed-seed Monte Carlo runs of the kit's own mismatch
models at two areas, and a second run at a third area checks them. Like the
tables, the file is built in CI and never committed.

The coefficients follow the pair convention. Two devices of area W L differ
in threshold by

::

    sigma(delta VT) = A_VT / sqrt(W L)

so one device's threshold has the sigma A_VT / sqrt(2 W L), and likewise for
the current factor with A_beta. A_VT is in mV um and A_beta in % um.

Building the file
~~~~~~~~~~~~~~~~~

``make tables`` builds the file after the tables, from a clean clone as
well. Inside xschem or Magic, started from the project root, you run the
same step with

::

    denimslope::mismatch::build

.. list-table:: Options of ``denimslope::mismatch::build``
   :header-rows: 1

   * - Option
     - Default
     - Use
   * - ``-kit``
     - ``sky130A``
     - the kit under ``$PDK_ROOT``
   * - ``-folder``
     - ``build/tables``
     - where the file goes
   * - ``-jobs``
     - the core count
     - ngspice processes at once
   * - ``-devices``
     - all six
     - devices to run

Each device has a fit run and a check run. Each run is one ngspice process
with one thread, in its own folder under ``build/tables/runs``, such as
``mismatch-nfet_01v8-fit``, where it leaves its deck, its log and the VT and
beta of every instance in ``samples.tsv``. The step prints a line as each
run ends and a line of figures per device. A failed run fails the step
after the others end, and no file is written.

The 12 runs of the six devices took 9.9 s and 11.4 s on this machine's 8
cores in two runs of ``denimslope::mismatch::build -jobs 8`` on 2026-12-22,
while other jobs shared the machine. Most of each run is ngspice reading the
kit.

What is run
~~~~~~~~~~~

Each run reads the kit's combined library at ``tt_mm``, whose models draw
each instance's threshold when ngspice reads the deck, from the seed set by
``.option seed``. Every instance is one finger, written as xschem writes the
kit's symbol, with the same area and perimeter expressions as the tables.

.. list-table::
   :header-rows: 1

   * - Run
     - Areas, W by L in um
     - Instances
     - Seeds
   * - fit
     - 5 by 0.5 and 5 by 4
     - 40 of each
     - 1 to 6, one per device
   * - check
     - 10 by 1
     - 40
     - 101 to 106, one per device

The seeds follow the order nfet_01v8, pfet_01v8, nfet_01v8_lvt,
pfet_01v8_lvt, nfet_g5v0d10v5 and pfet_g5v0d10v5, so that no two devices
share the luck of their draws.

Source and bulk are at 0 V and the drain at 50 mV, and a DC sweep runs the
gate over the tables' range and step, 0 to 1.8 V in 10 mV, or 0 to 5 V in
25 mV for the 5 V devices. A PMOS is swept with negative voltages. Each
instance saves its own ``@m...[id]`` and ``[gm]``.

Runs of 2026-12-22 outside the build checked the draws before it was written.
40 instances of one deck drew 40 different thresholds, the same seed wrote
the same sweep twice, and another seed drew others. Two builds in a row
wrote the same file.

Extraction
~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Figure
     - Taken as
   * - VT
     - the gate voltage where ID reaches 10 nA times W/L, with ln ID
       interpolated between sweep points
   * - beta
     - the peak of gm over VDS, placed by a parabola through the greatest
       point and its two neighbours
   * - sigma of VT
     - the sample standard deviation of VT, with n - 1, in mV
   * - sigma of beta
     - the sample standard deviation of beta over its mean, in %
   * - A_VT, A_beta
     - sqrt(2 W L) times the sigma of each fit area, pooled as squares
       weighted by n - 1

VT is read at a constant current and not extrapolated from the gm peak.
The runs outside the build compared each instance's VT with its own ``vth`` from an
ngspice operating point. Extrapolated from the gm peak, VT followed 95% to
100% of the kit's draw for five devices, but only 36% at L = 0.5 um and 13%
at L = 4 um for pfet_01v8_lvt. At 50 mV the gm peak lies far above the
threshold, at 1.2 to 1.35 V for the PMOS devices, and there the kit's
mobility in pfet_01v8_lvt moves with its threshold. At 10 nA W/L, VT
followed 91% to 102% of the draw for every device.

Looking up a device
~~~~~~~~~~~~~~~~~~~

``denimslope::mismatch::lookup`` reads the file and returns the figures of
one device of a given area:

::

    denimslope::mismatch::lookup pfet_g5v0d10v5 -w 50 -l 0.5

``-w`` is the device's whole width, fingers and multipliers included, and
``-l`` its length, both in um. ``-folder`` chooses another folder.

.. list-table:: Result of ``denimslope::mismatch::lookup``
   :header-rows: 1

   * - Key
     - Unit
     - Content
   * - ``a_vt``
     - mV um
     - A_VT of the device
   * - ``a_beta``
     - % um
     - A_beta of the device
   * - ``sigma_vt``
     - mV
     - one device's sigma of VT, A_VT / sqrt(2 W L)
   * - ``sigma_beta``
     - % of the mean
     - one device's sigma of beta, A_beta / sqrt(2 W L)

For the difference of a pair, multiply a sigma by sqrt(2). A missing,
garbled or cut-short file, an unknown device, a device that the file does
not hold and a size that is not positive each fail with a message that names
what is wrong.

Above its rows, the file names its kit, corner, library section,
temperature, drain voltage, threshold current and sample count, and it ends
with the line ``# end``. Each row holds the coefficients, the sigmas of both
fit areas, the check area's measured and predicted sigmas, the correlation
of VT and beta over the fit samples, and the two seeds.

The coefficients
~~~~~~~~~~~~~~~~

The figures below are from the run of ``denimslope::mismatch::build -jobs 8``
in tclsh from the project root on 2026-12-22, for the commit that adds the
mismatch file. The check predicts the sigma of one
10 by 1 um device from the coefficients.

.. list-table:: Threshold, sigmas of one device in mV
   :header-rows: 1

   * - Device
     - 5 by 0.5
     - 5 by 4
     - A_VT (mV um)
     - Kit's constant times sqrt(2)
     - 10 by 1, predicted
     - 10 by 1, measured
   * - nfet_01v8
     - 2.648
     - 0.700
     - 5.23
     - 5.19 with its geometry factors
     - 1.169
     - 0.943 (-19.3%)
   * - pfet_01v8
     - 3.516
     - 1.472
     - 8.62
     - 8.28
     - 1.926
     - 1.687 (-12.4%)
   * - nfet_01v8_lvt
     - 3.183
     - 0.934
     - 6.54
     - 7.72
     - 1.463
     - 1.772 (+21.2%)
   * - pfet_01v8_lvt
     - 5.393
     - 2.310
     - 13.39
     - 15.40
     - 2.995
     - 2.862 (-4.4%)
   * - nfet_g5v0d10v5
     - 5.719
     - 1.771
     - 12.02
     - 11.60
     - 2.688
     - 2.784 (+3.6%)
   * - pfet_g5v0d10v5
     - 7.221
     - 2.865
     - 17.16
     - 16.97
     - 3.837
     - 3.490 (-9.1%)

.. list-table:: Current factor, sigmas of one device over the mean in %
   :header-rows: 1

   * - Device
     - 5 by 0.5
     - 5 by 4
     - A_beta (% um)
     - 10 by 1, predicted
     - 10 by 1, measured
     - Correlation with VT
   * - nfet_01v8
     - 0.0498
     - 0.0154
     - 0.105
     - 0.0234
     - 0.0176 (-24.7%)
     - -0.977
   * - pfet_01v8
     - 0.0621
     - 0.0412
     - 0.209
     - 0.0467
     - 0.0425 (-9.0%)
     - -0.955
   * - nfet_01v8_lvt
     - 0.0475
     - 0.0302
     - 0.155
     - 0.0346
     - 0.0439 (+27.1%)
     - -0.980
   * - pfet_01v8_lvt
     - 0.1278
     - 0.1432
     - 0.671
     - 0.1501
     - 0.1117 (-25.6%)
     - -0.972
   * - nfet_g5v0d10v5
     - 0.0751
     - 0.0189
     - 0.146
     - 0.0326
     - 0.0256 (-21.6%)
     - -0.955
   * - pfet_g5v0d10v5
     - 0.1914
     - 0.0927
     - 0.513
     - 0.1148
     - 0.0864 (-24.8%)
     - -0.947

The kit states its matching constants for one device, as the sigma of VT
times sqrt(W L), so the pair coefficient is the constant times sqrt(2). For
nfet_01v8 the kit also multiplies the draw by factors of W and L, 1.160 at
5 by 0.5 um and 1.024 at 5 by 4 um, and the tests hold A_VT within 20% of
the constant, these factors and sqrt(2). In this run it came 0.7% above.

Accuracy
~~~~~~~~

The tests hold each measured sigma of the check area within 15% of its
prediction. With 40 samples, a sample sigma is uncertain by about 11%, one
sigma, and the ratio of the check's sigma to its prediction by about 14%,
so about one check in four misses 15% by chance alone. In this run two
threshold checks missed and stay listed in the tests:

- nfet_01v8 measured 0.943 mV against 1.169 mV, 19.3% low. The kit's own
  formula gives 1.114 mV at 10 by 1 um, so the check's 40 draws came out
  15% low, and the pooled coefficient, whose geometry factors are larger at
  the fit areas, predicts 5% high.
- nfet_01v8_lvt measured 1.772 mV against 1.463 mV, 21.2% high. The kit's
  constant gives 1.725 mV, so here the fit's draws at 5 by 4 um came out
  low.

Five of the six current-factor checks missed by 21% to 27%, and they stay
listed too. They miss for the reason in the next section, not by chance.

pfet_01v8_lvt's A_VT lies 13% below the kit's constant. Its VT follows only
91% to 93% of the draw even at 10 nA W/L, and its 80 draws account for the
rest.

What the kit leaves out
~~~~~~~~~~~~~~~~~~~~~~~

- No current-factor mismatch. The kit's oxide-thickness mismatch lines are
  commented out in all six devices, and it draws only the threshold. The small spread of beta in the tables above comes from
  the threshold draw through the kit's mobility model, which is why it
  correlates with VT at -0.95 to -0.98. Its size per area changes with L,
  0.29 % um at 5 by 0.5 um and 0.91 % um at 5 by 4 um for pfet_01v8_lvt, so
  it does not scale as Pelgrom's law says. Read A_beta as the size of this
  by-product, and do not add it to the threshold's share as an independent
  term.
- Pure area scaling for nfet_01v8. Its factors of W and L make A_VT 13%
  larger at L = 0.5 um than at L = 4 um, and the pooled coefficient lies
  between.
- One threshold at every bias for pfet_01v8_lvt. In the kit, its VT
  extrapolated at the gm peak follows only 13% to 36% of the draw, so in
  strong inversion its A_VT overstates the gate-referred offset.
- Only tt and 27 C, one finger per instance, and no body bias.

What the tables leave out
-------------------------

- Widths that no list names. Add one to the device's list before you draw
  it.
- The corner shift of a multi-finger device. At ss and ff the kit shifts
  its threshold by the whole width, so the table of its finger reads up to
  2% off.
- No body bias. A device whose source sits above its bulk, such as the
  input pair of A1, is read at VSB = 0.
- No sf or fs corners.
