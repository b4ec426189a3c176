# pg_driver layout generator

# Run from the project root as
#   magic -dnull -noconsole -rcfile .magicrc layout/pg_driver.tcl
# It reads the pg_driver dict of sizes/shuntldo.tcl and draws the two rows
# and the channel of denimslope::layout::rows into build/mag/pg_driver.mag
# and build/gds/pg_driver.gds.
#
# Every device is a 5 V device. The NMOS devices stand inside a 5 V p+ ring
# on VSS and the PMOS devices inside an n-well with a 5 V n+ ring on VIN.
# Both rings carry their nets, so the source stubs end at the rings and
# one stub of each net goes on to the track of its port.

package require denimslope

namespace eval pg_driver {
    # Name the terminals of each device, as in the schematic
    variable terminals {
        MBIASN  {d IBIAS g IBIAS s VSS}
        MBIASM  {d pbias g IBIAS s VSS}
        MDIODE  {d GATE  g GATE  s VSS}
        MN      {d PG    g GATE  s VSS}
        MPDIODE {d pbias g pbias s VIN}
        MPGATE  {d GATE  g pbias s VIN}
        MPULLUP {d PG    g pbias s VIN}
    }

    # Group the devices, each group in its own ring, left to right
    variable groups {
        nmos {row n net VSS carries 1 devices {MBIASN MBIASM MDIODE MN}}
        pmos {row p net VIN carries 1 devices {MPDIODE MPGATE MPULLUP}}
    }

    # Give the supply and output nets two columns and wide tracks
    variable wide_nets {VIN VSS PG}

    # Name the ports in their order
    variable ports {VIN VSS GATE PG IBIAS}
}

# Build, and leave no part of the layout when that fails
set plan [dict create terminals $pg_driver::terminals groups $pg_driver::groups \
    wide_nets $pg_driver::wide_nets ports $pg_driver::ports]
if {![denimslope::layout::rows::build_or_remove pg_driver $plan]} {
    exit 1
}
quit -noprompt
