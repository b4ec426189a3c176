# error_amp layout generator

# Run from the project root as
#   magic -dnull -noconsole -rcfile .magicrc layout/error_amp.tcl
# It reads the error_amp dict of sizes/shuntldo.tcl and draws the two rows
# and the channel of denimslope::layout::rows into build/mag/error_amp.mag
# and build/gds/error_amp.gds.
#
# The NMOS devices stand inside a p+ ring, with the 5 V cascode MCASN in its
# own ring at the right. The PMOS devices stand inside an n-well with an n+
# ring, with MCASP in its own n-well at the right. The VSS and VIN rings
# carry their nets, so most source stubs end at the ring and leave the
# channel free.

package require denimslope

namespace eval error_amp {
    # Name the terminals of each device, as in the schematic
    variable terminals {
        MBIAS      {d IBIAS     g IBIAS  s VSS}
        MTAIL      {d tail      g IBIAS  s VSS}
        MSINK      {d casp      g IBIAS  s VSS}
        MFB        {d load1     g FB     s tail}
        MREF       {d load2     g VREF   s tail}
        MNDIODE    {d mirror    g mirror s VSS}
        MPULLDOWN  {d pulldown  g mirror s VSS}
        MCASN      {d PG        g VIN    s pulldown}
        MSTACK1    {d stack     g stack  s VIN}
        MSTACK2    {d casp      g casp   s stack}
        MLOAD1     {d load1     g load1  s VIN}
        MLOAD2     {d load2     g load2  s VIN}
        MMIRROR    {d mirrorcas g load2  s VIN}
        MCASMIRROR {d mirror    g casp   s mirrorcas}
        MPULLUP    {d pullup    g load1  s VIN}
        MCASP      {d PG        g casp   s pullup}
    }

    # Group the devices, each group in its own ring, left to right
    #
    # The input pair MFB and MREF shares a centroid with a dummy at each
    # end. MCASP sits over the drain of MCASN, so that PG runs straight
    # between them.
    variable groups {
        nmos      {row n net VSS    carries 1 devices {MBIAS MSINK MTAIL {pair MFB MREF} MNDIODE MPULLDOWN}}
        cascode_n {row n net VSS    carries 1 devices {MCASN}}
        pmos      {row p net VIN    carries 1 devices {
            MSTACK1 MSTACK2 MLOAD1 MLOAD2 MMIRROR MCASMIRROR MPULLUP}}
        cascode_p {row p net pullup carries 0 devices {MCASP} align PG}
    }

    # Give the supply and output nets two columns and wide tracks
    variable wide_nets {VIN VSS PG}

    # Name the ports in their order
    variable ports {VIN VSS VREF FB PG IBIAS}
}

# Build, and leave no part of the layout when that fails
set plan [dict create terminals $error_amp::terminals groups $error_amp::groups \
    wide_nets $error_amp::wide_nets ports $error_amp::ports]
if {![denimslope::layout::rows::build_or_remove error_amp $plan]} {
    exit 1
}
quit -noprompt
