# denim-slope

denim-slope designs a Shunt-LDO regulator for serially powered front-end chips on SKY130. The regulator takes a constant input current Iin of 10 to 20 mA, regulates its output at 1.2 V, and holds its input on the line Vin = Vofs + Reff * Iin, so that chips placed in parallel share the current. denim-slope is a Tcl package that runs in xschem and Magic 8.3 and drives ngspice 45. It characterises the kit's devices, draws each cell's schematic and layout from one committed sizes file, and proves them with the project's sign-off. The sizes so far are starting sizes taken from the probes of the error amplifier guide. The sizing engine that is to compute them from the device tables is planned.

## Tools

| Tool | Version | Use |
|---|---|---|
| xschem | 3.4 | schematics and netlists |
| Magic | 8.3 | layout, DRC and extraction |
| ngspice | 45 | every bench |
| netgen | 1.5 | layout against schematic |
| KLayout | 0.30 | the kit's DRC deck |
| tclsh with tcltest | Tcl 8.6 | the denimslope package's tcltest suite |
| python3 with venv | 3.11 or later | the tests, from a virtual environment in build/venv |
| signoff | installed | the project's sign-off |

The kit is sky130A under $PDK_ROOT, which the Makefile takes as /opt/pdk where it is unset.

signoff judges what the project has built and builds nothing itself. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN exits 0 like a pass, but the design is not signed off. It means only that every item that failed is listed in signoff/pending, so read the last line and not the exit code.

After each run, build/signoff/shuntldo/spec/table.md gives every row of the specification with its limit, its worst figure, where that fell and whether the row is met, or says that the row was not measured. .ci/run prints it after the sign-off. `make characterise` writes its own in build/signoff/shuntldo_full/spec/table.md.

## Running it

On a fresh machine, from the project root, you run the main job with

    make signoff

It builds every netlist and layout from source and then runs `signoff run signoff/shuntldo.toml` whole. It fails when signoff fails.

You run the tests with

    make test

which builds the device tables and the netlists, then runs `build/venv/bin/python3 -m pytest -q tests`. That one run covers the pytest tests and the tcltest suite.

Each command does its own set-up. Both check that xschem, Magic, ngspice, netgen, KLayout, signoff and the kit are there, since no package installs them, and create the .xschem folder that xschem's batch mode needs in your HOME. `make test` also installs Debian's tcl and python3-venv where they are missing. It then makes a virtual environment in build/venv from the first python3 on your PATH, or from the one that you name with `make test PYTHON=/path/to/python3`, and installs the Python packages of requirements.txt into it. Debian's own python3 is externally managed and takes no packages from pip, which is why the tests run from the venv. The venv stays between runs and is made again when that python3 changes, and `make clean` removes it with the rest of build. `make setup` does all of the set-up alone.

The schematic build prints four lines of `tclvareval(): error executing ... can't read "simulate_bg"`, two for each saved schematic. xschem 3.4.7 prints them in batch mode whenever it saves a changed schematic, with or without the project's xschemrc, and they do no harm.

## What exists

| Cell | Guide | State |
|---|---|---|
| error_amp, the error amplifier A1 | doc/error_amp.rst | drawn, clean in drc, lvs and pex, benched alone and with the PG driver after extraction; ea_gate_gm is missed at ff_hot and ea_mcasp_saturation at every corner, and ea_driver_lag fails at 125 C where the LDO half biases A1 |
| pg_driver, the PG driver of the LDO half | doc/pg_driver.rst | drawn, clean in drc, lvs and pex, benched with A1 and in the LDO half after extraction, every bias current within 20% of its design |
| the LDO half, A1 and the PG driver with the pass device, divider, slow-rolloff network and minimum pass current of kit devices | doc/ldo_loop_study.rst | benches of both cells after extraction; phase margin, load regulation, settling and the 300 nF load step are met, the 100 pF load step and the 30 MHz crossover are missed |

The regulator around them is not drawn yet. signoff/pending lists every row of the specification that is not met, with its reason, and doc/design_review.rst gives the state of each fault of the design review.

Bench ldo_loadreg prints the current of every device of the PG driver at no load and full load, each one's distance from its design, and A1's current into the driver. You find them in the command.log of each run, for example build/signoff/shuntldo/spec/ldo_loadreg/ss_cold_vin_1.352/command.log after `make signoff`, and in build/signoff/shuntldo.sim.ldo_loadreg/spec/ldo_loadreg/ after `signoff sim signoff/shuntldo.toml ldo_loadreg --schematic`.

The device tables, gm/ID, ID/W, gds/ID, Cgg/W and Cgd/W of six kit devices at every finger width that the design draws, at tt, ss and ff and at -40, 27 and 125 C, and each device's mismatch coefficients A_VT and A_beta, are built by `make tables` and described in doc/tables.rst. The sizing engine that will read them is not written yet.

The whole grid of 144 tables and the mismatch file took 51.3 s and 757 MB on this machine's 8 cores in the `make benchmark-tables` run of 2026-12-22 for the commit that adds the width axis. The 54 tables of one 5 um finger before it took 62 to 67 s and 320 MB.

A clean clone's `bash .ci/run` held to two cores by `taskset -c 0,1` took 1288 s on 2026-12-22 for the commit that sizes the PG driver's bias, within the 45 minutes that CI is held to. The tables took 217 s, the mismatch runs 37 s, the tests 416 s and the spec benches of `make signoff` 607 s. The same clean clone on this machine's 8 cores took 681 s, with the tables in 63 s, the mismatch runs in 12 s, the tests in 401 s, since pytest runs one test at a time, and the spec benches in 194 s. For the commits that placed the PG driver the run took 963 s and 999 s on 8 cores and 4111 s on two, over the 60 minutes that CI allows. ldo_step then took a 2 ns step at 300 nF and ldo_loop searched its full grid in CI, which sections "The benches" and "The range search" of the LDO loop study describe. `make characterise` runs the seven corners of signoff/shuntldo_full.toml outside CI.

## Make targets

| Target | What it does |
|---|---|
| setup | installs the Debian packages, makes build/venv with the Python packages, and checks the tools and the kit |
| python-packages | makes build/venv from python3 and installs requirements.txt into it |
| tables | sweeps the devices with ngspice into build/tables, one process a core, then runs the mismatch runs |
| benchmark-tables | builds the tables into an empty build/benchmark/tables and prints the time and size |
| schematic | writes the sizes into the xschem schematics and netlists them into build/netlist |
| layout | draws the layout of every cell from the sizes with Magic into build/gds |
| signoff | runs schematic and layout, then signoff on signoff/shuntldo.toml |
| characterise | runs schematic and layout, then signoff on signoff/shuntldo_full.toml at all seven corners |
| test | installs what the tests use, runs tables and schematic, then the pytest and tcltest suites from build/venv |
| clean | removes build, with the venv |

## Using the package

In tclsh you load the package with

    lappend auto_path tcl
    package require denimslope

xschem loads it through xschem/xschemrc, and Magic through .magicrc, so start them from the project root:

    xschem --rcfile xschem/xschemrc
    magic -rcfile .magicrc

To run a script in xschem without a window, as `make schematic` does, give it -r as well as -q and -x:

    xschem -r -q -x --rcfile xschem/xschemrc --script FILE

-x runs without X, -q quits when the script ends and -r starts without tclreadline. Without -r and without a terminal, xschem runs the script but prints nothing, not even its errors, and exits 0. A Tcl error leaves the exit code at 0 even with -r, so a batch script catches its errors and exits 1 itself, as xschem/build.tcl does.

## Where things live

| Folder | Contents |
|---|---|
| tcl | build_tables.tcl, which `make tables` runs |
| tcl/denimslope | the package, with the device tables and mismatch coefficients, the sizes reader and the schematic and layout writers |
| sizes | the sizes that the schematic and layout are drawn from, starting sizes from the probes so far |
| xschem | schematics, symbols and xschemrc |
| layout | Magic Tcl generators |
| benches | ngspice decks and their post-processing |
| signoff | configuration, locked limits copy, pending list |
| tests | pytest and tcltest, with their own inputs in tests/cases |
| doc | guides of the device tables, error_amp, pg_driver and the LDO loop study, and the design review |
| build | everything the make targets write, with the venv, ignored by git |

The plan adds the folder specs for the spec dicts, tests/fixtures for files from elsewhere and tests/faults for the patches of the planted faults, and modules for sizing, compensation and the shunt model to the package. None of them exists yet, and neither does the datasheet.
