# denim-slope

denim-slope designs a Shunt-LDO regulator for serially powered front-end chips on SKY130. The regulator takes a constant input current Iin of 10 to 20 mA, regulates its output at 1.2 V, and holds its input on the line Vin = Vofs + Reff * Iin, so that chips placed in parallel share the current. denim-slope is a Tcl package that runs in xschem and Magic 8.3 and drives ngspice 45. It characterises the kit's devices, sizes the regulator, draws its schematic and layout from the same sizes, and proves it with the project's sign-off.

## Tools

| Tool | Version | Use |
|---|---|---|
| xschem | 3.4 | schematics and netlists |
| Magic | 8.3 | layout, DRC and extraction |
| ngspice | 45 | every bench |
| netgen | 1.5 | layout against schematic |
| KLayout | 0.30 | the kit's DRC deck |
| tclsh with tcltest | Tcl 8.6 | the denimslope package's tcltest suite |
| python3 with pytest | 3.11 or later | the tests |
| signoff | installed | the project's sign-off |

The kit is sky130A under $PDK_ROOT, which the Makefile takes as /opt/pdk where it is unset.

signoff judges what the project has built and builds nothing itself. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every item that failed is listed in signoff/pending, and the design is not signed off yet.

## Running it

On a fresh machine, from the project root, you run the main job with

    make signoff

It builds every netlist and layout from source and then runs `signoff run signoff/shuntldo.toml` whole. It fails when signoff fails.

You run the tests with

    make test

which builds the device tables and the netlists, then runs `python3 -m pytest -q tests`. That one run covers the pytest tests and the tcltest suite.

Each command does its own set-up. Both check that xschem, Magic, ngspice, netgen, KLayout, signoff and the kit are there, since no package installs them, and create the .xschem folder that xschem's batch mode needs in your HOME. `make test` also installs Debian's tcl where tclsh is missing and the Python packages of requirements.txt into the python3 that it runs. `make setup` does all of the set-up alone.

The schematic build prints two lines of `tclvareval(): error executing ... can't read "simulate_bg"`. xschem 3.4.7 prints them in batch mode whenever it saves a changed schematic, with or without the project's xschemrc, and they do no harm.

## What exists

| Cell | Guide | State |
|---|---|---|
| error_amp, the error amplifier A1 | doc/error_amp.rst | drawn, clean in drc, lvs and pex, benched after extraction; ea_gain_low_vin is missed at the hot corners with VIN = 1.4 V |
| the LDO half, A1 with the pass device, divider and slow-rolloff network of kit devices | doc/ldo_loop_study.rst | benches of error_amp after extraction; phase margin, load regulation and the 100 pF load step are missed |

The regulator around them is not drawn yet. signoff/pending lists every row of the specification that is not met, with its reason, and doc/design_review.rst gives the state of each fault of the design review.

The device tables, gm/ID, ID/W, gds/ID, Cgg/W and Cgd/W of six kit devices at tt, ss and ff and at -40, 27 and 125 C, are built by `make tables` and described in doc/tables.rst. The sizing engine that will read them is not written yet.

A clean clone's `bash .ci/run` took 253 s on this machine's 8 cores (the run of 2026-12-21 for the commit that added the LDO half benches). `make tables` took 62 s of it, the tests 81 s and `make signoff` about 110 s, of which the spec benches took 107 s, most of it ldo_step at 300 nF on the extracted netlist. `make characterise` runs the seven corners of signoff/shuntldo_full.toml outside CI.

## Make targets

| Target | What it does |
|---|---|
| setup | installs the Debian and Python packages and checks the tools and the kit |
| tables | sweeps the devices with ngspice into build/tables, one process a core |
| schematic | writes the sizes into the xschem schematics and netlists them into build/netlist |
| layout | draws the layout from the sizes with Magic into build/gds |
| signoff | runs schematic and layout, then signoff on signoff/shuntldo.toml |
| characterise | runs schematic and layout, then signoff on signoff/shuntldo_full.toml at all seven corners |
| test | installs what the tests use, runs tables and schematic, then the pytest and tcltest suites |

## Using the package

In tclsh you load the package with

    lappend auto_path tcl
    package require denimslope

xschem loads it through xschem/xschemrc, and Magic through .magicrc, so start them from the project root:

    xschem --rcfile xschem/xschemrc
    magic -rcfile .magicrc

## Where things live

| Folder | Contents |
|---|---|
| tcl/denimslope | the package (tables, sizing, compensation, shunt model, schematic and layout writers) |
| specs | spec dicts |
| sizes | generated sizes, committed |
| xschem | schematics, symbols and xschemrc |
| layout | Magic Tcl generators |
| benches | ngspice decks and their post-processing |
| signoff | configuration, locked limits copy, pending list |
| tests | pytest and tcltest, with tests/cases (own inputs), tests/fixtures (files from elsewhere) and tests/faults (patches) |
| doc | user guide, datasheet and design review |
| build | everything the make targets write, ignored by git |
