PG driver
=========

The cell ``pg_driver`` is the PG driver of the LDO half. It drives PG, the
gate of the pass device MP, from GATE, which the error amplifier's output
drives. A PMOS mirror pulls PG up with a fixed current and the NMOS MN pulls
it down, mirrored from the diode MDIODE at GATE. Every device is a 5 V device,
since PG and VIN reach them. The starting sizes come from the probes of the
guide LDO loop study, sections PG driver and The driver's bias.

Ports
-----

The ports stand in this order in the netlist and the layout.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Level
     - Use
   * - VIN
     - supply
     - 1.352 V to 2.1 V
     - the regulator's input node, the PMOS sources and their n-well
   * - VSS
     - ground
     - 0 V
     - common ground, the only substrate tie
   * - GATE
     - input
     - one VGS of MDIODE above VSS
     - gate of MN and the diode MDIODE, driven by the error amplifier's output
   * - PG
     - output
     - between VSS and VIN
     - gate of the pass device
   * - IBIAS
     - bias input
     - 5 uA into the pin
     - sunk by the diode MBIASN

Devices
-------

W is the total width over all fingers. The sizes are those that
``sizes/shuntldo.tcl`` gives now.

.. list-table::
   :header-rows: 1

   * - Device
     - Model
     - Drain
     - Gate
     - Source and body
     - W (um)
     - L (um)
     - nf
   * - MN
     - nfet_g5v0d10v5
     - PG
     - GATE
     - VSS
     - 20
     - 0.5
     - 2
   * - MDIODE
     - nfet_g5v0d10v5
     - GATE
     - GATE
     - VSS
     - 40
     - 0.5
     - 4
   * - MBIASN
     - nfet_g5v0d10v5
     - IBIAS
     - IBIAS
     - VSS
     - 20
     - 2
     - 4
   * - MBIASM
     - nfet_g5v0d10v5
     - pbias
     - IBIAS
     - VSS
     - 20
     - 2
     - 4
   * - MPDIODE
     - pfet_g5v0d10v5
     - pbias
     - pbias
     - VIN
     - 40
     - 1
     - 4
   * - MPULLUP
     - pfet_g5v0d10v5
     - PG
     - pbias
     - VIN
     - 60
     - 1
     - 6
   * - MPGATE
     - pfet_g5v0d10v5
     - GATE
     - pbias
     - VIN
     - 120
     - 1
     - 12

How it works
------------

The 5 uA bias current enters IBIAS into the diode MBIASN. MBIASM mirrors it
and draws it out of the PMOS diode MPDIODE, whose gate is pbias. MPULLUP and
MPGATE mirror MPDIODE by their widths, so MPULLUP pulls PG up with 7.5 uA and
MPGATE feeds 15 uA into the diode MDIODE at GATE. MN mirrors MDIODE at a
ratio of 20 to 40 and pulls PG down. These are the currents of the width
ratios at the present sizes, with every device in saturation.

The bias mirror must keep MBIASM in saturation at the low end of the
trimmed line, VIN 1.352 V at ss, -40 C, where MPDIODE's VSG is largest.
The PMOS mirrors are 10 um fingers at L = 1 um and the NMOS pair four
fingers of 5 um at L = 2 um, so that both run near weak inversion. In an
operating point of the LDO half there, on the schematic, MPDIODE's VSG is
1.21 V and leaves MBIASM 145 mV against its VDSAT of 74 mV, and the IBIAS
pin sits 387 mV under VIN for the bias cell that will feed it. The first
sizes, 5 um at L = 2 um for the PMOS diode, needed 1.30 V and left MBIASM
54 mV, so that MPULLUP gave 3.8 of its 7.5 uA. Bench ldo_loadreg prints
every device's current at no load and full load, and row
ldo_half_driver_bias holds each bias current within 20% of the value above
at both ends of the line. The guide "LDO loop study", section "The
driver's bias", gives the variants and the figures.

The error amplifier's output moves GATE, and with it the current of MN
against the fixed pull-up of MPULLUP. PG rises where MN carries less than
MPULLUP and falls where it carries more. With MPGATE's 15 uA alone in
MDIODE, MN carries the 7.5 uA of MPULLUP, so PG holds between the rails with
the error amplifier's output current near zero. The PMOS mirrors then draw
27.5 uA from VIN besides the 5 uA of IBIAS.

GATE is a diode node and does not integrate, and PG, between a current
source and MN, is the LDO loop's one integrating node. At DC MN carries
MPULLUP's current at every load, so the loop keeps its gain where PG must
fall to about 0.09 V, with MN in weak inversion. The guide "LDO loop study",
section "PG driver", gives the reasons and the figures.

You place the cell in a deck as a subcircuit with its ports in order and
feed IBIAS from VIN, as the benches do, for example

.. code-block:: text

   Ibias vin ibias 5u
   xdriver vin 0 gate pg ibias pg_driver

Building it
-----------

You build the netlist and the layout from the sizes with

.. code-block:: sh

   make schematic
   make layout

``make schematic`` writes W, L and nf from ``sizes/shuntldo.tcl`` into
``xschem/pg_driver.sch`` and netlists it into
``build/netlist/pg_driver.spice``, as it does for error_amp. You change a size
in the sizes file and never in the schematic, since a test fails when the
committed schematic differs from what the writer writes.

``make layout`` runs ``layout/pg_driver.tcl`` in Magic after the error
amplifier's generator. It draws every device with the kit's generators from
the same sizes, in the two rows and the channel that error_amp uses. The
NMOS devices stand in a 5 V p+ ring on VSS at the bottom. The PMOS devices
stand in an n-well with a 5 V n+ ring on VIN at the top. Between them runs a
channel of metal2 tracks, which every terminal reaches through a metal3 stub.
The generator writes ``build/mag/pg_driver.mag`` and
``build/gds/pg_driver.gds``. Sizes that it cannot draw stop it with a message
that names the device, and leave no layout of the cell.

Sign-off state
--------------

You check the layout with

.. code-block:: sh

   signoff run signoff/shuntldo.toml --only drc,lvs,pex -v

and write the extracted netlist alone, in seconds, with

.. code-block:: sh

   signoff extract signoff/shuntldo.toml pg_driver

which writes ``build/extracted/pg_driver.spice``.

These results come from ``signoff run signoff/shuntldo.toml``, the run of
2026-12-22 on this machine for the commit that sizes the driver's bias for
the low end of the line.

.. list-table::
   :header-rows: 1

   * - Check
     - Result
     - State
   * - drc
     - no violation in KLayout's deck and Magic's full rules
     - pass
   * - lvs
     - 7 devices and 5 ports match, ports in the configuration's order
     - pass
   * - pex
     - 174.7 fF of wiring capacitance, no wire resistance
     - pass

The drawn layers span 33.93 um by 32.70 um, and lvs gives the cell an area
of 1116.8 um2.

What is not done
----------------

The benches of the LDO half place the cell, and their rows judge it after
extraction with the error amplifier, as the guide "LDO loop study"
describes. Bench ea_driver measures it with A1 alone, its transconductance
into PG, that path's lag at 30 MHz and PG's low level, as the guide "Error
amplifier A1" describes. No bench measures the driver without A1. Its
bias still comes from an ideal 5 uA source in every bench, until the bias
cell exists. drc runs no antenna and no density rules on it, as on every
cell of the project.
