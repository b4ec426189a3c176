"""Error amplifier bench tests"""

# Each test runs a bench with `signoff sim ... --schematic`, reads its
# figures from spec/values.csv, and compares one with a second method. The
# benches come from signoff/shuntldo.toml. The decks that exist only for a
# test, and the rows that record their figures, come from
# tests/cases/error_amp_checks.toml.

import math
from pathlib import Path

import pytest
from signoff_sim import logged, printed, simulate, value

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
CASES = ROOT / "tests" / "cases"
SIGNOFF = "signoff/shuntldo.toml"
CHECKS = "tests/cases/error_amp_checks.toml"
NETLIST = ROOT / "build" / "netlist" / "error_amp.spice"
GATE_FARADS = 5.3e-12


def circuit(path):
    """Return the element lines of a deck, without title, comments and control"""
    lines = []
    for line in path.read_text().splitlines()[1:]:
        if line.strip().lower() == ".control":
            break
        if line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    return lines


def netlist_width(instance):
    """Read W of one instance from the schematic netlist"""
    for line in NETLIST.read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == instance.lower():
            for word in words:
                name, _, number = word.partition("=")
                if name.lower() == "w":
                    return float(number.rstrip("uU"))
    raise AssertionError(f"{instance} has no W in {NETLIST}")


# Keep each test deck's circuit equal to its bench's
@pytest.mark.parametrize("case, bench, changed", [
    ("error_amp_gm", "error_amp_loop", {}),
    ("error_amp_loop_meas", "error_amp_loop", {}),
    ("error_amp_stress_device", "error_amp_stress_op", {}),
    ("error_amp_pghigh", "error_amp_pglow", {"Vfb fb 0 0.85": ["Vfb fb 0 0.95"]}),
    ("error_amp_offset_series", "error_amp_offset",
     {"xdut vin 0 vref fb pg ibias error_amp":
      ["xdut vin 0 vref fb_pin pg ibias error_amp", "Vseries fb_pin fb {shift}"]}),
])
def test_case_decks_follow_their_benches(case, bench, changed, say):
    say(f"{case} against benches/{bench}.spice")
    expected = []
    for line in circuit(BENCHES / f"{bench}.spice"):
        expected += changed.get(line, [line])
    assert circuit(CASES / f"{case}.spice") == expected


# Crossover against gm times the mirror ratio over the gate capacitance
@pytest.mark.parametrize("vin", ["1.4", "1.8"])
def test_crossover_against_hand_figure(vin, say):
    folder, _ = simulate(SIGNOFF, "error_amp_loop", "tt", f"vin={vin}")
    _, probe = simulate(CHECKS, "error_amp_gm", "tt", f"vin={vin}")
    crossover, = logged(folder / "error_amp_loop" / f"tt_vin_{vin}" / "command.log")["crossover_mhz"]
    gm = value(probe, "check_gm", f"tt vin={vin}") * 1e-3

    # Form the hand figure
    ratio = netlist_width("XMPULLUP") / netlist_width("XMLOAD1")
    hand = gm * ratio / (2 * math.pi * GATE_FARADS) / 1e6
    say(f"vin {vin}: crossover {crossover:.2f} MHz, hand {hand:.2f} MHz "
          f"(gm {gm * 1e3:.4f} mS, mirror {ratio:g})")
    assert abs(crossover / hand - 1) <= 0.25


# Integrated noise against a hand sum of the density
@pytest.mark.parametrize("vin", ["1.4", "1.8"])
def test_noise_against_hand_sum(vin, say):
    folder, rows = simulate(SIGNOFF, "error_amp_noise", "tt", f"vin={vin}")
    total = value(rows, "ea_noise", f"tt vin={vin}")

    # Read the density that the bench wrote in its run folder
    files = list(folder.glob("error_amp_noise/*/error_amp_noise_density.txt"))
    assert len(files) == 1, f"expected one density file under {folder}, found {len(files)}"
    points = []
    for line in files[0].read_text().splitlines():
        if line.strip():
            frequency, density = line.split()[:2]
            points.append((float(frequency), float(density)))
    assert len(points) > 100, "density has too few points"
    assert points[0][0] == pytest.approx(100) and points[-1][0] == pytest.approx(1e5)

    # Integrate the density squared by the trapezoid rule
    power = sum((f2 - f1) * (d1 * d1 + d2 * d2) / 2
                for (f1, d1), (f2, d2) in zip(points, points[1:]))
    hand = math.sqrt(power) * 1e6
    say(f"vin {vin}: noise {total:.2f} uVrms, hand sum {hand:.2f} uVrms over {len(points)} points")
    assert abs(total / hand - 1) <= 0.05


# Offset moves with a source in series with FB
def test_offset_follows_series_source(say):
    _, rows = simulate(CHECKS, "error_amp_offset_series", "tt", "vin=1.8")
    plain = value(rows, "check_series_offset", "tt shift=0 vin=1.8")
    for shift_mv, shift in ((10, "10m"), (-10, "-10m")):
        where = f"tt shift={shift} vin=1.8"
        shifted = value(rows, "check_series_offset", where)
        move = shifted - plain
        say(f"series source {shift_mv:+d} mV: offset {plain:.3f} mV moves by {move:+.3f} mV")
        assert abs(move - shift_mv) <= 0.5
        assert value(rows, "check_series_offset_abs", where) == pytest.approx(abs(shifted))


# PG low with FB under VREF, near VIN with FB over it
def test_pglow_tells_low_from_high(say):
    folder, _ = simulate(SIGNOFF, "error_amp_pglow", "ss_cold")
    _, high = simulate(CHECKS, "error_amp_pghigh", "ss_cold")
    pg_low = printed(folder, "error_amp_pglow", "ss_cold")["pg_low_mv"]
    pg_high = value(high, "check_pg_high", "ss_cold")
    say(f"PG {pg_low:.1f} mV with FB low, {pg_high:.1f} mV with FB high")
    assert pg_low < 100
    assert pg_high > 0.8 * 1360
