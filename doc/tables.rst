Device tables
=============

The device tables are the characterisation that every sizing decision rests
on. Each table holds the operating point of one kit device at one process
corner and one temperature, over a grid of length, drain-source voltage and
gate-source voltage. The sizing engine reads nothing else about the devices.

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

which writes ``build/tables/DEVICE-CORNER-TEMP.tsv``, such as
``nfet_01v8-ss-n40.tsv`` for ss at -40 C. A cold temperature is spelled with
``n``, as in the kit's own library names. ``make test`` builds the tables
before it runs the tests.

Each device, corner and temperature runs in its own ngspice process with one
thread, in its own run folder under ``build/tables/runs``. The step runs as
many at once as the machine has cores, or ``JOBS`` if you set it
(``make tables JOBS=4``). It prints a line as each table is written, and a
failed run fails the whole step after the others end, with the path of its
ngspice log.

The whole grid of 54 tables, 320 MB, took 67 s on this machine's 8 cores,
in the ``make tables`` run of 2026-12-21 for the commit that adds the
tables.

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

Each sweep holds one instance per length, all on the same gate and drain
sources, with source and bulk at 0 V. Every instance is one finger of
W = 5 um, written as xschem writes the kit's symbol, with the same area and
perimeter expressions as the project's netlists. A PMOS is swept with
negative gate and drain voltages, and its table holds magnitudes, so that it
reads like an NMOS table.

.. list-table::
   :header-rows: 1

   * - Device
     - Lengths (um)
     - VGS (V)
     - VDS (V)
   * - nfet_01v8, pfet_01v8, nfet_01v8_lvt
     - 0.15, 0.18, 0.25, 0.35, 0.5, 0.75, 1, 1.5, 2, 3, 4
     - 0 to 1.8 in 10 mV
     - 0.05 to 1.8 in 50 mV
   * - pfet_01v8_lvt
     - 0.35, 0.5, 0.75, 1, 1.5, 2, 3, 4
     - 0 to 1.8 in 10 mV
     - 0.05 to 1.8 in 50 mV
   * - nfet_g5v0d10v5, pfet_g5v0d10v5
     - 0.5, 0.6, 0.75, 1, 1.5, 2, 3, 4
     - 0 to 5 in 25 mV
     - 0.05 to 2.5 in 50 mV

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
adds them. ``cgd`` is the derivative of the gate charge with respect to the
drain and is negative, so the table subtracts it.

Above the columns, a table names its device, model, polarity, corner,
temperature, kit, width and the counts of its grid, and it ends with the
line ``# end``.

Looking up a point
------------------

``denimslope::tables::lookup`` reads a table and returns a dict of every
column at one point, with ``gm_gds`` added:

::

    denimslope::tables::lookup nfet_01v8 tt 27 -l 1 -vds 0.9 -gmid 15
    denimslope::tables::lookup pfet_g5v0d10v5 ss -40 -l 0.5 -vds 0.2 -vgs 1.25

You give ``-l`` and ``-vds`` and one of ``-vgs`` and ``-gmid``. ``-kit`` and
``-folder`` choose another kit or folder of tables.

Between grid points the look-up interpolates linearly. Along VGS it
interpolates log(ID/W), which is straight in weak inversion. Along L it
interpolates ID/W times L and gds/ID times L, which stay flat where ID and
gds scale as 1/L, and the other columns directly. At a gm/ID it takes, on
each neighbouring curve, the gate voltage on the falling side of the curve's
peak, so the weak-inversion rise at the bottom of the sweep is never used.

A point outside the grid is an error that names the axis, the value and the
grid's range. Nothing is clamped. A missing table, a garbled or cut-short
table, an unknown device or corner, a temperature without tables and a kit
that is not installed each fail with a message that names what is wrong.

Accuracy
--------

The table tests compare one point of each device at tt, ss_cold and ff_hot
with a separate ngspice operating point of the same device and bias, run by
``signoff sim`` on ``tests/cases/device_points.spice``. In the test run of
2026-12-21 for the commit that adds the tables, ID, gm, gds, Cgg and Cgd
agreed within 0.01%, and the tests hold them within 1%.

The same deck measures the terminal values by an ac run at 1 MHz. These
include the source and drain resistance, which the device's own values leave
out, so the table reads a little high. In that run the largest difference
was 2.7% on gm and gds of pfet_g5v0d10v5 at ff_hot, at VDS = 0.2 V where the
device is in triode, and the 1.8 V devices stayed within 1.4%. The tests
hold these within 3%.

Between grid points, a second deck, ``tests/cases/device_between.spice``,
puts each device at a point whose L, VDS and VGS all lie between grid
points, and the tests hold ID, gm and Cgg of the look-up within 5% of the
device at tt, by VGS and by gm/ID. In the same run the look-up by VGS stayed
within 3.7% on ID and gm and 0.3% on Cgg for all six devices. Two cases miss
and stay listed in the tests:

- nfet_01v8 at L = 0.2 um, between 0.18 and 0.25 um where the kit's model
  changes bins, read ID 15.7% low by VGS and 5.6% low by gm/ID.
- pfet_01v8 keeps gm/ID near 17.5 1/V from VGS = 0.86 V to 0.96 V at tt and
  27 C. Over that plateau a look-up by gm/ID hardly fixes VGS, and at
  L = 1.25 um it read ID 14% high. Look up such a device by VGS.

Near the peak of a curve gm/ID hardly changes with VGS, so there too a
look-up by gm/ID fixes VGS poorly and ID can read far off. Keep look-ups by
gm/ID well below the greatest gm/ID of the device, or look up by VGS.

gds is printed but not held. Between lengths it can read well off, 15% high
for nfet_01v8 at L = 0.6 um in that run, because gds changes across the
kit's bins. Where gain matters, choose a length on the grid.

Every row of every table keeps gm/ID below q/kT at its temperature, which a
test checks over every row. In the same run the greatest gm/ID of a table
lay at VGS = 0 V to 30 mV, deep in weak inversion, at 61% to 88% of q/kT.

What the tables leave out
-------------------------

- One finger width of 5 um. ID/W and the capacitances per width hold for
  other widths only as far as the narrow-width effects allow.
- No body bias. A device whose source sits above its bulk, such as the
  input pair of A1, is read at VSB = 0.
- No mismatch and no sf or fs corners.
