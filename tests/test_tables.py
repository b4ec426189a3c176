"""Device table tests"""

# The tables come from make tables, which make test runs first. Each device
# has tables at every finger width of denimslope::tables::widths. These
# tests check that the whole grid is there, hold every row of it to the
# thermal limit of gm/ID, compare one finger of every width and a few
# multi-finger devices with separate ngspice operating points run by
# `signoff sim`, check that every finger the design draws has tables, and
# build one device's tables inside xschem and Magic. The look-up itself is
# tested in tests/tables.test.

import functools
import os
import re
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor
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
WIDTH_DECK = CASES / "device_width.spice"
LDO_HALF = ROOT / "benches" / "ldo_half.spice"
TIMEOUT = 600

DEVICES = ["nfet_g5v0d10v5", "pfet_g5v0d10v5", "nfet_01v8", "pfet_01v8",
           "nfet_01v8_lvt", "pfet_01v8_lvt"]
PROCESSES = ["tt", "ss", "ff"]
TEMPERATURES = [-40, 27, 125]
COLUMNS = ["l", "vds", "vgs", "id_w", "gm_id", "gds_id", "cgg_w", "cgd_w"]
FIGURES = ["id", "gm", "gds", "cgg", "cgd"]

# Corners of signoff and the table that each matches
CORNERS = {"tt": ("tt", 27), "ss_cold": ("ss", -40), "ff_hot": ("ff", 125)}

# Finger widths of the width comparison in um
COMPARED_FINGER = 10
REFERENCE_FINGER = 5

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19

# Read a device's instance line as the decks write it
INSTANCE = re.compile(r"^x(\w+) d_\1 g_\1 0 0 sky130_fd_pr__(\w+) L=(\S+) W=(\S+) nf=(\d+) ", re.M)


def tcl_output(script):
    """Run a Tcl script with the package loaded and return its output, failing on an error"""
    result = run_tcl(script)
    assert result.returncode == 0, result.stderr
    return result.stdout


@functools.lru_cache(maxsize=None)
def table_widths():
    """Return each device's finger widths in um, as the package lists them"""
    lines = tcl_output("\n".join(f"puts [list {device} [denimslope::tables::widths {device}]]"
                                 for device in DEVICES)).strip().splitlines()
    widths = {}
    for line in lines:
        device, listed = re.fullmatch(r"(\w+) \{?([0-9. ]+)\}?", line).groups()
        widths[device] = [float(width) for width in listed.split()]
    assert sorted(widths) == sorted(DEVICES), f"the package lists widths of {sorted(widths)}"
    assert all(widths.values()), f"a device has no widths: {widths}"
    return widths


def spelled(width):
    """Return a finger width as a table's name spells it, 0.42 as w0p42"""
    return "w" + f"{width:g}".replace(".", "p")


def table_path(device, process, temperature, width, folder=TABLES):
    """Return the path of one built table"""
    name = f"n{-temperature}" if temperature < 0 else str(temperature)
    return folder / f"{device}-{process}-{name}-{spelled(width)}.tsv"


def every_table():
    """Return (device, process, temperature, width) of every table of the grid"""
    return [(device, process, temperature, width)
            for device in DEVICES for width in table_widths()[device]
            for process in PROCESSES for temperature in TEMPERATURES]


def read_header(path):
    """Read a built table's header up to its column names, failing on anything unparsed"""
    header = {}
    with path.open() as handle:
        for number, line in enumerate(handle, 1):
            line = line.rstrip("\n")
            if line.startswith("#") or not line:
                continue
            key, *values = line.split("\t")
            if key == "l":
                assert values == COLUMNS[1:], f"{path} has the columns {line.split()}"
                return header
            assert key in ("device", "model", "polarity", "corner", "temperature", "kit",
                           "width", "grid"), f"{path} line {number} is not a header: {line}"
            header[key] = values
    raise AssertionError(f"{path} has no column names")


def read_columns(path, wanted):
    """Read whole columns of a built table quickly, with the table's header

    The body is split into numbers at once instead of line by line, which
    reads the whole grid in seconds. The line count, the number count and
    the distinct L, VDS and VGS of the grid's counts each catch a line with
    too few or too many fields. Returns the header and a dict from each
    wanted column name to its numbers in the order of the rows.
    """
    # Find the body between the column names and the end line
    text = path.read_text()
    start = text.find("\nl\t" + "\t".join(COLUMNS[1:]) + "\n")
    assert start >= 0, f"{path} has no column names"
    start = text.index("\n", start + 1) + 1
    end = text.find("# end\n", start)
    assert end >= 0, f"{path} has no end line, so it is cut short"
    assert text[end:] == "# end\n", f"{path} has text after its end line"
    body = text[start:end]

    # Check the body against the grid of the header
    header = read_header(path)
    counts = [int(count) for count in header["grid"]]
    rows = counts[0] * counts[1] * counts[2]
    numbers = body.split()
    assert body.count("\n") == rows, f"{path} has {body.count(chr(10))} lines, not the {rows} of its grid"
    assert len(numbers) == rows * len(COLUMNS), f"{path} has a line with too few or too many fields"
    for index, count in enumerate(counts):
        distinct = len(set(numbers[index::len(COLUMNS)]))
        assert distinct == count, f"{path} has {distinct} values of {COLUMNS[index]}, not {count}"

    # Convert the wanted columns
    columns = {}
    for name in wanted:
        index = COLUMNS.index(name)
        try:
            columns[name] = [float(number) for number in numbers[index::len(COLUMNS)]]
        except ValueError as error:
            raise AssertionError(f"{path} column {name}: {error}") from None
    return header, columns


def deck_points(deck):
    """Read each device's model, size and bias from the sources and instances of a deck

    Returns a dict from the name of each instance, without its x, to its
    model and its L, W, nf, |VDS| and |VGS|. An instance line that is not
    read fails.
    """
    text = deck.read_text()
    points = {}
    for name, model, length, width, fingers in INSTANCE.findall(text):
        gate = re.search(rf"^Vg_{name} g_{name} 0 dc (\S+) ac 1$", text, re.M)
        drain = re.search(rf"^Vd_{name} d_{name} 0 (\S+)$", text, re.M)
        assert gate and drain, f"{deck} has no gate or drain source of {name}"
        points[name] = {"model": model, "l": float(length), "w": float(width), "nf": int(fingers),
                        "vds": abs(float(drain.group(1))), "vgs": abs(float(gate.group(1)))}
    instances = [line for line in text.splitlines() if line.startswith("x") and not line.startswith("xdut ")]
    assert len(instances) == len(points), f"{deck} has {len(instances)} devices, of which {len(points)} read"
    assert points, f"{deck} has no devices"
    return points


def finger(point):
    """Return the finger width W/nf of a deck's device"""
    return point["w"] / point["nf"]


@functools.lru_cache(maxsize=None)
def corner_figures(bench, corner):
    """Run a device deck once at a corner and return its printed figures"""
    folder, _ = simulate(CHECKS, bench, corner)
    return printed(folder, bench, corner)


def lookup_command(device, process, temperature, width, length, drain, option, target):
    """Return the Tcl command of one look-up"""
    return (f"denimslope::tables::lookup {device} {process} {temperature} -w {width:g}"
            f" -l {length:g} -vds {drain:g} {option} {target}")


def parse_results(output, count):
    """Read the dicts that a look-up script printed, one a line"""
    results = []
    for line in output.strip().splitlines():
        words = line.split()
        results.append({words[index]: float(words[index + 1]) for index in range(0, len(words), 2)})
    assert len(results) == count, f"expected {count} look-ups, read {len(results)}"
    return results


def lookups(requests):
    """Look up each (device, process, temperature, width, l, vds, option, value) in one tclsh"""
    script = "\n".join(f"puts [{lookup_command(*request)}]" for request in requests)
    return parse_results(tcl_output(script), len(requests))


def round_trips(points, process, temperature):
    """Look up every point by VGS, then by the gm/ID that it gave, in one tclsh

    Returns a dict from each name to (by VGS, back by gm/ID).
    """
    lines = []
    for point in points.values():
        where = (point["model"], process, temperature, finger(point), point["l"], point["vds"])
        lines += [f"set forward [{lookup_command(*where, '-vgs', point['vgs'])}]", "puts $forward",
                  f"puts [{lookup_command(*where, '-gmid', '[dict get $forward gm_id]')}]"]
    results = parse_results(tcl_output("\n".join(lines)), 2 * len(points))
    return {name: (results[2 * index], results[2 * index + 1]) for index, name in enumerate(points)}


@functools.lru_cache(maxsize=None)
def on_grid_lookups():
    """Look up every device of the on-grid deck at the three corners, one tclsh a corner at once"""
    points = deck_points(ON_GRID)
    print(f"looking up {len(points)} devices at {len(CORNERS)} corners", flush=True)
    with ThreadPoolExecutor(len(CORNERS)) as pool:
        futures = {corner: pool.submit(round_trips, points, *CORNERS[corner]) for corner in CORNERS}
        return {corner: future.result() for corner, future in futures.items()}


def device_figures(result, width):
    """Return ID, gm, gds, Cgg and Cgd of a device of total width W in um from a look-up"""
    current = result["id_w"] * width
    return {"id": current, "gm": result["gm_id"] * current, "gds": result["gds_id"] * current,
            "cgg": result["cgg_w"] * width, "cgd": result["cgd_w"] * width}


def on_grid_cases(fingers, misses=None):
    """Return a test parameter for each corner and device of the on-grid deck

    fingers chooses the multi-finger devices rather than the single
    fingers. misses maps (corner, name) to the reason of a listed miss.
    """
    misses = misses or {}
    cases, listed = [], set()
    for corner in sorted(CORNERS):
        for name, point in deck_points(ON_GRID).items():
            if (point["nf"] > 1) != fingers:
                continue
            marks = []
            if (corner, name) in misses:
                marks.append(pytest.mark.xfail(strict=True, reason=misses[corner, name]))
                listed.add((corner, name))
            cases.append(pytest.param(corner, name, marks=marks, id=f"{corner}-{name}"))
    assert listed == set(misses), f"listed misses without a case: {sorted(set(misses) - listed)}"
    return cases


# Find every table of every width
def test_every_table_is_built():
    tables = every_table()
    print(f"{len(tables)} tables of the widths", ", ".join(
        f"{device} {' '.join(f'{width:g}' for width in table_widths()[device])} um" for device in DEVICES))
    missing = [str(table_path(*table)) for table in tables if not table_path(*table).is_file()]
    assert not missing, f"make tables left out {missing}"
    for device, process, temperature, width in tables:
        header = read_header(table_path(device, process, temperature, width))
        assert header["device"] == [device] and header["corner"] == [process]
        assert float(header["temperature"][0]) == temperature
        assert float(header["width"][0]) == width, f"{device} {process} {temperature} w {width}"


# Hold gm/ID to q/kT over every row of every table
#
# The grid is some 800 MB, so each table's columns are split at once rather
# than line by line.
@pytest.mark.parametrize("device", DEVICES)
def test_gmid_never_above_thermal_limit(device):
    started = time.time()
    rows = 0
    for width in table_widths()[device]:
        for process in PROCESSES:
            for temperature in TEMPERATURES:
                path = table_path(device, process, temperature, width)
                header, columns = read_columns(path, ["l", "vds", "vgs", "gm_id"])
                assert float(header["temperature"][0]) == temperature
                limit = CHARGE / (BOLTZMANN * (temperature + 273.15))
                ratios = columns["gm_id"]
                worst = max(range(len(ratios)), key=ratios.__getitem__)
                print(f"{path.name}: greatest gm/ID {ratios[worst]:.2f} 1/V at L {columns['l'][worst]},"
                      f" VDS {columns['vds'][worst]}, VGS {columns['vgs'][worst]},"
                      f" {100 * ratios[worst] / limit:.0f}% of {limit:.2f} 1/V")
                assert ratios[worst] <= limit, f"{path.name} is above q/kT"
                assert min(ratios) > 0, f"{path.name} has a gm/ID of 0 or below"
                rows += len(ratios)
    print(f"{device}: {rows} rows of {len(table_widths()[device]) * 9} tables in {time.time() - started:.1f} s",
          flush=True)


# Sweep lengths from the minimum to 4 um and gates to the rating at every width
@pytest.mark.parametrize("device, least, rating", [
    ("nfet_01v8", 0.15, 1.8), ("pfet_01v8", 0.15, 1.8), ("nfet_01v8_lvt", 0.15, 1.8),
    ("pfet_01v8_lvt", 0.35, 1.8), ("nfet_g5v0d10v5", 0.5, 5.0), ("pfet_g5v0d10v5", 0.5, 5.0),
])
def test_grid_covers_lengths_and_rating(device, least, rating):
    grids = {}
    for width in table_widths()[device]:
        _, columns = read_columns(table_path(device, "tt", 27, width), ["l", "vds", "vgs"])
        lengths, drains, gates = (sorted(set(columns[name])) for name in ("l", "vds", "vgs"))
        print(f"{device} {width:g} um: lengths {lengths}, VGS {gates[0]} to {gates[-1]} in"
              f" {len(gates)} points, VDS {drains[0]} to {drains[-1]}")
        assert lengths[0] == least and lengths[-1] == 4 and len(lengths) >= 5
        assert gates[0] == 0 and gates[-1] == rating and len(gates) >= 100
        assert drains[0] <= 0.05 and drains[-1] >= 1.8
        grids[width] = (lengths, drains, gates)
    assert len({repr(grid) for grid in grids.values()}) == 1, f"{device} widths have different grids"


# Place one finger of every tabulated width in the on-grid deck
def test_points_cover_every_width():
    points = deck_points(ON_GRID)
    placed = {(point["model"], point["w"]) for point in points.values() if point["nf"] == 1}
    wanted = {(device, width) for device, widths in table_widths().items() for width in widths}
    print("single fingers:", ", ".join(f"{device} {width:g} um" for device, width in sorted(placed)))
    assert placed == wanted, f"missing {sorted(wanted - placed)}, extra {sorted(placed - wanted)}"
    multi = {(point["model"], point["w"], point["nf"]) for point in points.values() if point["nf"] > 1}
    expected = {(device, 10.0, 2) for device in DEVICES}
    expected |= {(device, 40.0, 4) for device in DEVICES if 10.0 in table_widths()[device]}
    assert multi == expected, f"multi-finger devices {sorted(multi)}, not {sorted(expected)}"


# Compare one finger of every width with a separate operating point
#
# ID, gm, gds, Cgg and Cgd must each agree within 1%.
@pytest.mark.parametrize("corner, name", on_grid_cases(False))
def test_tables_match_separate_operating_points(corner, name):
    figures = corner_figures("device_points", corner)
    point = deck_points(ON_GRID)[name]
    result, _ = on_grid_lookups()[corner][name]
    misses = []
    for figure, value in device_figures(result, point["w"]).items():
        separate = figures[f"{name}_{figure}"]
        error = value / separate - 1
        print(f"{corner} {name} {figure}: table {value:.5g}, operating point {separate:.5g}, {100 * error:+.3f}%")
        if abs(error) > 0.01:
            misses.append(f"{figure} {100 * error:+.2f}%")
    assert not misses, f"{name} at {corner} is off by more than 1%: {', '.join(misses)}"


# Compare a multi-finger device with nf times the table of its finger
#
# A device of W and nf reads the table of W/nf, with ID and Cgg times W.
# ID, gm and Cgg must agree within 1%. gds and Cgd are printed, as is the
# comparison with nf times the separate single finger of the same deck.
# At tt they agree exactly. The kit shifts the threshold of its ss and ff
# corners by delvto, which scales with the whole W and W * L and not with
# the finger's, so at those corners a multi-finger device is not nf single
# fingers. The misses
# below are at ss_cold, with the table's figures against the device in the
# test run of 2026-12-22. ff_hot stayed within 0.8%.
MULTI_CAUSE = ("the kit's corner shift of the threshold, delvto, scales with the whole W and not with"
               " W/nf, so at ss the multi-finger device carries more than nf single fingers")
MULTI_MISSES = {
    ("ss_cold", "nfet_01v8_w10_nf2"): "ID -1.54% and gm -1.42%",
    ("ss_cold", "nfet_01v8_w40_nf4"): "ID -1.06% and gm -1.01%",
    ("ss_cold", "pfet_01v8_lvt_w10_nf2"): "ID -1.74% and gm -1.64%",
    ("ss_cold", "nfet_g5v0d10v5_w10_nf2"): "ID -1.52% and gm -1.02%",
    ("ss_cold", "nfet_g5v0d10v5_w40_nf4"): "ID -2.05% and gm -2.01%",
    ("ss_cold", "pfet_g5v0d10v5_w10_nf2"): "ID -1.33%",
}


@pytest.mark.parametrize("corner, name", on_grid_cases(True, {
    case: f"the table reads {figures} against the device in the run of 2026-12-22, since {MULTI_CAUSE}"
    for case, figures in MULTI_MISSES.items()}))
def test_multi_finger_matches_table_of_finger(corner, name):
    figures = corner_figures("device_points", corner)
    points = deck_points(ON_GRID)
    point = points[name]
    single = f"{point['model']}_{spelled(finger(point))}"
    assert points[single]["nf"] == 1 and points[single]["w"] == finger(point), f"no single finger {single}"
    result, _ = on_grid_lookups()[corner][name]
    print(f"{corner} {name}: W = {point['w']:g} um in {point['nf']} fingers, against the"
          f" {finger(point):g} um table times {point['w']:g} um and {point['nf']} times {single}")
    misses = []
    for figure, value in device_figures(result, point["w"]).items():
        device = figures[f"{name}_{figure}"]
        fingers = point["nf"] * figures[f"{single}_{figure}"]
        error = value / device - 1
        print(f"{corner} {name} {figure}: table {value:.5g}, device {device:.5g}, {100 * error:+.3f}%,"
              f" {point['nf']} single fingers {fingers:.5g}, {100 * (fingers / device - 1):+.3f}%")
        if figure in ("id", "gm", "cgg") and abs(error) > 0.01:
            misses.append(f"{figure} {100 * error:+.2f}%")
    assert not misses, f"{name} at {corner} is off by more than 1%: {', '.join(misses)}"


# Compare the table with the terminal values of an ac run
#
# The device's own gm, gds and Cgg leave out its source and drain
# resistance, which the ac run sees. The difference stays within a few per
# cent at these points, and a missing overlap capacitance or a lost factor
# would not. pfet_01v8_lvt has a Cgd of only some 0.03 fF/um, and at ff_hot
# the terminal Cgd reads several per cent above the device's own, at every
# width and at the 5 um point of the first tables as well. The figures of
# the misses are from the test run of 2026-12-22.
AC_MISSES = {
    ("ff_hot", "pfet_01v8_lvt_w2"): "Cgd of the table 5.52e-17 F against 6.12e-17 F by ac, -9.8%",
    ("ff_hot", "pfet_01v8_lvt_w5"): "Cgd of the table 1.56e-16 F against 1.70e-16 F by ac, -8.5%",
    ("ff_hot", "pfet_01v8_lvt_w8"): "Cgd of the table 2.06e-16 F against 2.15e-16 F by ac, -4.6%",
}


@pytest.mark.parametrize("corner, name", on_grid_cases(False, AC_MISSES))
def test_tables_near_terminal_small_signal(corner, name):
    figures = corner_figures("device_points", corner)
    point = deck_points(ON_GRID)[name]
    result, _ = on_grid_lookups()[corner][name]
    misses = []
    for figure, value in device_figures(result, point["w"]).items():
        if figure == "id":
            continue
        terminal = figures[f"{name}_{figure}_ac"]
        error = value / terminal - 1
        print(f"{corner} {name} {figure}: table {value:.5g}, ac {terminal:.5g}, {100 * error:+.2f}%")
        if abs(error) > 0.03:
            misses.append(f"{figure} {100 * error:+.2f}%")
    assert not misses, f"{name} at {corner} is off the ac run by more than 3%: {', '.join(misses)}"


# Read the gate voltage back from gm/ID at every width
#
# At ss, -40 C the gm/ID of pfet_01v8 falls, dips and rises again above
# VGS 0.9 V, so its points there cross their own gm/ID first at a lower
# VGS on the falling side. The figures are from the test run of 2026-12-22.
ROUND_TRIP_MISSES = {
    ("ss_cold", "pfet_01v8_w2"): "VGS 1.05 V gives gm/ID 22.03 1/V, which reads back at 0.858 V,"
                                 " before the dip to 20.94 1/V at 0.94 V",
    ("ss_cold", "pfet_01v8_w5"): "VGS 1.0 V gives gm/ID 21.04 1/V, which reads back at 0.918 V,"
                                 " before the dip to 20.77 1/V at 0.96 V",
    ("ss_cold", "pfet_01v8_w8"): "VGS 1.0 V gives gm/ID 20.92 1/V, which reads back at 0.938 V,"
                                 " before the dip to 20.78 1/V at 0.96 V",
}


@pytest.mark.parametrize("corner, name", on_grid_cases(False, ROUND_TRIP_MISSES))
def test_gmid_lookup_returns_gate_voltage(corner, name):
    point = deck_points(ON_GRID)[name]
    forward, backward = on_grid_lookups()[corner][name]
    print(f"{corner} {name}: VGS {point['vgs']} V gives gm/ID {forward['gm_id']:.4f} 1/V"
          f" and back {backward['vgs']:.5f} V")
    assert backward["vgs"] == pytest.approx(point["vgs"], abs=1e-4)


# Interpolate between grid points in L, VDS and VGS at once at 5 um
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


@functools.lru_cache(maxsize=None)
def between_lookups():
    """Look up every device of the between deck by VGS and by its own gm/ID, in one tclsh"""
    points = deck_points(BETWEEN)
    figures = corner_figures("device_between", "tt")
    requests = []
    for name, point in points.items():
        assert point["w"] == REFERENCE_FINGER and point["nf"] == 1, f"{name} is not one 5 um finger"
        gmid = figures[f"{name}_gm"] / figures[f"{name}_id"]
        requests += [(point["model"], "tt", 27, REFERENCE_FINGER, point["l"], point["vds"], "-vgs", point["vgs"]),
                     (point["model"], "tt", 27, REFERENCE_FINGER, point["l"], point["vds"], "-gmid", gmid)]
    results = lookups(requests)
    return {name: (results[2 * index], results[2 * index + 1]) for index, name in enumerate(points)}


@pytest.mark.parametrize("name", between_cases())
def test_tables_between_grid_points(name):
    figures = corner_figures("device_between", "tt")
    point = deck_points(BETWEEN)[name]
    by_gate, by_gmid = between_lookups()[name]
    gmid = figures[f"{name}_gm"] / figures[f"{name}_id"]
    print(f"{name}: {point['model']} at L {point['l']} um, VDS {point['vds']} V, VGS {point['vgs']} V,"
          f" gm/ID {gmid:.3f} 1/V")
    misses = []
    for way, result in [("by VGS", by_gate), ("by gm/ID", by_gmid)]:
        for figure, value in device_figures(result, point["w"]).items():
            device = figures[f"{name}_{figure}"]
            error = value / device - 1
            print(f"  {way} {figure}: table {value:.5g}, device {device:.5g}, {100 * error:+.2f}%")
            if figure in ("id", "gm", "cgg") and abs(error) > 0.05:
                misses.append(f"{way} {figure} {100 * error:+.1f}%")
    print(f"  by gm/ID VGS: table {by_gmid['vgs']:.4f} V, device {point['vgs']} V")
    assert not misses, f"{name} is off by more than 5%: {', '.join(misses)}"


# Compare a 10 um finger of nfet_g5v0d10v5 with the 10 um and 5 um tables
#
# The kit bins its models in width, so the 5 um table read for a 10 um
# finger is off, most in weak inversion at short L and in gds. The 10 um
# table must hold ID, gm, gds, Cgg and Cgd within 1%. The 5 um figures are
# printed for the guide and held to nothing.
@functools.lru_cache(maxsize=None)
def width_lookups():
    """Look up every device of the width deck in the 10 um and the 5 um tables, in one tclsh"""
    points = deck_points(WIDTH_DECK)
    requests = []
    for point in points.values():
        assert point["w"] == COMPARED_FINGER and point["nf"] == 1
        for width in (COMPARED_FINGER, REFERENCE_FINGER):
            requests.append((point["model"], "tt", 27, width, point["l"], point["vds"], "-vgs", point["vgs"]))
    results = lookups(requests)
    return {name: (results[2 * index], results[2 * index + 1]) for index, name in enumerate(points)}


@pytest.mark.parametrize("name", list(deck_points(WIDTH_DECK)))
def test_width_tables_against_finger(name):
    figures = corner_figures("device_width", "tt")
    point = deck_points(WIDTH_DECK)[name]
    own, reference = width_lookups()[name]
    print(f"{name}: {point['model']} {point['w']:g} um finger at L {point['l']:g} um, VDS {point['vds']:g} V,"
          f" VGS {point['vgs']:g} V, gm/ID {figures[f'{name}_gm'] / figures[f'{name}_id']:.2f} 1/V")
    misses = []
    for figure in FIGURES:
        device = figures[f"{name}_{figure}"]
        wide = device_figures(own, point["w"])[figure]
        narrow = device_figures(reference, point["w"])[figure]
        error = wide / device - 1
        print(f"{name} {figure}: device {device:.5g}, {COMPARED_FINGER} um table {100 * error:+.3f}%,"
              f" {REFERENCE_FINGER} um table {100 * (narrow / device - 1):+.2f}%")
        if abs(error) > 0.01:
            misses.append(f"{figure} {100 * error:+.2f}%")
    assert not misses, f"{name}: the {COMPARED_FINGER} um table is off by more than 1%: {', '.join(misses)}"


# Find tables for every finger that the design draws
#
# The sizes give W and nf of error_amp, and the LDO half bench draws the
# pass device MP and its replica MC itself.
def test_design_fingers_have_tables():
    script = (
        "set sizes [denimslope::sizes::load]\n"
        "dict for {cell instances} $sizes {\n"
        "    foreach instance [dict keys $instances] {\n"
        "        set device [denimslope::sizes::device $sizes $cell $instance]\n"
        "        puts [list $cell $instance [dict get $device model] [dict get $device W] [dict get $device nf]]\n"
        "    }\n"
        "}\n")
    fingers = []
    for line in tcl_output(script).strip().splitlines():
        cell, instance, model, width, count = line.split()
        fingers.append((f"{cell} {instance}", model, float(width), int(count)))
    assert len(fingers) >= 16, f"the sizes hold only {len(fingers)} devices"
    text = LDO_HALF.read_text()
    for instance in ("XMP", "XMC"):
        found = re.findall(rf"^{instance} \S+ \S+ \S+ \S+ sky130_fd_pr__(\w+) L=\S+ W=(\S+) nf=(\d+) ", text, re.M)
        assert len(found) == 1, f"{LDO_HALF} places {instance} {len(found)} times"
        model, width, count = found[0]
        fingers.append((f"ldo_half {instance}", model, float(width), int(count)))
    missing = []
    for where, model, width, count in fingers:
        assert model in table_widths(), f"{where} is a {model}, which has no tables"
        tabulated = any(abs(width / count - listed) <= 1e-9 * listed for listed in table_widths()[model])
        print(f"{where}: {model} W {width:g} um nf {count}, finger {width / count:g} um,"
              f" {'tabulated' if tabulated else 'NO TABLE'}")
        if not tabulated:
            missing.append(f"{where} ({model}, {width / count:g} um)")
    assert not missing, f"fingers without tables: {', '.join(missing)}"


# Build one device's tables inside xschem and inside Magic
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
    print("running:", " ".join(command), flush=True)
    result = subprocess.run(command, cwd=ROOT, env=dict(os.environ, HOME=str(home)),
                            stdin=subprocess.DEVNULL, capture_output=True, text=True,
                            timeout=TIMEOUT)
    print(result.stdout[-3000:])
    print(result.stderr[-3000:])
    assert "build done" in result.stdout
    built = sorted(path.name for path in folder.glob("*.tsv"))
    expected = sorted(table_path("nfet_01v8", "tt", 27, width).name for width in table_widths()["nfet_01v8"])
    print("built:", ", ".join(built))
    assert built == expected
    for name in built:
        assert (folder / name).read_text() == (TABLES / name).read_text(), f"{name} differs from make tables"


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
    assert "pfet_01v8 ss: ngspice or its conversion failed" in result.stderr
    left = sorted(path.name for path in (tmp_path / "tables").glob("*.tsv*"))
    assert not left, f"the failed build left {left}"
