"""LDO half loop gain"""

# The command of bench ldo_loop. signoff runs it once for each corner, VIN
# and sample, in the run folder $SIGNOFF_DIR. It places error_amp and the
# PG driver pg_driver from $SIGNOFF_NETLIST into the LDO half of
# benches/ldo_half.spice, breaks the loop at FB with a Tian probe, and finds
# every unity-gain crossing at each C_L and load with the finder of
# benches/crossings.py.
#
# The C_L and load of the worst point are searched, not only sampled. The
# bench runs a grid of C_L and loads, then refines around every local least
# of the grid with the search of benches/range_search.py, each refined point
# a full crossing search. A batch is the set of points that one step of the
# search asks for, and each round of a batch's crossing search is one
# ngspice run over every point of the batch that still needs AC points. It
# prints pm_deg, the least margin over all crossings, and crossover_mhz, the
# highest crossing, for every grid and refined point. A failed ngspice run,
# an undecided loop or an unsettled search exits non-zero, which voids the
# run.
#
# The option --form chooses the grid. The full grid runs in `make
# characterise`, and the short grid, half as dense in log along each axis,
# runs in CI. Each top configuration passes it from its [vars] entry
# ldo_loop_form. A missing or unknown form exits with status 2.

import argparse
import math
import os
import re
import sys
from pathlib import Path

from crossings import Band, Finder, LoopError, read_wrdata, tian
from range_search import Axis, Search, SearchError
from spice import BenchError, run
from spice import number as spice_number

ROOT = Path(__file__).resolve().parent.parent
HALF = ROOT / "benches" / "ldo_half.spice"

# C_L grid, four points a decade from 100 pF and the range's end at 300 nF
CAPACITORS = [100e-12 * 10 ** (index / 4) for index in range(14)] + [300e-9]

# Load grid up to min(15 mA, Iin - 2 mA)
# MP carries the load and the divider's 10 uA, and that current changes by a
# factor of two or less between neighbouring loads. VIN below 1.5 V is the
# low end of the trimmed line, Iin 10 mA.
LOW_END_VIN = 1.5
LOADS_BELOW_5MA = [0.0, 10e-6, 30e-6, 70e-6, 150e-6, 300e-6, 600e-6, 1.2e-3, 2.4e-3, 4.8e-3]
LOADS_LOW_END = LOADS_BELOW_5MA + [8e-3]
LOADS_HIGH_END = LOADS_BELOW_5MA + [9.6e-3, 15e-3]

# Short grid of CI, two C_L a decade from 100 pF and 300 nF last
SHORT_CAPACITORS = [100e-12 * 10 ** (index / 2) for index in range(7)] + [300e-9]

# Short load grid, MP's current four times or less between neighbouring loads
SHORT_LOADS_BELOW_5MA = [0.0, 30e-6, 150e-6, 600e-6, 2.4e-3]
SHORT_LOADS_LOW_END = SHORT_LOADS_BELOW_5MA + [8e-3]
SHORT_LOADS_HIGH_END = SHORT_LOADS_BELOW_5MA + [9.6e-3, 15e-3]

# Grid of each form, C_L and the loads at each end of the line
FORMS = {
    "full": (CAPACITORS, LOADS_LOW_END, LOADS_HIGH_END),
    "short": (SHORT_CAPACITORS, SHORT_LOADS_LOW_END, SHORT_LOADS_HIGH_END),
}

# Coarse sweep of every point
COARSE = [Band(1.0, 1e9, 100, "dec")]

# Divider of ldo_half.spice, for the expected double zero
FEEDBACK = 0.75
DIVIDER_PARALLEL = 22.5e3

# Dense band around the expected double zero
DENSE_SPAN = 4.0
DENSE_POINTS = 1000

OPERATING_POINT = {
    "gm_pass": "@m.xmp.msky130_fd_pr__pfet_g5v0d10v5[gm]",
    "gds_pass": "@m.xmp.msky130_fd_pr__pfet_g5v0d10v5[gds]",
    "cgg_pass": "@m.xmp.msky130_fd_pr__pfet_g5v0d10v5[cgg]",
    "gm_replica": "@m.xmc.msky130_fd_pr__pfet_g5v0d10v5[gm]",
    "gds_replica": "@m.xmc.msky130_fd_pr__pfet_g5v0d10v5[gds]",
    "id_replica": "@m.xmc.msky130_fd_pr__pfet_g5v0d10v5[id]",
    "gm_follower": "@m.xmf.msky130_fd_pr__pfet_01v8_lvt[gm]",
    "cs_farad": "@c.xcs.c1[capacitance]",
    "rs_volt": "v(cs)-v(cs_bottom)",
    "pg_volt": "v(pg)",
    "gate_volt": "v(gate)",
    "vout_volt": "v(vout)",
}


# Write a value with its SPICE prefix
def spice_text(value):
    """Return a value with four digits and a prefix, such as 177.8p"""
    if value == 0:
        return "0"
    for prefix, scale in (("m", 1e-3), ("u", 1e-6), ("n", 1e-9), ("p", 1e-12)):
        if abs(value) >= scale * (1 - 5e-5) and abs(value) < scale * 1000:
            return f"{value / scale:.4g}{prefix}"
    return f"{value:.4g}"


# Axes of the run
def axes(environment, form="full"):
    """Return the C_L and load axes of the run on the grid of form

    SIGNOFF_VIN chooses the load range. SIGNOFF_CL and SIGNOFF_LOAD, which a
    row's at or `signoff sim --at` may set, fix that axis at one value, and
    the search then runs along the other.
    """
    if form not in FORMS:
        raise BenchError(f"unknown form {form!r}: the forms are {', '.join(FORMS)}")
    grid_capacitors, loads_low_end, loads_high_end = FORMS[form]
    if "SIGNOFF_VIN" not in environment:
        raise BenchError("SIGNOFF_VIN is not set: the bench needs a row with at = {vin = [...]}")
    vin = spice_number(environment["SIGNOFF_VIN"])
    loads = loads_low_end if vin < LOW_END_VIN else loads_high_end
    capacitors = [spice_number(environment["SIGNOFF_CL"])] if "SIGNOFF_CL" in environment else grid_capacitors
    loads = [spice_number(environment["SIGNOFF_LOAD"])] if "SIGNOFF_LOAD" in environment else loads
    try:
        return [Axis("C_L", capacitors), Axis("load", loads)]
    except SearchError as error:
        raise BenchError(str(error)) from None


# Expected double zero
def double_zero_hz(values, capacitor):
    """Return omega_n / 2 pi = sqrt(beta gm1 / (K C_L)) / 2 pi, K = gm2 Ro Cs Rx"""
    resistor = abs(values["rs_volt"] / values["id_replica"])
    output = 1 / (values["gds_replica"] + 1 / (resistor + 1 / values["gm_follower"]))
    constant = values["gm_replica"] * output * values["cs_farad"] * DIVIDER_PARALLEL
    return math.sqrt(FEEDBACK * values["gm_pass"] / (constant * capacitor)) / (2 * math.pi)


# Write one round's deck
def deck(stem, work, header, netlist):
    """Return the deck that sweeps every band of every point in work"""
    lines = [
        f"ldo_loop {stem}",
        f'.include "{HALF}"',
        f'.include "{header}"',
        f'.include "{netlist}"',
        "",
        "Vvin vin 0 {vin}",
        "Vref vref 0 0.9",
        "Ibias vin ibias 5u",
        "Idriverbias vin driverbias 5u",
        "",
        "* A1 with its inputs swapped into the PG driver",
        "xdut vin 0 fb vref gate ibias error_amp",
        "xdriver vin 0 gate pg driverbias pg_driver",
        "",
        "* Tian probe between the divider and FB",
        "Vprobe fb divided dc 0 ac 0",
        "Iprobe 0 divided dc 0 ac 0",
        "",
        "Cload vout 0 100p",
        "Iload vout 0 dc 0",
        "",
        ".control",
        "set num_threads=1",
    ]
    for index, (capacitor, load), bands, first in work:
        lines += [f"alter cload = {capacitor:.9g}", f"alter iload dc = {load:.9g}"]
        if first:
            lines += ["op"]
            for name, expression in OPERATING_POINT.items():
                lines += [f"let {name} = {expression}", f'echo "point {index} {name} $&{name}"']
        for number, band in enumerate(bands):
            band_stem = f"{stem}_point{index}_band{number}"
            for source, other, run in (("vprobe", "iprobe", "voltage"), ("iprobe", "vprobe", "current")):
                lines += [f"alter {source} acmag=1", f"alter {other} acmag=0", band.command(),
                          f"wrdata {band_stem}_{run}.txt v(fb) v(divided) i(vprobe)"]

            # Drop the written plots, since ngspice keeps every plot of a run in memory
            lines += ["destroy all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# Run ngspice on one round
def simulate(folder, stem, work, header, netlist):
    """Run one round and return {point index: operating-point values}"""
    for old in folder.glob(f"{stem}_point*_band*.txt"):
        old.unlink()
    text = run(folder, stem, deck(stem, work, header, netlist))

    # Read the operating-point lines
    values = {}
    for index, name, number in re.findall(r"(?m)^point (\d+) (\w+) (\S+)$", text):
        values.setdefault(int(index), {})[name] = spice_number(number)
    return values


# Read one band's two runs
def band_loop(folder, stem):
    """Return the frequencies and loop gain of one band"""
    frequencies, voltage = read_wrdata(folder / f"{stem}_voltage.txt", 3)
    current_frequencies, current = read_wrdata(folder / f"{stem}_current.txt", 3)
    if current_frequencies != frequencies:
        raise LoopError(f"{stem}: the probe's two runs have different frequencies")
    return frequencies, tian(list(zip(*voltage)), list(zip(*current)))


# Find the crossings of every point of a batch
def measure(folder, batch, sweep, header, netlist):
    """Return [(crossings, bias)] for each (C_L, load) of sweep, in its order"""
    stem = f"batch{batch}_round"

    # Sweep the coarse bands and read each point's bias
    work = [(index, point, COARSE, True) for index, point in enumerate(sweep)]
    bias = simulate(folder, f"{stem}0", work, header, netlist)
    finders, dense_bands = {}, {}
    for index, (capacitor, _) in enumerate(sweep):
        if set(bias.get(index, {})) != set(OPERATING_POINT):
            raise BenchError(f"batch {batch} round 0 printed no full operating point for point {index}")
        zero = double_zero_hz(bias[index], capacitor)
        dense = Band(max(1.0, zero / DENSE_SPAN), min(1e9, zero * DENSE_SPAN), DENSE_POINTS, "dec")
        finders[index] = Finder(COARSE, [dense])

        # Hand on the coarse points, and keep the dense band for round 1
        dense_bands[index] = finders[index].pending()[len(COARSE):]
        for number in range(len(COARSE)):
            finders[index].add(*band_loop(folder, f"{stem}0_point{index}_band{number}"))
        bias[index]["zero_hz"] = zero

    # Refine every point until no point asks for more
    round_number = 0
    while True:
        work = []
        for index, finder in finders.items():
            bands = dense_bands.pop(index, []) + finder.pending()
            if bands:
                work.append((index, sweep[index], bands, False))
        if not work:
            break
        round_number += 1
        print(f"ldo_loop: batch {batch} round {round_number}, {sum(len(bands) for _, _, bands, _ in work)} "
              f"bands over {len(work)} points", flush=True)
        simulate(folder, f"{stem}{round_number}", work, header, netlist)
        for index, _, bands, _ in work:
            for number in range(len(bands)):
                finders[index].add(*band_loop(folder, f"{stem}{round_number}_point{index}_band{number}"))
    return [(finders[index].crossings(), bias[index]) for index in range(len(sweep))]


# Print one point
def report(kind, capacitor, load, found, bias):
    """Print a point's crossings and figures, and return its least margin"""
    least = min(crossing.margin for crossing in found)
    listed = ", ".join(f"{crossing.frequency / 1e6:.4g} MHz {crossing.margin:.1f} deg" for crossing in found)
    print(f"ldo_loop: {kind} point C_L {spice_text(capacitor)}F, load {spice_text(load)}A, "
          f"PG {bias['pg_volt']:.3f} V, GATE {bias['gate_volt']:.3f} V, expected double zero {bias['zero_hz'] / 1e6:.4g} MHz, "
          f"crossings {listed}")
    print(f"pm_deg = {least:.3f}")
    print(f"crossover_mhz = {found[-1].frequency / 1e6:.5g}", flush=True)
    return least


# Read the command line
def options(arguments):
    """Return the parsed options, exiting with status 2 on a missing or unknown form"""
    # Refuse shortened option names, so that a garbled option never passes
    parser = argparse.ArgumentParser(prog="ldo_loop.py", description="LDO half loop gain over C_L and load",
                                     allow_abbrev=False)
    parser.add_argument("--form", required=True, choices=sorted(FORMS),
                        help="grid of the search, short in CI and full in make characterise")
    return parser.parse_args(arguments)


def main(arguments):
    form = options(arguments).form
    environment = os.environ
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if name not in environment:
            raise BenchError(f"{name} is not set: signoff runs this bench")
    folder = Path(environment["SIGNOFF_DIR"])
    header, netlist = environment["SIGNOFF_HEADER"], environment["SIGNOFF_NETLIST"]
    search = Search(axes(environment, form))
    capacitors, loads = (len(axis.values) for axis in search.axes)
    print(f"ldo_loop: VIN {environment['SIGNOFF_VIN']} V, {form} grid of {capacitors} C_L by {loads} loads "
          f"at corner {environment.get('SIGNOFF_CORNER', 'unnamed')}", flush=True)

    # Run the grid, then each step of the walks
    batch = 0
    while requests := search.pending():
        kind = "grid" if batch == 0 else "refined"
        sweep = [search.values(position) for position in requests]
        print(f"ldo_loop: batch {batch}, {len(sweep)} {kind} points", flush=True)
        for position, (capacitor, load), (found, bias) in zip(
                requests, sweep, measure(folder, batch, sweep, header, netlist)):
            search.add(position, report(kind, capacitor, load, found, bias))
        batch += 1

    # Report where each walk ended and the least point
    for walk in search.walks:
        start, end = (search.values(position) for position in (walk.start, walk.centre))
        print(f"ldo_loop: walk from C_L {spice_text(start[0])}F, load {spice_text(start[1])}A "
              f"ended at C_L {spice_text(end[0])}F, load {spice_text(end[1])}A, {walk.figure:.3f} deg")
    position, least = search.least()
    capacitor, load = search.values(position)
    grid = len(search.grid())
    print(f"ldo_loop: least margin {least:.3f} deg at C_L {spice_text(capacitor)}F, load {spice_text(load)}A, "
          f"over {grid} grid and {len(search.points()) - grid} refined points, "
          f"{len(search.walks)} walks", flush=True)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (BenchError, LoopError, SearchError) as error:
        print(f"ldo_loop failed: {error}", file=sys.stderr)
        sys.exit(1)
