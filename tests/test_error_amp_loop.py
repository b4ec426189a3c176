"""Error amplifier loop bench tests"""

# benches/error_amp_loop.py in three ways. One point of bench error_amp_loop
# under `signoff sim --schematic` against the bench's reading before the
# crossing finder, the meas deck tests/cases/error_amp_loop_meas.spice. The
# whole command on made-up loops, with tests/cases/fake_ngspice.py in place
# of ngspice, among them a loop that passes -180 degrees above unity and
# runs that must fail. And its small parts on made-up inputs.

import cmath
import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests" / "cases"))

import error_amp_loop  # noqa: E402
import fake_ngspice  # noqa: E402
from crossings import Band, Crossing, LoopError, read_wrdata  # noqa: E402
from signoff_sim import simulate, value  # noqa: E402
from test_crossings import bisect  # noqa: E402

SIGNOFF = "signoff/shuntldo.toml"
CHECKS = "tests/cases/error_amp_checks.toml"
SCRIPT = ROOT / "benches" / "error_amp_loop.py"
CIRCUIT = ROOT / "benches" / "error_amp_loop.spice"
FAKE = ROOT / "tests" / "cases" / "fake_ngspice.py"


# Read a loop the way the meas lines did
def first_crossing_reading(path):
    """Return (MHz, margin) of the first crossing of an AC file of v(pg) and v(vref)

    This is the reading of the meas deck: the first point where loop_db
    passes 0 dB, placed linearly in frequency, and 180 degrees plus the
    phase there, unwrapped along the sweep as cph does.
    """
    frequencies, (pg, vref) = read_wrdata(path, 2)
    loop = [-out / into for out, into in zip(pg, vref)]
    levels = [20 * math.log10(abs(value)) for value in loop]

    # Unwrap the phase as cph does
    phases = [math.degrees(cmath.phase(loop[0]))]
    for before, after in zip(loop, loop[1:]):
        phases.append(phases[-1] + math.degrees(cmath.phase(after / before)))

    # Interpolate the first crossing
    for index in range(len(loop) - 1):
        low, high = levels[index], levels[index + 1]
        if (low > 0) != (high > 0):
            share = low / (low - high)
            frequency = frequencies[index] + share * (frequencies[index + 1] - frequencies[index])
            phase = phases[index] + share * (phases[index + 1] - phases[index])
            return frequency / 1e6, 180 + phase
    raise AssertionError(f"{path} never crosses 0 dB")


# Run the command on a made-up loop
def run_made_up(folder, loop, fault=""):
    """Run benches/error_amp_loop.py with the made-up ngspice and return the finished process"""
    bin_folder = folder / "bin"
    bin_folder.mkdir()
    ngspice = bin_folder / "ngspice"
    ngspice.write_text(f'#!/bin/sh\nexec "{sys.executable}" "{FAKE}" "$@"\n')
    ngspice.chmod(0o755)
    header = folder / "header.spice"
    header.write_text("* made up\n.param vdd=1.2\n.param vin=1.8\n")
    netlist = folder / "cells.spice"
    netlist.write_text(".subckt error_amp VIN VSS VREF FB PG IBIAS\n.ends\n")
    environment = {key: word for key, word in os.environ.items() if not key.startswith(("SIGNOFF_", "FAKE_"))}
    environment.update(PATH=f"{bin_folder}{os.pathsep}{environment['PATH']}", SIGNOFF_DIR=str(folder),
                       SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist), SIGNOFF_VIN="1.8",
                       SIGNOFF_CORNER="made_up", FAKE_LOOP=loop, FAKE_FAULT=fault)
    return subprocess.run([sys.executable, str(SCRIPT), str(CIRCUIT)], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=120)


# Read the figures that the command printed
def figures_printed(text):
    """Return {name: value} of the "name = number" lines, each printed once"""
    figures = {}
    for line in text.splitlines():
        name, equals, number = line.partition(" = ")
        if equals and name.isidentifier():
            assert name not in figures, f"{name} printed twice"
            figures[name] = float(number)
    return figures


# Compare the bench with the meas reading at tt, VIN 1.8 V
def test_bench_against_meas_reading(say):
    folder, _ = simulate(SIGNOFF, "error_amp_loop", "tt", "vin=1.8")
    printed = figures_printed((folder / "error_amp_loop" / "tt_vin_1.8" / "command.log").read_text())
    finder_pm, finder_mhz, finder_gain = printed["pm_deg"], printed["crossover_mhz"], printed["gain_db"]
    _, rows = simulate(CHECKS, "error_amp_loop_meas", "tt")
    meas_pm = value(rows, "check_meas_pm", "tt vin=1.8")
    meas_mhz = value(rows, "check_meas_crossover", "tt vin=1.8")
    meas_gain = value(rows, "check_meas_gain", "tt vin=1.8")
    say(f"finder {finder_pm:.3f} deg at {finder_mhz:.4f} MHz, {finder_gain:.3f} dB; "
        f"meas {meas_pm:.3f} deg at {meas_mhz:.4f} MHz, {meas_gain:.3f} dB")
    assert abs(finder_pm - meas_pm) <= 0.5
    assert finder_mhz == pytest.approx(meas_mhz, rel=0.01)
    assert finder_gain == pytest.approx(meas_gain, abs=0.01)

    # Hold the test's first-crossing reading to meas on the bench's coarse sweep
    run = folder / "error_amp_loop" / "tt_vin_1.8"
    reading_mhz, reading_pm = first_crossing_reading(run / "round0_band0.txt")
    say(f"first-crossing reading of the bench's coarse sweep {reading_pm:.3f} deg at {reading_mhz:.4f} MHz")
    assert abs(reading_pm - meas_pm) <= 0.5
    assert reading_mhz == pytest.approx(meas_mhz, rel=0.01)

    # Hold PG at pg_level, VIN - 1.0 V, within A1's offset
    figures = figures_printed((run / "command.log").read_text())
    say(f"PG at {figures['pg_v']:.4f} V against pg_level 0.8 V")
    assert abs(figures["pg_v"] - 0.8) < 0.01


# Read a simple made-up loop against its closed form
def test_made_up_simple_loop(tmp_path, say):
    done = run_made_up(tmp_path, "simple")
    assert done.returncode == 0, done.stderr
    figures = figures_printed(done.stdout)
    loop = fake_ngspice.LOOPS["simple"]
    crossing = bisect(loop, 1e7, 1e8)
    margin = 180 - math.degrees(math.atan(crossing / 50e3) + math.atan(crossing / 100e6))
    say(f"simple loop: {figures['pm_deg']:.3f} deg at {figures['crossover_mhz']:.5g} MHz, "
        f"closed form {margin:.3f} deg at {crossing / 1e6:.5g} MHz")
    assert figures["pm_deg"] == pytest.approx(margin, abs=0.01)
    assert figures["crossover_mhz"] == pytest.approx(crossing / 1e6, rel=1e-4)
    assert figures["gain_db"] == pytest.approx(20 * math.log10(abs(loop(1.0))), abs=1e-3)
    assert figures["pg_v"] == fake_ngspice.PG_LEVEL


# Read a made-up loop that passes -180 degrees above unity as unstable
# The first crossing near 48 MHz keeps 64 degrees. A resonant pole pair at
# 200 MHz lifts |T| back above unity and turns the phase through -180
# degrees there, so the last crossing, near 210 MHz, lies beyond it.
def test_made_up_loop_past_180_above_unity(tmp_path, say):
    done = run_made_up(tmp_path, "resonant")
    assert done.returncode == 0, done.stderr
    figures = figures_printed(done.stdout)
    old_mhz, old_pm = first_crossing_reading(tmp_path / "round0_band0.txt")
    say(f"finder {figures['pm_deg']:.3f} deg, highest crossing {figures['crossover_mhz']:.5g} MHz; "
        f"first-crossing reading {old_pm:.3f} deg at {old_mhz:.5g} MHz")
    assert old_pm > 60
    assert figures["pm_deg"] < -90
    loop = fake_ngspice.LOOPS["resonant"]
    assert figures["crossover_mhz"] == pytest.approx(bisect(loop, 2.01e8, 3e8) / 1e6, rel=1e-4)
    assert "1 axis crossings below" in done.stdout


# Fail every run that gives no decided figure
@pytest.mark.parametrize("loop, fault, message", [
    ("simple", "exit", "ngspice failed in round0"),
    ("simple", "missing", "cannot read AC output"),
    ("simple", "garbled", "columns, expected 6"),
    ("simple", "no_level", "0 operating-point lines"),
    ("low", "", "never crosses unity"),
    ("high", "", "still 10 at 1e+09 Hz"),
    ("undamped", "", "too fast to place"),
])
def test_made_up_failures(tmp_path, loop, fault, message, say):
    done = run_made_up(tmp_path, loop, fault)
    say(f"{loop} loop, fault {fault or 'none'}: exit {done.returncode}, {done.stderr.strip()}")
    assert done.returncode == 1
    assert message in done.stderr
    assert "pm_deg = " not in done.stdout


# Exit non-zero outside signoff or without a circuit
@pytest.mark.parametrize("arguments, message", [
    ([str(CIRCUIT)], "SIGNOFF_DIR is not set"),
    ([], "usage"),
    ([str(ROOT / "benches" / "nothing.spice")], "no circuit file"),
])
def test_bench_refused(arguments, message, say):
    environment = {key: word for key, word in os.environ.items() if not key.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, str(SCRIPT), *arguments], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)
    say(f"arguments {arguments or 'none'}: exit {done.returncode}, {done.stderr.strip()}")
    assert done.returncode == 1
    assert message in done.stderr


# Take the least margin and the highest crossing in both orders
@pytest.mark.parametrize("margins", [(20.0, 70.0), (70.0, 20.0)])
def test_figures_in_both_orders(margins, say):
    found = [Crossing(4e7, margins[0], 0.0, False), Crossing(9e7, margins[1], 0.0, False)]
    least, highest = error_amp_loop.figures(found)
    say(f"margins {margins}: least {least}, highest {highest} MHz")
    assert least == 20.0 and highest == 90.0
    assert error_amp_loop.figures(found[::-1]) == (least, highest)


# Fail an empty list of crossings
def test_figures_without_crossing():
    print("no crossings")
    with pytest.raises(LoopError, match="never crosses"):
        error_amp_loop.figures([])


# Repeat the header's parameters after the circuit
def test_deck_repeats_parameters(tmp_path, say):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.include models.spice\n.param vdd=1.2\n.param pg_level=0.5\n.param vin=1.4\n")
    text = error_amp_loop.deck("round0", CIRCUIT, header, "cells.spice", [Band(1.0, 1e9, 100, "dec")], True)
    say("deck of round 0 with pg_level set")
    assert text.index(f'.include "{CIRCUIT}"') < text.index(".param pg_level=0.5")
    assert text.index('.include "cells.spice"') < text.index(f'.include "{CIRCUIT}"')
    assert "ac dec 100 1 1000000000" in text and "wrdata round0_band0.txt v(pg) v(vref)" in text
    assert text.count("\nop\n") == 1
    later = error_amp_loop.deck("round1", CIRCUIT, header, "cells.spice", [Band(2.0, 3.0, 24)], False)
    assert "\nop\n" not in later


# Fail a header without parameters and a garbled PG level
def test_garbled_inputs(tmp_path, say):
    header = tmp_path / "header.spice"
    header.write_text("* no parameters\n")
    say("header without parameters, PG level not a number")
    with pytest.raises(error_amp_loop.BenchError, match="sets no parameters"):
        error_amp_loop.header_parameters(header)
    with pytest.raises(error_amp_loop.BenchError, match="not a number"):
        error_amp_loop.pg_level("operating point pg_v 0.8x\n")
    with pytest.raises(error_amp_loop.BenchError, match="expected 1"):
        error_amp_loop.pg_level("operating point pg_v 0.8\noperating point pg_v 0.8\n")


# Fail an AC file whose VREF does not move
def test_still_vref(tmp_path, say):
    path = tmp_path / "band.txt"
    path.write_text("1.0 -100 0 1.0 0 0\n10.0 -90 -10 10.0 1 0\n")
    say("VREF at 0 in the first point")
    with pytest.raises(LoopError, match="VREF does not move"):
        error_amp_loop.band_loop(path)
