"""Error amplifier loop gain"""

# The command of benches error_amp_loop and error_amp_loop_pass. signoff
# runs it once for each corner and VIN in the run folder $SIGNOFF_DIR, with
# the circuit file of the bench as its argument. The circuit closes A1 in
# unity feedback through a 1 GH inductor and drives VREF through 1 F, so the
# loop gain is T = -v(pg)/v(vref). The script adds its own control section,
# sweeps the loop and finds every unity-gain crossing with the finder of
# benches/crossings.py, which adds AC points round by round where the loop
# needs them and counts the crossings of the negative real axis left of -1.
#
# It prints, once per run, pg_v from the operating point, gain_db at 1 Hz,
# pm_deg, the least margin over every crossing, and crossover_mhz, the
# highest crossing. A failed ngspice run, a missing or garbled AC file, a
# loop that never crosses unity and an undecided loop exit non-zero, which
# voids the run.

import math
import os
import re
import sys
from pathlib import Path

from crossings import Band, Finder, LoopError, read_wrdata
from spice import BenchError, header_parameters, run

# Coarse sweep, whose first point at 1 Hz gives gain_db
COARSE = [Band(1.0, 1e9, 100, "dec")]

# Operating-point line of the first round
LEVEL = re.compile(r"(?m)^operating point pg_v (\S+)$")


# Write one round's deck
def deck(stem, circuit, header, netlist, bands, first):
    """Return the deck that sweeps every band of one round"""
    lines = [
        f"error_amp loop {stem}",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{circuit}"',
        *header_parameters(header),
        "",
        ".control",
        "set num_threads=1",
    ]
    if first:
        lines += ["op", "let pg_v = v(pg)", 'echo "operating point pg_v $&pg_v"']
    for number, band in enumerate(bands):
        lines += [band.command(), f"wrdata {stem}_band{number}.txt v(pg) v(vref)"]

        # Drop the written plot, since ngspice keeps every plot of a run
        lines += ["destroy all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# Run ngspice on one round
def simulate(folder, stem, circuit, header, netlist, bands, first):
    """Run one round and return its log"""
    for old in folder.glob(f"{stem}_band*.txt"):
        old.unlink()
    return run(folder, stem, deck(stem, circuit, header, netlist, bands, first))


# Read one band
def band_loop(path):
    """Return the frequencies and loop gain -v(pg)/v(vref) of one band's file"""
    frequencies, (pg, vref) = read_wrdata(path, 2)
    if any(value == 0 for value in vref):
        raise LoopError(f"{path}: VREF does not move under the drive")
    return frequencies, [-out / into for out, into in zip(pg, vref)]


# Read PG's level
def pg_level(log):
    """Return PG's voltage from the first round's log"""
    found = LEVEL.findall(log)
    if len(found) != 1:
        raise BenchError(f"the first round printed {len(found)} operating-point lines, expected 1")
    try:
        level = float(found[0])
    except ValueError:
        raise BenchError(f"PG's level is not a number: {found[0]!r}") from None
    if not math.isfinite(level):
        raise BenchError(f"PG's level is not finite: {found[0]}")
    return level


# Find every crossing, round by round
def measure(folder, circuit, header, netlist):
    """Return (finder, PG level, gain at 1 Hz) after every round"""
    finder = Finder(COARSE)
    level = gain = None
    number = 0
    while bands := finder.pending():
        stem = f"round{number}"
        print(f"{circuit.stem}: round {number}, {len(bands)} bands", flush=True)
        log = simulate(folder, stem, circuit, header, netlist, bands, number == 0)
        for index in range(len(bands)):
            frequencies, loop = band_loop(folder / f"{stem}_band{index}.txt")
            finder.add(frequencies, loop)

            # Take the gain at the coarse sweep's first point
            if number == 0 and index == 0:
                gain = 20 * math.log10(abs(loop[0]))
        if number == 0:
            level = pg_level(log)
        number += 1
    return finder, level, gain


# Figures of the crossings
def figures(found):
    """Return (least margin, highest crossing in MHz) over every crossing"""
    if not found:
        raise LoopError("the loop gain never crosses unity")
    least = min(crossing.margin for crossing in found)
    highest = max(crossing.frequency for crossing in found)
    return least, highest / 1e6


def main(arguments):
    if len(arguments) != 1:
        raise BenchError("usage: error_amp_loop.py CIRCUIT, the bench's circuit file")
    circuit = Path(arguments[0]).resolve()
    if not circuit.is_file():
        raise BenchError(f"no circuit file {arguments[0]}")
    environment = os.environ
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VIN"):
        if name not in environment:
            raise BenchError(f"{name} is not set: signoff runs this bench on a row with at = {{vin = [...]}}")
    folder = Path(environment["SIGNOFF_DIR"])
    print(f"{circuit.stem}: {circuit.name} at corner {environment.get('SIGNOFF_CORNER', 'unnamed')}, "
          f"VIN {environment['SIGNOFF_VIN']} V", flush=True)

    # Find the crossings
    finder, level, gain = measure(folder, circuit, environment["SIGNOFF_HEADER"], environment["SIGNOFF_NETLIST"])
    found = finder.crossings()
    least, highest = figures(found)
    for crossing in found:
        print(f"{circuit.stem}: crossing at {crossing.frequency / 1e6:.5g} MHz, "
              f"{'rising' if crossing.rising else 'falling'}, wrapped phase {crossing.phase:.2f} deg, "
              f"{crossing.axis_crossings} axis crossings below, margin {crossing.margin:.3f} deg")
    print(f"{circuit.stem}: {len(finder.samples)} AC points in {finder.round + 1} rounds")

    # Print each figure once
    print(f"pg_v = {level:.5g}")
    print(f"gain_db = {gain:.5g}")
    print(f"pm_deg = {least:.3f}")
    print(f"crossover_mhz = {highest:.5g}", flush=True)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (BenchError, LoopError, OSError) as error:
        print(f"error_amp_loop failed: {error}", file=sys.stderr)
        sys.exit(1)
