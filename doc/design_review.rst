Design review
=============

The Shunt-LDO regulator holds VIN on the line Vin = Vofs + Reff * Iin with its
shunt loop and regulates VOUT at 1.2 V with its LDO loop, as section "The
regulator" of "Shunt-LDO and the denim-slope sizing tool" describes. "Design
review of the Shunt-LDO plan" lists faults in that plan in five rounds,
keyed DR1 to DR33, and the architecture now carries the fix for each. The
tables below give you, for each key, the failing case with its numbers, the
fix, the test or run that covers it, and how far that coverage exists in this
repository. The last table holds the cases of "Cases from a second review of
the plan".

This repository holds the project skeleton, the error amplifier A1 (cell
error_amp) and the PG driver (cell pg_driver). Each is an xschem schematic
with a Magic layout that its generator in layout/ builds. A1's benches
measure input-referred noise from 100 Hz to 100 kHz, input offset over 40
fixed-seed mismatch samples and supply current, and with the driver its
transconductance into GATE, its current there, the lag to PG at 30 MHz
and PG's low level at VIN 1.352 V. Four benches close A1 and the driver
around the pass device, the divider, the slow-rolloff network and a
minimum pass current with VIN held by a source (the LDO half), and measure
its loop gain, load regulation with the driver's currents, load step and
settling. ``signoff run
signoff/shuntldo.toml`` judges them all after extraction at tt, ss_cold and
ff_hot.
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
     - In part. A1 drives the PG driver's GATE, and row ea_gate_gm holds
       its transconductance there to DR7's 1.3 to 3.8 mS: 1.27 to 1.77 mS
       at the CI corners, missed at ff_hot (DR30). Row ldo_half_crossover
       holds the LDO half's crossover at 100 pF and 1 mA to 30 MHz and
       misses with 7.3 to 18.9 MHz (DR14). loadstep and loopgain come with
       the regulator benches.
   * - DR8
     - major
     - At ss, -40 C, Iin 10 mA, 8 mA load, trim one step low, VIN is
       1.358 V. MP carries 1.08 mA per 1000 um at PG = 100 mV, so 4000 to
       5000 um leaves A1's buffer at its floor and load_regulation fails.
     - Size MP at the lowest VIN the budgets allow with PG at 100 mV or more.
       That is about 7.5 mm at L = 0.5 um, gate about 5.3 pF.
     - loadreg at ss_cold, Iin 10 mA, trim one step low, printing PG
     - In part. Row ea_driver_pg_low holds the PG driver's low level with
       A1 at ss, -40 C, VIN 1.352 V to 100 mV and gives 16.6 mV after
       extraction. The LDO half's ldo_loadreg holds 8 mA there with PG at
       0.089 V and 7.66 mV of load regulation. loadreg with the trim one
       step low comes with the regulator benches.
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

The second round reviewed the LDO loop with A1 as built, and the third the
LDO with its PG driver, minimum current and transient path. Their fixes
replace the LDO parts of DR7 and DR8.

.. list-table:: Faults of the LDO loop and their coverage
   :header-rows: 1
   :widths: 5 8 30 27 18 22

   * - Key
     - Severity
     - Failing case
     - Fix
     - Covered by
     - State
   * - DR12
     - critical
     - ss, -40 C, Iin 10 mA, loads 0 to 8 mA on the trimmed line put VIN at
       1.352 V and PG at 0.094 V for 8 mA, where A1's pull-down is in
       triode. VOUT moves 29.5 mV against the 10 mV row.
     - A1 keeps its gain over PG's whole path. The LDO half does it with
       the PG driver, which takes PG's swing off A1's output, so load
       regulation is 4/3 of the change of A1's current into GATE over its
       transconductance there. The engine evaluates that sum at the trimmed
       ss_cold line.
     - LDO half at ss_cold, VIN 1.352 V, loads 0 to 8 mA, printing PG, and
       loadreg at the same point
     - Confirmed by ldo_loadreg of the first LDO half: 28.3 mV after
       extraction at ss_cold, 1.352 V, PG 0.094 V at 8 mA. Fixed on the LDO
       half by the PG driver (cell pg_driver) and the minimum pass current:
       ldo_loadreg (row ldo_half_load_regulation) gives 7.66 mV at ss_cold,
       1.352 V after extraction with PG at 0.089 V, and at most 4.25 mV at
       the other CI corners, with the driver's bias of DR29. A1's current
       into GATE rises by 10.2 uA there, and 4/3 of it over ea_gate_gm's
       1.774 mS is 7.67 mV, which tests/test_ldo_half.py holds on the
       schematic. The engine's sum comes with the sizing engine, and the
       regulator's loadreg with the regulator benches. The guide "LDO loop
       study", section "What sets load regulation", has the figures.
   * - DR13
     - critical
     - With PG as A1's high-impedance node the loop has two low poles, and
       the compensation path's gain follows gm1 of MP, about 700 times over
       the loads. A small-signal sweep found at best 25 degrees.
     - The LDO loop study compares a low-impedance PG driver, a sense path
       whose gain does not follow gm1, and a minimum current through MP.
     - LDO loop bench at C_L 100 pF and 300 nF, loads 0, 1, 8 and 15 mA, at
       ss_cold and ff_hot
     - Confirmed by ldo_loop of the first LDO half: 27.2 degrees at worst
       after extraction, at 100 pF and no load. With the PG driver, 200 uA
       through MP at no load, Rs of 0.5 kOhm and Cs of 5.5 pF, ldo_loop (row
       ldo_half_pm) gives 48.6 degrees at worst after extraction (ff_hot,
       1.835 V, 100 pF, no load) and 49.0 degrees in the notch at 300 nF
       and 8.07 mA, with the driver's bias of DR29. The guide "LDO loop
       study", section "PG driver", has the figures.
   * - DR14
     - critical
     - ff, 125 C, C_L 100 pF, Iin 12 mA, 1 to 10 mA in 100 ns. Designs with
       45 degrees cross at 9.9 MHz or less and droop about 233 mV.
     - Crossover of 30 MHz or more at 1 mA of load with 45 degrees there.
       A1's gm into PG holds at ff_hot.
     - loadstep at ff_hot, 100 pF, Iin 12 mA, at C_in of 1 nF and 1 uF
     - Confirmed. The first LDO half crossed at 19.0 and 21.0 MHz at ff_hot,
       1 mA and 100 pF. With the PG driver, row ldo_half_crossover reads
       the highest crossing there: 7.34 to 18.9 MHz at the CI corners after
       extraction, since the driver passes PG a third of A1's
       transconductance, and row ea_gate_gm misses at ff_hot with 1.27 mS.
       ldo_step (row ldo_half_load_step) misses by 489 to 531 mV at every
       100 pF point. All three are pending, and the transient path must
       carry the step (DR17). The regulator's loadstep comes with the
       regulator benches.
   * - DR15
     - major
     - At 100 pF the FB pole 1/((Cs + C_A1) Rx) falls within a factor of two
       of the zeros, which neither equation 2.1 nor omega_n contains.
     - The engine's loop model and its sympy test include the FB pole and
       the CS node. The study weighs injecting at a low-impedance node of A1.
     - loopgain at 100 pF, and an AC fit with a pole term
     - ldo_loop confirms it: at tt, 100 pF, 1 mA the FB pole sits at
       2.68 MHz, 2.9 times below the zeros, from a fit made outside the
       repository. The engine's model and the AC fit come with the sizing
       engine and loopgain.
   * - DR16
     - major
     - At 300 nF the zeros' damping is near 0.004. A sweep of 100 points a
       decade steps over the notch, and an unresolved notch turns the
       unwrapped phase by 360 degrees.
     - Refine every sign change of the magnitude minus 1, sweep densely
       around each omega_n, and take 180 minus the magnitude of the wrapped
       phase.
     - A synthetic loop with damping 0.004 and a notch to 0.5, and a notch
       the coarse sweep misses
     - Covered by tests/test_crossings.py, and used by ldo_loop. The least
       damping found on the LDO half is 0.008, and the coarse sweep showed
       every crossing there. The wrapped phase hid a loop whose phase passes
       -180 degrees above unity, so the finder now also counts the
       crossings of the negative real axis left of -1 and reads each margin
       with that count, with synthetic loops for it in the same tests. The
       guide "LDO loop study" has the figures.
   * - DR17
     - critical
     - No passive setting of the LDO half holds both the 100 pF step and the
       margin. A PG driver brought load regulation to 3.0 to 5.7 mV but
       oscillated in the 300 nF step.
     - A transient path for large, fast excursions of VOUT, a minimum
       current of about 100 uA through MP, and a PG driver made to settle
       first.
     - ldo_step at 100 pF and ldo_loop at every C_L and load, at the three
       corners, with the transient path in place
     - In part. The minimum current, 200 uA sunk from VOUT by a 5 V
       mirror, and the PG driver are in place and settle: ldo_loop holds
       48.6 degrees at worst after extraction at the CI corners, ldo_step
       at 300 nF gives 39.4 mV at worst with VOUT's span over each hold's
       last quarter at most 53.3 uV, and ldo_settle enters 1 mV within
       138 us at the least-margin points (DR32). The 100 pF step droops
       521 to 531 mV (row ldo_half_load_step, pending) until the transient
       path comes.
   * - DR18
     - critical
     - Edge detectors that met the 100 pF step left about 125 uA on PG at
       rest, and load regulation at ss_cold went to 88 mV. The PG driver
       oscillated near 60 MHz at a constant 1 mA load with 300 nF.
     - The transient path leaves no static current on PG. The driver's
       oscillation is found and cured first, and every loop bench point gets
       a constant-load transient.
     - ldo_loadreg with the path at ss_cold, a constant-load transient at
       every ldo_loop point, and mismatch samples of the path's offset
     - The driver's oscillation is found:
       benches/probes/pg_mirror_driver.spice shows its loop gain passing
       -180 degrees at 34 to 64 MHz with 16 to 18 dB and crossing unity near
       -255 degrees, which the probe's wrapped phase read as about 77
       degrees. The chosen driver keeps PG the only integrating node and
       settles (DR17). The path and its runs come with the transient path.
   * - DR19
     - critical
     - Detectors controlled by V(VIN) - V(VOUT) switch off when VIN sags
       140 mV in a step at C_in 1 nF, and fire when VIN climbs 0.37 V at the
       start-up hand-off.
     - The transient path senses VOUT against a bias referred to VSS or
       VREF, never against VIN.
     - LDO half steps of VIN at constant load, loadstep at C_in 1 nF, and
       startup at ss_cold, Iin 20 mA, C_in 1 nF, C_L 300 nF
     - Not yet. It comes with the transient path.
   * - DR20
     - critical
     - With a diode-connected replica in the PG driver, a net static
       pull-down on PG above about 3 uA runs VOUT up to VIN at no load.
       Mismatch of 125 uA rest currents exceeds it in about 46% of samples.
     - No net static pull-down on PG above (I_min + I_div) Wd/WMP at any
       corner or sample.
     - LDO half at no load, ss_cold and ff_hot, 40 mismatch samples,
       printing VOUT and the driver current
     - Does not arise with the chosen driver, which holds no replica of MP
       and puts no static pull-down on PG besides MN, whose DC current is
       MPULLUP's at every load. ``signoff sim signoff/shuntldo.toml
       ldo_loadreg --schematic --corner ss_cold,ff_hot --samples 40 --at
       vin=1.352``, the run of 2026-12-22 with the driver's bias of DR29,
       gave VOUT at no load from 1.1863 to 1.2047 V at ss_cold and 1.2027
       to 1.2207 V at ff_hot, the driver's supply current from 22.4 to
       26.7 uA and 25.8 to 29.0 uA, and load regulation of at most
       8.97 mV. The rule binds the transient path when it comes.
   * - DR21
     - major
     - Iin 17 mA, 15 mA of load. A1, the minimum sink, MC and the driver
       diode take 820 uA before A2 and the bias, over the 0.8 mA budget.
     - Budget MC, the driver and the sink as functions of the pass current,
       and hold the shunt current at Iin 17 mA with 15 mA of load to 1.2 mA
       or more with a row of the project's own.
     - quiescent and loadreg at Iin 17 mA, 15 mA of load, ss_cold and
       ff_hot, printing I(MN)
     - In part. The chosen driver follows no pass current, and ldo_loadreg
       prints the LDO half's own current, 569 to 589 uA at 15 mA of load
       after extraction at the CI corners, A1, the driver, the 200 uA
       minimum current, the divider and MC at Ipass/150 together. The guide
       "LDO loop study", section "PG driver", gives the budget as a function
       of the pass current. The shunt current at Iin 17 mA comes with the
       regulator's quiescent bench.
   * - DR22
     - major
     - MF is a diode that carries only MC's current, so Ro is rds2 ||
       (Rs + 1/gm_MF), and the fitted zero lies at 0.17 to 0.47 of
       equation 2.1 at light load.
     - Equation 2.1, omega_n and their sympy tests take Ro = rds2 ||
       (Rs + 1/gm_MF), or MF gets a fixed bias.
     - loopgain wzs_error_pct at tt, loads 0 and 1 mA, and the impedance at
       CS by AC
     - Not yet. It comes with the sizing engine and loopgain.

The fourth round, "Fourth round: the input side, A2 and the shunt loop",
read the input side, the shunt amplifier A2 and the input-side benches
with the kit's mismatch coefficients, and a second-method check of the LDO
half's loop bench added DR28.

.. list-table:: Faults of the input side, A2 and the shunt loop and their coverage
   :header-rows: 1
   :widths: 5 8 30 27 18 22

   * - Key
     - Severity
     - Failing case
     - Fix
     - Covered by
     - State
   * - DR23
     - critical
     - ss, -40 C, Iin 10 mA, 8 mA of load. A 1:1000 pass replica of 7.5 um
       by 0.5 um has 6.2 mV of threshold sigma, which moves the line by
       26 mV sigma at a fixed load, where the slope trim never sees it. At
       -1 sigma VIN is 1.326 V and PG near 0.07 V, and load_regulation
       fails in about one part in six.
     - Size the pass replica at about 1:125 to 1:150 and divide its current
       down in 1.8 V mirrors. The engine takes the line offset's sigma from
       the kit's coefficients and sizes MP at the lowest VIN less three sigma
       of it. At 1:150 the sigma is 13.1 mV, so the offset may need a 27 C
       trim.
     - loadreg at ss_cold, Iin 10 mA, loads 0 to 8 mA, 40 mismatch samples,
       printing VIN and PG, and slope's vofs_offset_mv at 8 mA over 40
       samples
     - Not yet. It comes with the sizing engine and the regulator benches.
       The mismatch coefficients that the engine reads are built beside
       the device tables (Device tables guide, Mismatch). In the run of
       2026-12-22 their A_VT of pfet_g5v0d10v5 gave 6.27 mV of threshold
       sigma for the 7.5 by 0.5 um replica.
   * - DR24
     - major
     - reff_mc at ss_cold and ff_hot, loads 0 and 8 mA. A 1 to 1.5 um MN
       replica has 9.5 to 11.6 mV of threshold sigma, which tilts the slope
       by 4.7% sigma at no load and 8.1% at 8 mA, and the worst of 40
       samples lands about 12% from 40 Ohm. Steps of 1.5% over -24% to +24%
       need about 42 codes, more than five bits give.
     - Build the MN replica at about 1:125 and divide its current down. The
       engine sets the trim range from the res spread and three sigma of the
       sense errors, and the bit count from range and step, six bits for
       plus or minus 24%.
     - slope at ss_cold and ff_hot, loads 0 and 8 mA, 40 samples, printing
       each sample's code and both slopes
     - Not yet. It comes with the sizing engine and the regulator benches.
       In the run of 2026-12-22 the A_VT of nfet_g5v0d10v5 beside the
       device tables gave 12.0 to 9.8 mV of threshold sigma for 1 to 1.5 um
       replicas at L = 0.5 um.
   * - DR25
     - major
     - pm_shunt at Iin 20 mA, no load, ss_cold, every C_in. The sense path's
       local loop carries the shunt loop above a few MHz and crosses at
       f_cs = b gm1 gm_s Reff / (2 pi C_SG). 2.8 MHz at the 1.2 mA floor
       puts it near 26 MHz at 19 mA, where the poles of TAP, the mirror
       inputs and the divider take 40 to 55 degrees. The shunt model holds
       none of them.
     - The shunt model and its sympy test hold the poles of TAP, the sink
       and turnaround mirror inputs and A2's mirror. f_cs stays under a
       third of the lowest of them at the largest shunt current, and at
       2.8 MHz or more at the floor.
     - shuntloop at ss_cold and ff_hot, Iin 20 mA with no load and 10 mA
       with 8 mA, C_in 1 nF and 1 uF, and a constant-Iin transient at 20 mA
       with no ringing on SG
     - Not yet. It comes with the sizing engine and the regulator benches.
   * - DR26
     - major
     - zeta_prediction at C_in 100 nF and 1 uF. With R_A' of 1 to 4 kOhm the
       denominator's upper root lies 6%, 0.7% and 0.07% from z1 for zeta of
       about 2, 6 and 20. Vin/Iin is then Reff/(1 + s Reff C_in), and a fit
       returns its starting value or an arbitrary number.
     - Fit Vin/Iin and I(MN)/Iin of the same sweep together, since the
       second has the same denominator and no z1. The fit fails when refits
       from 0.5 and 2 times the engine's zeta differ by more than 5%.
     - A synthetic transfer with a 0.1% pole and zero pair fitted from
       Vin/Iin alone, which must fail, and shuntloop at tt, Iin 20 mA, no
       load, C_in 10 nF, 100 nF and 1 uF from both starting values
     - Not yet. It comes with the regulator benches.
   * - DR27
     - major
     - startup at ss_cold, Iin 20 mA, C_in 1 nF, C_L 300 nF, no load. When
       MP cuts back VIN is 0.37 V under the line, and 20 mA into 1 nF closes
       that gap in 18 ns. The linear lag of Reff C_in,min = 40 ns that DR9's
       check assumes gives zeta 0.5, a peak about 0.29 V over the line, near
       2.02 V, and a fall back by as much.
     - MN reaches 90% of Iin - Ipass within the gap time, about 15 to 18 ns,
       and the remaining lag is under Reff C_in,min / 4.5, about 9 ns. A2
       gets a slew boost on SG that draws current only while TAP is far from
       VOFS.
     - startup at ss_cold and tt, Iin 10 and 20 mA, C_in 1 nF, C_L 300 nF,
       no load, printing vin_peak_v, vin_dip_mv and the time from TAP
       crossing VOFS to I(MN) at 90%
     - Not yet. It comes with the sizing engine, A2 and the regulator
       benches.
   * - DR28
     - major
     - ldo_loop on the LDO half at tt and ff_hot, VIN 1.835 V. A probe with
       a 1 GH and 1 F loop break and a dense AC sweep agreed with the bench
       at its grid points to 0.001 degree, but found margins up to 8 degrees
       lower between the five C_L and three loads, where the double zero's
       notch crosses unity. The present worst point still binds, but once
       the minimum pass current lifts it the grid cannot see the notch.
     - The loop benches refine in C_L and load around the least grid points
       until the margin stops falling, and take the least margin over that
       search.
     - A synthetic margin surface whose least value lies between grid
       points, which the search must find, and ldo_loop at tt and ff_hot
       compared with a dense grid
     - Built. ldo_loop searches C_L and load around every local least of a
       grid of 15 C_L and 11 or 12 loads, and tests/test_range_search.py
       holds the search to synthetic surfaces. At tt, 1.835 V the notch
       reads 36.9 degrees against 45.0 on the old grid, and at ff_hot the
       worst moves from 32.9 to 30.7 degrees. A dense grid of 667 points
       at tt and ff_hot read 0.04 and 0.07 degree above the search. Row
       ldo_half_pm stays pending. The guide "LDO loop study" has the
       figures.

The fifth round, "Round 5: the LDO half as built with the PG driver", read
the landed LDO half with a second-method check on its extracted netlists
and gives no severities. Its figures below come from ``signoff run
signoff/shuntldo.toml`` on the extracted netlists of both cells at tt,
ss_cold and ff_hot, for the commit that sizes the driver's bias for the low
end of the line, unless a row names another run.

.. list-table:: Faults of the LDO half as built and their coverage
   :header-rows: 1
   :widths: 5 30 27 18 22

   * - Key
     - Failing case
     - Fix
     - Covered by
     - State
   * - DR29
     - ss_cold, VIN 1.352 V. MBIASM's drain sits near 54 mV under MPDIODE's
       VSG of 1.30 V, so MPULLUP gives 3.8 of its 7.5 uA and MPGATE 7.2 of
       its 15 uA.
     - A bias that holds every driver current within 20% of its design at
       every corner and both ends of the line, printed by ldo_loadreg.
     - ldo_loadreg prints every driver device's current, and row
       ldo_half_driver_bias holds each within 20%. tests/test_devices.py
       holds the printed currents to the devices' own by name, and
       tests/test_ldo_half.py to hand sums at tt, 1.835 V and ss_cold,
       1.352 V.
     - Fixed. The PMOS mirrors are 10 um fingers at L = 1 um and the NMOS
       pair four 5/2 um fingers. Every current is within 17.0% at the CI
       corners, the worst MPGATE at ss_cold, 1.352 V (12.45 of 15 uA), and
       MBIASM keeps 145 mV against its VDSAT of 74 mV there. Load
       regulation is 7.66 mV at that point, since A1 now supplies MN's
       full gate drive. The guide "LDO loop study", sections "The driver's
       bias" and "What sets load regulation", has the variants, the longer
       MN among them, and the figures.
   * - DR30
     - A1's rows ea_gain, ea_gain_low_vin, ea_gain_at_pass_level,
       ea_crossover, ea_pm and ea_pg_low hold A1 driving PG into 5.3 pF at
       VIN - 1.0 V. A1 drives GATE, a diode of about 2.4 kOhm at 0.57 to
       0.95 V, and its MCASP sits in triode at 1.352 V.
     - Rows for A1 and the driver as built at VIN 1.352 V. The old rows
       stay printed until each restated row replaces it, and no limit is
       eased.
     - Bench ea_driver with rows ea_gate_gm (1.3 to 3.8 mS, DR7's drive),
       ea_driver_lag (30 degrees at 30 MHz, ea_pm's bound), ea_gate_source
       (20 uA) and ea_gate_sink (15 uA) for the 100 pF step,
       ea_driver_pg_low (100 mV at ss_cold, ea_pg_low's bound), and rows
       ea_mcasp_saturation and ldo_half_crossover (30 MHz at 100 pF and
       1 mA) of the project's own. tests/test_ea_driver.py checks each
       figure of ea_driver against a sweep or a second AC reading.
     - The six old rows are removed, each replaced by a row of the same
       bound. ea_gain, ea_gain_low_vin and ea_gain_at_pass_level served
       load regulation, which ldo_half_load_regulation holds directly,
       ea_crossover by ea_gate_gm, ea_pm by ea_driver_lag and ea_pg_low by
       ea_driver_pg_low. Met are
       ea_driver_lag (28.43 degrees at ff_hot), ea_gate_source and
       ea_gate_sink (181.8 and 164.8 uA at least) and ea_driver_pg_low
       (16.6 mV). Pending are ea_gate_gm (1.27 mS at ff_hot),
       ea_mcasp_saturation (-235.5 mV at tt, with three attempts) and
       ldo_half_crossover (7.34 to 18.9 MHz).
   * - DR31
     - ldo_step at tt, 1.835 V, 100 pF. PG rises on load release with
       MPULLUP's current alone, about 2.1 V/us at tt, and VOUT goes +470 mV.
     - The transient path adds pull-up on PG as well as pull-down.
     - ldo_step at 100 pF with the transient path in place
     - Open. ldo_step gives 489 to 530 mV on the falling edge at 1.835 V
       and 100 pF. The pending reason of ldo_half_load_step and the guide
       "LDO loop study", section "What is missed", carry the rule for the
       transient path.
   * - DR32
     - ff_hot, 1.835 V, 300 nF, 7.4 mA, the least margin with the first
       bias. A closed-loop pole pair of Q about 20 at 0.16 MHz decays with
       about 40 us, against ldo_step's hold of 400 us.
     - A settling row of the project's own, by a constant-load transient
       at the least-margin points.
     - Bench ldo_settle, a step from 1 mA to the point's load and VOUT's
       last exit from 1 mV about its final value. Row ldo_half_settling
       holds it to 300 us at 300 nF, 7.4 and 8.07 mA, 1.835 V, and row
       ldo_half_settling_fast to 3 us at 100 pF and no load.
       tests/test_ldo_settle.py reads the same time from VOUT written to a
       file.
     - Met. The ringing is there: at ff_hot, 8.07 mA it has a period of
       6.1 us and decays with 37 us, Q about 19. From the step's 30 mV
       peak it enters 1 mV in 125.1 to 137.8 us at the CI corners, 37 us
       times ln 30, and at 100 pF in 0.32 to 0.59 us.
   * - DR33
     - ldo_step's 2 ns largest step costs 177 s a 300 nF point, and at
       100 pF any coarser step moves the figure by 2 to 10 mV.
     - 20 ns at 300 nF and 2 ns at 100 pF, with a test against the 2 ns
       run, and CI within 45 minutes on two cores.
     - test_step_against_fine_step in tests/test_ldo_half.py at tt,
       1.428 V, both C_L, each edge within 0.1 mV of the 2 ns run.
     - Fixed. A 300 nF point at tt, 1.428 V took 9.0 s against 70.8 s,
       and its figure moved by at most 0.0018 mV. At 100 pF, coarser
       steps moved the figure by up to 3.5 mV, so 2 ns stays. The README
       gives CI's time on two cores.

"Cases from a second review of the plan" found three more cases by reading
the plan. Each held for the plan, and the architecture's section
"Verification" now states its rule. Only the rule of case 2 is built so
far, in ldo_loop of the LDO half. signoff/pending carries each rule beside
the regulator's rows that it bears on.

.. list-table:: Cases from the second review of the plan
   :header-rows: 1
   :widths: 5 35 30 30

   * - Case
     - Failing case
     - Rule
     - State
   * - 1
     - Only the slope bench trims. At ss_cold, Iin 10 mA and 8 mA of load
       the nominal code gives Reff of 44.7 Ohm and VIN of 1.411 V, where a
       trimmed part has 38.2 Ohm and 1.352 V. A pass device far too narrow
       then passes load_regulation, load_step and pm_ldo.
     - Every regulator bench runs at the code that the search finds at 27 C
       for its own corner, netlist and sample, and fails without one.
     - Not built yet. The pending rows of the regulator's benches carry the
       rule.
   * - 2
     - With damping of the double zero near 0.004 at 300 nF, the LDO loop
       can cross unity three times, and a measurement of the first or the
       last crossing alone can report 60 degrees for a loop with 10.
     - pm_deg is the least margin over all crossings, rising and falling,
       and a loop that never crosses fails. A test has three crossings with
       the worst first, then last.
     - Built for ldo_loop. test_three_crossings in tests/test_crossings.py
       has the three crossings with the worst first, then last, and
       test_no_crossing fails a loop that never crosses. The pending rows
       of pm_ldo and pm_shunt carry the rule for the regulator's benches.
   * - 3
     - loadstep fixes only C_L. At ss_cold, Iin 12 mA, C_in 1 nF, a 16 ns
       lag of the shunt loop while MN gives up 9 mA sags VIN by up to
       140 mV, below what MP is sized for. At 1 uF the sag is 0.14 mV.
     - loadstep, the stress bench's load steps and loopgain run at C_in of
       1 nF and 1 uF.
     - Not built yet. The pending rows of load_step, thin_oxide_stress and
       pm_ldo carry the rule.
