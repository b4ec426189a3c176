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
from signoff_sim import printed, simulate

ROOT = Path(__file__).resolve().parent.parent
TABLES = ROOT / "build" / "tables"
CASES = ROOT / "tests" / "cases"
CHECKS = "tests/cases/device_checks.toml"
DECK = CASES / "device_points.spice"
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


def run_tcl(script):
    """Run a Tcl script in tclsh with the package loaded and return its output"""
    text = ("lappend auto_path tcl\npackage require denimslope\n"
            f"if {{[catch {{\n{script}\n}} message]}} {{\n"
            "    puts stderr $message\n    exit 1\n}\n")
    result = subprocess.run(["tclsh"], cwd=ROOT, input=text, capture_output=True,
                            text=True, timeout=TIMEOUT)
    print(result.stdout[-3000:])
    print(result.stderr[-3000:])
    assert result.returncode == 0, result.stderr
    return result.stdout


def deck_points():
    """Read each device's bias from the comments of the device deck"""
    pattern = re.compile(r"^\* (\w+) at L = ([\d.]+) um, \|VDS\| = ([\d.]+) V, \|VGS\| = ([\d.]+) V$")
    points = {}
    for line in DECK.read_text().splitlines():
        match = pattern.match(line)
        if match:
            points[match.group(1)] = tuple(float(value) for value in match.groups()[1:])
    assert sorted(points) == sorted(DEVICES), f"the deck has points of {sorted(points)}"
    return points


@functools.lru_cache(maxsize=None)
def corner_figures(corner):
    """Run the device deck once at a corner and return its printed figures"""
    folder, _ = simulate(CHECKS, "device_points", corner)
    return printed(folder, "device_points", corner)


def lookups(requests):
    """Look up each (device, process, temperature, option, value, l, vds) in one tclsh"""
    lines = []
    for device, process, temperature, option, target, length, drain in requests:
        lines.append(f"puts [denimslope::tables::lookup {device} {process} {temperature}"
                     f" -l {length} -vds {drain} {option} {target}]")
    results = []
    for line in run_tcl("\n".join(lines)).strip().splitlines():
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
    figures = corner_figures(corner)
    points = deck_points()
    results = lookups([(device, process, temperature, "-vgs", gate, length, drain)
                       for device, (length, drain, gate) in points.items()])
    for device, result in zip(points, results):
        current = result["id_w"] * WIDTH
        table = {"id": current, "gm": result["gm_id"] * current, "gds": result["gds_id"] * current,
                 "cgg": result["cgg_w"] * WIDTH, "cgd": result["cgd_w"] * WIDTH}
        for name, value in table.items():
            separate = figures[f"{device}_{name}"]
            print(f"{corner} {device} {name}: table {value:.5g}, operating point {separate:.5g}")
            assert value == pytest.approx(separate, rel=0.01), f"{device} {name} at {corner}"


# Compare the table with the terminal values of an ac run
#
# The device's own gm, gds and Cgg leave out its source and drain
# resistance, which the ac run sees. The difference stays within a few per
# cent at these points, and a missing overlap capacitance or a lost factor
# would not.
@pytest.mark.parametrize("corner", sorted(CORNERS))
def test_tables_near_terminal_small_signal(corner):
    process, temperature = CORNERS[corner]
    figures = corner_figures(corner)
    points = deck_points()
    results = lookups([(device, process, temperature, "-vgs", gate, length, drain)
                       for device, (length, drain, gate) in points.items()])
    for device, result in zip(points, results):
        current = result["id_w"] * WIDTH
        table = {"gm_ac": result["gm_id"] * current, "gds_ac": result["gds_id"] * current,
                 "cgg_ac": result["cgg_w"] * WIDTH, "cgd_ac": result["cgd_w"] * WIDTH}
        for name, value in table.items():
            terminal = figures[f"{device}_{name}"]
            print(f"{corner} {device} {name}: table {value:.5g}, ac {terminal:.5g},"
                  f" {100 * (value / terminal - 1):+.2f}%")
            assert value == pytest.approx(terminal, rel=0.03), f"{device} {name} at {corner}"


# Read the gate voltage back from gm/ID
def test_gmid_lookup_returns_gate_voltage():
    points = deck_points()
    forward = lookups([(device, "tt", 27, "-vgs", gate, length, drain)
                       for device, (length, drain, gate) in points.items()])
    backward = lookups([(device, "tt", 27, "-gmid", result["gm_id"], length, drain)
                        for (device, (length, drain, gate)), result in zip(points.items(), forward)])
    for (device, (length, drain, gate)), result in zip(points.items(), backward):
        print(f"{device}: VGS {gate} V gives gm/ID and back {result['vgs']:.5f} V")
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
