Design review
=============

The Shunt-LDO regulator holds VIN on the line Vin = Vofs + Reff * Iin with its
shunt loop and regulates VOUT at 1.2 V with its LDO loop, as section "The
regulator" of "Shunt-LDO and the denim-slope sizing tool" describes. "Design
review of the Shunt-LDO plan" lists eleven faults in that plan, keyed DR1 to
DR11, and the architecture now carries the fix for each. The table below gives
you, for each key, the failing case with its numbers, the fix, the test or run
that covers it, and how far that coverage exists in this repository.

This repository holds the project skeleton and the error amplifier A1 (cell
error_amp). A1 is an xschem schematic with a Magic layout that
layout/error_amp.tcl builds. Its benches measure DC gain, crossover and phase
margin driving 5.3 pF in unity feedback, input-referred noise from 100 Hz to
100 kHz, input offset over 40 fixed-seed mismatch samples, the PG low level at
ss, -40 C, VIN = 1.36 V, and supply current. ``signoff run
signoff/shuntldo.toml`` judges them after extraction at tt, ss_cold and ff_hot.
CI (.ci/run) prints its run time and core count.

Every other test or run comes with a later part, which the State column names.
Sections "Verification" and "Sign-off" of "Shunt-LDO and the denim-slope sizing
tool" describe them.

.. list-table:: Faults of the Shunt-LDO plan and their coverage
   :header-rows: 1
   :widths: 5 8 30 27 18 22

   * - Key
     - Severity
     - Failing case
     - Fix
     - Covered by
     - State
   * - DR1
     - critical
     - An R4 trim switch between TAP (0.75 V) and VIN (1.36 V at 10 mA) gets
       under 0.65 V of gate drive. A 100 um switch reads 2.6 GOhm at ss,
       -40 C. Untrimmed Reff is 45.5 Ohm at ss and 34.1 Ohm at ff.
     - Trim k instead. TRIM[4:0] switches gates of unit fingers of the sink
       mirror, so no switch carries DC current and R4, R5 and b stay fixed.
     - slope at ss_cold and ff_hot, Iin of 10 and 20 mA, every code
     - Not yet. The slope bench comes with the regulator benches.
   * - DR2
     - critical
     - signoff drops a deck's own copy of the cell, and FB and TAP are inner
       nets. No deck can place a Tian probe, so pm_ldo, pm_shunt and
       wzs_error_pct cannot be measured.
     - loopgain and shuntloop are command benches that copy $SIGNOFF_NETLIST,
       move the gates on FB (and FB__*) or TAP to a new net and insert the
       probe. FB, TAP, PG, SG and CS are top-cell labels.
     - Split-loop phase margin within 2 degrees of a loop broken with large L
       and C, on schematic and extracted netlist. A netlist without FB must
       fail.
     - Not yet. The schematic check comes with the regulator benches, the
       extracted one with the regulator layout.
   * - DR3
     - major
     - Reff = R4/k follows R4 after the 27 C trim. res_high_po moves +6.1% at
       125 C and -2.8% at -40 C, so Reff reaches 45 Ohm at tt_hot.
       res_xhigh_po reads flat in ngspice and would hide about -22%.
     - R4 and R5 are res_high_po and the engine refuses res_xhigh_po and
       res_generic_po. The 27 C target is 39.35 Ohm. Steps are 1.5% or less
       over about -24% to +24%, with the upward range under 28%.
     - slope at tt_hot, ss_cold and ff_hot with the 27 C code held, and
       reff_mc. An engine test refuses res_xhigh_po for R4.
     - Not yet. The engine test comes with the sizing engine. slope and
       reff_mc come with the regulator benches.
   * - DR4
     - major
     - A trim search with alterparam and reset runs at the corner temperature
       (24.73 kOhm at 125 C, 23.31 kOhm at temp=27, 24.73 kOhm after reset).
       reff then passes falsely at every hot and cold corner.
     - Search with ``option temp=27`` and ``alter`` on the TRIM sources, no
       reset, then restore the corner temperature. The bench prints its search
       temperature and fails unless it reads 27.
     - A one-resistor deck at 125 C whose search must return the 27 C code,
       and a variant with reset that must fail
     - Not yet. The trim search and its test come with the regulator benches.
   * - DR5
     - major
     - The sense current acts across R4 parallel R5 = b R4, not R4. The plan
       gives R0 = 53 Ohm and zeta 30 to 40% high. Dropping C_L C_c from
       1/omega0^2 adds 9 to 16% with C_A of 1 to 2 pF.
     - R_A' = R_A parallel k/(gm1 gm_s b R4). The engine takes omega0, zeta
       and z1 from the full denominator and prints the slides' form beside it.
     - sympy derivation of Vin/Iin against the engine at C_in of 1 nF, 10 nF,
       100 nF and 1 uF. shuntloop fit at tt, Iin 20 mA.
     - Not yet. The sympy test comes with the sizing engine, the shuntloop fit
       with the regulator benches.
   * - DR6
     - major
     - Equation 2.1 reads at best 0.82 of omega_n and 0.55 where omega_n meets
       the output pole. At 100 pF, 8 mA, ss, -40 C, f_p is 29.6 MHz and
       equation 2.1 is 45% low.
     - Equation 2.1 stays the placement and prediction, with omega_n printed
       beside it. f_n is kept at 2.5 f_p or more where the phase margin
       allows. Misses over 25% are listed.
     - sympy check of equation 2.1 against omega_n. loopgain at 100 pF and
       full load.
     - Not yet. The sympy check comes with the sizing engine, loopgain with the
       regulator benches.
   * - DR7
     - major
     - A 10 MHz crossover lags the 100 ns ramp by about 16 ns and droops 158 to
       398 mV for the 1 to 10 mA step at 100 pF. About 30 MHz is needed.
     - Crossover of 30 MHz or more at 100 pF, with 1.3 to 3.8 mS at PG for a
       pole near 60 MHz. The quiescent budget becomes 0.8 mA.
     - loadstep at 100 pF at ss_cold and ff_hot, Iin 12 mA, with the loopgain
       crossover at the same points
     - A1's own row, crossover driving 5.3 pF, exists now. A1 drives PG with
       a transconductance of 1.3 to 2.1 mS and no separate buffer (the
       error amplifier's guide says why). loadstep and loopgain come with the
       regulator benches.
   * - DR8
     - major
     - At ss, -40 C, Iin 10 mA, 8 mA load, trim one step low, VIN is
       1.358 V. MP carries 1.08 mA per 1000 um at PG = 100 mV, so 4000 to
       5000 um leaves A1's buffer at its floor and load_regulation fails.
     - Size MP at the lowest VIN the budgets allow with PG at 100 mV or more.
       That is about 7.5 mm at L = 0.5 um, gate about 5.3 pF.
     - loadreg at ss_cold, Iin 10 mA, trim one step low, printing PG
     - A1's own row, the PG low level at ss, -40 C, VIN = 1.36 V, exists now
       and is met. A1 keeps 41 dB only with PG near 0.5 V at VIN = 1.4 V, so
       the sizing engine must weigh MP's width against A1's gain. loadreg
       comes with the regulator benches.
   * - DR9
     - major
     - Iin 20 mA, ss, -40 C, C_L 300 nF, C_in 1 nF, no load. A2 saturates
       with SG at VSS, and SG needs 45 to 68 ns to reach MN's threshold
       against Reff C_in = 40 ns. VIN falls back by 16 to 87 mV against 1 mV.
     - Hold SG's low level near MN's threshold so that A2 never saturates. The
       engine checks that SG recovers within Reff C_in,min.
     - startup at ss_cold, Iin 20 mA, C_in 1 nF, C_L 300 nF, no load
     - Not yet. The recovery check comes with the sizing engine, startup with
       the regulator benches.
   * - DR10
     - major
     - Seven corners of extracted transients cost 350 to 900 core-minutes,
       59 to 140 minutes on 8 cores. CI must end within 60 minutes.
     - CI signs off at tt, ss_cold and ff_hot. ``make characterise`` runs all
       seven corners at every release. One extracted start-up is timed once a
       layout exists.
     - A timed CI run, and the characterise run at release
     - CI signs off A1 at the three corners now, and .ci/run prints its time
       and core count. ``make characterise`` runs A1's rows at all seven
       corners now. The regulator's benches join it with the regulator
       benches, the timed start-up with the regulator layout.
   * - DR11
     - minor
     - A 14 uVrms budget for a 40 um2 nfet_01v8 pair leaves the output far
       under 150 uVrms, so the input_pair_quarter fault would pass.
     - Size the A1 pair for the noise row at 75% of its limit unless offset
       binds. If it binds, list the fault as a miss. Noise is never raised.
     - noise at tt with the input_pair_quarter patch
     - A1's input-referred noise row exists now. The starting pair is sized
       by offset, which binds: it gives 35 to 42 uVrms against the target of
       84, so input_pair_quarter may stay a miss. The pair sizing comes with
       the sizing engine, the noise bench and fault with the regulator
       benches.
