"""Device table tests"""

# The tables come from make tables, which make test runs first. These tests
# check that the whole grid is there, hold every row of it to the thermal
# limit of gm/ID, compare one point of each device with a separate ngspice
# operating point run by `signoff sim`, and build one table inside xschem
# and Magic. The look-up itself is tested in tests/tables.test.

import functools
import os
import re
import subprocess
from pathlib import Path

import pytest
from package_tcl import run_tcl
from signoff_sim import printed, simulate

ROOT = Path(__file__).resolve().parent.parent
TABLES = ROOT / "build" / "tables"
CASES = ROOT / "tests" / "cases"
CHECKS = "tests/cases/device_checks.toml"
ON_GRID = CASES / "device_points.spice"
BETWEEN = CASES / "device_between.spice"
TIMEOUT = 600

DEVICES = ["nfet_g5v0d10v5", "pfet_g5v0d10v5", "nfet_01v8", "pfet_01v8",
           "nfet_01v8_lvt", "pfet_01v8_lvt"]
PROCESSES = ["tt", "ss", "ff"]
TEMPERATURES = [-40, 27, 125]
COLUMNS = ["l", "vds", "vgs", "id_w", "gm_id", "gds_id", "cgg_w", "cgd_w"]

# Corners of signoff and the table that each matches
CORNERS = {"tt": ("tt", 27), "ss_cold": ("ss", -40), "ff_hot": ("ff", 125)}

# Width of every swept finger in um
WIDTH = 5.0

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19


def table_path(device, process, temperature):
    """Return the path of one built table"""
    name = f"n{-temperature}" if temperature < 0 else str(temperature)
    return TABLES / f"{device}-{process}-{name}.tsv"


def read_table(path):
    """Read a built table's header and rows, failing on anything unparsed"""
    header, rows, names, ended = {}, [], None, False
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if line == "# end":
            ended = True
        elif line.startswith("#") or not line:
            continue
        elif names is None and line.split("\t")[0] == "l":
            names = line.split("\t")
        elif names is None:
            key, *values = line.split("\t")
            header[key] = values
        else:
            fields = line.split("\t")
            assert len(fields) == len(COLUMNS), f"{path} line {number} has {len(fields)} fields"
            rows.append([float(field) for field in fields])
    assert names == COLUMNS, f"{path} has the columns {names}"
    assert ended, f"{path} has no end line"
    assert rows, f"{path} has no rows"
    return header, rows


def tcl_output(script):
    """Run a Tcl script with the package loaded and return its output, failing on an error"""
    result = run_tcl(script)
    assert result.returncode == 0, result.stderr
    return result.stdout


def deck_points(deck):
    """Read each device's model and bias from the sources and instances of a deck

    Returns a dict from the name of each instance, without its x, to its
    model and its L, |VDS| and |VGS|.
    """
    text = deck.read_text()
    points = {}
    for name, model, length in re.findall(
            r"^x(\w+) d_\1 g_\1 0 0 sky130_fd_pr__(\w+) L=(\S+) W=5 nf=1 ", text, re.M):
        gate = re.search(rf"^Vg_{name} g_{name} 0 dc (\S+) ac 1$", text, re.M)
        drain = re.search(rf"^Vd_{name} d_{name} 0 (\S+)$", text, re.M)
        assert gate and drain, f"{deck} has no gate or drain source of {name}"
        points[name] = (model, float(length), abs(float(drain.group(1))), abs(float(gate.group(1))))
    assert points, f"{deck} has no devices"
    return points


@functools.lru_cache(maxsize=None)
def corner_figures(bench, corner):
    """Run a device deck once at a corner and return its printed figures"""
    folder, _ = simulate(CHECKS, bench, corner)
    return printed(folder, bench, corner)


def device_figures(result):
    """Return ID, gm, gds, Cgg and Cgd of one 5 um finger from a look-up"""
    current = result["id_w"] * WIDTH
    return {"id": current, "gm": result["gm_id"] * current, "gds": result["gds_id"] * current,
            "cgg": result["cgg_w"] * WIDTH, "cgd": result["cgd_w"] * WIDTH}


def lookups(requests):
    """Look up each (device, process, temperature, option, value, l, vds) in one tclsh"""
    lines = []
    for device, process, temperature, option, target, length, drain in requests:
        lines.append(f"puts [denimslope::tables::lookup {device} {process} {temperature}"
                     f" -l {length} -vds {drain} {option} {target}]")
    results = []
    for line in tcl_output("\n".join(lines)).strip().splitlines():
        words = line.split()
        results.append({words[index]: float(words[index + 1]) for index in range(0, len(words), 2)})
    assert len(results) == len(requests)
    return results


# Find every table of the grid
def test_every_table_is_built():
    missing = [str(table_path(device, process, temperature))
               for device in DEVICES for process in PROCESSES for temperature in TEMPERATURES
               if not table_path(device, process, temperature).is_file()]
    assert not missing, f"make tables left out {missing}"


# Hold gm/ID to q/kT over every row
@pytest.mark.parametrize("device", DEVICES)
def test_gmid_never_above_thermal_limit(device):
    for process in PROCESSES:
        for temperature in TEMPERATURES:
            header, rows = read_table(table_path(device, process, temperature))
            assert float(header["temperature"][0]) == temperature
            limit = CHARGE / (BOLTZMANN * (temperature + 273.15))
            worst = max(rows, key=lambda row: row[4])
            print(f"{device} {process} {temperature} C: greatest gm/ID {worst[4]:.2f} 1/V"
                  f" at L {worst[0]}, VDS {worst[1]}, VGS {worst[2]}, limit {limit:.2f} 1/V")
            assert worst[4] <= limit
            assert min(row[4] for row in rows) > 0
            assert len(rows) >= 5 * 2 * 2


# Sweep lengths from the minimum to 4 um and gates to the rating
@pytest.mark.parametrize("device, least, rating", [
    ("nfet_01v8", 0.15, 1.8), ("pfet_01v8", 0.15, 1.8), ("nfet_01v8_lvt", 0.15, 1.8),
    ("pfet_01v8_lvt", 0.35, 1.8), ("nfet_g5v0d10v5", 0.5, 5.0), ("pfet_g5v0d10v5", 0.5, 5.0),
])
def test_grid_covers_lengths_and_rating(device, least, rating):
    header, rows = read_table(table_path(device, "tt", 27))
    lengths = sorted({row[0] for row in rows})
    gates = sorted({row[2] for row in rows})
    drains = sorted({row[1] for row in rows})
    print(f"{device}: lengths {lengths}, VGS {gates[0]} to {gates[-1]} in {len(gates)} points,"
          f" VDS {drains[0]} to {drains[-1]}")
    assert lengths[0] == least and lengths[-1] == 4 and len(lengths) >= 5
    assert gates[0] == 0 and gates[-1] == rating and len(gates) >= 100
    assert drains[0] <= 0.05 and drains[-1] >= 1.8


# Compare one point of each device with a separate operating point
#
# ID, gm, gds, Cgg and Cgd must each agree within 1%.
@pytest.mark.parametrize("corner", sorted(CORNERS))
def test_tables_match_separate_operating_points(corner):
    process, temperature = CORNERS[corner]
    figures = corner_figures("device_points", corner)
    points = deck_points(ON_GRID)
    assert sorted(model for model, *_ in points.values()) == sorted(DEVICES)
    results = lookups([(model, process, temperature, "-vgs", gate, length, drain)
                       for model, length, drain, gate in points.values()])
    for name, result in zip(points, results):
        for figure, value in device_figures(result).items():
            separate = figures[f"{name}_{figure}"]
            print(f"{corner} {name} {figure}: table {value:.5g}, operating point {separate:.5g}")
            assert value == pytest.approx(separate, rel=0.01), f"{name} {figure} at {corner}"


# Compare the table with the terminal values of an ac run
#
# The device's own gm, gds and Cgg leave out its source and drain
# resistance, which the ac run sees. The difference stays within a few per
# cent at these points, and a missing overlap capacitance or a lost factor
# would not.
@pytest.mark.parametrize("corner", sorted(CORNERS))
def test_tables_near_terminal_small_signal(corner):
    process, temperature = CORNERS[corner]
    figures = corner_figures("device_points", corner)
    points = deck_points(ON_GRID)
    results = lookups([(model, process, temperature, "-vgs", gate, length, drain)
                       for model, length, drain, gate in points.values()])
    for name, result in zip(points, results):
        for figure, value in device_figures(result).items():
            if figure == "id":
                continue
            terminal = figures[f"{name}_{figure}_ac"]
            print(f"{corner} {name} {figure}: table {value:.5g}, ac {terminal:.5g},"
                  f" {100 * (value / terminal - 1):+.2f}%")
            assert value == pytest.approx(terminal, rel=0.03), f"{name} {figure} at {corner}"


# Interpolate between grid points in L, VDS and VGS at once
#
# A look-up between grid points must hold ID, gm and Cgg within 5% of the
# device at tt, by gate voltage and by gm/ID. gds and Cgd are printed but
# held to nothing. The two devices below miss, and stay listed until the
# tables or the look-up change.
BETWEEN_MISSES = {
    "nfet_01v8_short": "between the lengths 0.18 and 0.25 um, where the kit's model changes bins,"
                       " ID reads about 15% low by VGS and 6% low by gm/ID",
    "pfet_01v8": "gm/ID stays near 17.5 1/V from VGS 0.86 to 0.96 V, so a look-up by gm/ID"
                 " there reads ID 14% high between the lengths 1 and 1.5 um",
}


def between_cases():
    """Return a test parameter for each device of the between deck"""
    cases = []
    for name in deck_points(BETWEEN):
        marks = [pytest.mark.xfail(strict=True, reason=BETWEEN_MISSES[name])] if name in BETWEEN_MISSES else []
        cases.append(pytest.param(name, marks=marks))
    return cases


@pytest.mark.parametrize("name", between_cases())
def test_tables_between_grid_points(name):
    figures = corner_figures("device_between", "tt")
    model, length, drain, gate = deck_points(BETWEEN)[name]
    gmid = figures[f"{name}_gm"] / figures[f"{name}_id"]
    by_gate, by_gmid = lookups([(model, "tt", 27, "-vgs", gate, length, drain),
                                (model, "tt", 27, "-gmid", gmid, length, drain)])
    print(f"{name}: {model} at L {length} um, VDS {drain} V, VGS {gate} V, gm/ID {gmid:.3f} 1/V")
    misses = []
    for way, result in [("by VGS", by_gate), ("by gm/ID", by_gmid)]:
        for figure, value in device_figures(result).items():
            device = figures[f"{name}_{figure}"]
            error = value / device - 1
            print(f"  {way} {figure}: table {value:.5g}, device {device:.5g}, {100 * error:+.2f}%")
            if figure in ("id", "gm", "cgg") and abs(error) > 0.05:
                misses.append(f"{way} {figure} {100 * error:+.1f}%")
    print(f"  by gm/ID VGS: table {by_gmid['vgs']:.4f} V, device {gate} V")
    assert not misses, f"{name} is off by more than 5%: {', '.join(misses)}"


# Read the gate voltage back from gm/ID
def test_gmid_lookup_returns_gate_voltage():
    points = deck_points(ON_GRID)
    forward = lookups([(model, "tt", 27, "-vgs", gate, length, drain)
                       for model, length, drain, gate in points.values()])
    backward = lookups([(model, "tt", 27, "-gmid", result["gm_id"], length, drain)
                        for (model, length, drain, gate), result in zip(points.values(), forward)])
    for (name, (model, length, drain, gate)), result in zip(points.items(), backward):
        print(f"{name}: VGS {gate} V gives gm/ID and back {result['vgs']:.5f} V")
        assert result["vgs"] == pytest.approx(gate, abs=1e-4)


# Build one table inside xschem and inside Magic
@pytest.mark.parametrize("tool", ["xschem", "magic"])
def test_build_inside_tool(tmp_path, tool):
    home = tmp_path / "home"
    (home / ".xschem").mkdir(parents=True)
    folder = tmp_path / "tables"
    build = (f"denimslope::tables::build -devices nfet_01v8 -corners tt"
             f" -temperatures 27 -jobs 1 -folder {{{folder}}}")
    script = tmp_path / "build.tcl"
    script.write_text(
        f"if {{[catch {{{build}}} message]}} {{\n"
        '    puts "build failed: $message"\n'
        "} else {\n"
        '    puts "build done"\n'
        "}\n")
    if tool == "xschem":
        command = ["xschem", "-r", "-n", "-s", "-q", "-x", "--rcfile", "xschem/xschemrc",
                   "--tcl", "set undo_type memory", "--command", f"source {{{script}}}",
                   "-o", str(tmp_path), "tests/cases/empty.sch"]
    else:
        script.write_text(script.read_text() + "quit -noprompt\n")
        command = ["magic", "-dnull", "-noconsole", "-rcfile", ".magicrc", str(script)]
    print("running:", " ".join(command))
    result = subprocess.run(command, cwd=ROOT, env=dict(os.environ, HOME=str(home)),
                            stdin=subprocess.DEVNULL, capture_output=True, text=True,
                            timeout=TIMEOUT)
    print(result.stdout[-3000:])
    print(result.stderr[-3000:])
    assert "build done" in result.stdout
    built = folder / "nfet_01v8-tt-27.tsv"
    assert built.read_text() == table_path("nfet_01v8", "tt", 27).read_text()


# Fail a build whose ngspice fails
def test_build_fails_when_ngspice_fails(tmp_path):
    library = tmp_path / "kits" / "nokit" / "libs.tech" / "combined" / "sky130.lib.spice"
    library.parent.mkdir(parents=True)
    library.write_text("* a library that holds no corner\n")
    script = tmp_path / "build.tcl"
    script.write_text("lappend auto_path tcl\npackage require denimslope\n"
                      f"denimslope::tables::build -kit nokit -devices pfet_01v8 -corners ss"
                      f" -temperatures 125 -jobs 1 -folder {{{tmp_path / 'tables'}}}\n")
    result = subprocess.run(["tclsh", str(script)], cwd=ROOT, stdin=subprocess.DEVNULL,
                            capture_output=True, text=True,
                            env=dict(os.environ, PDK_ROOT=str(tmp_path / "kits")),
                            timeout=TIMEOUT)
    print(result.stdout[-3000:])
    print(result.stderr[-3000:])
    assert result.returncode != 0
    assert "pfet_01v8 ss 125: ngspice failed" in result.stderr
    assert not (tmp_path / "tables" / "pfet_01v8-ss-125.tsv").exists()
