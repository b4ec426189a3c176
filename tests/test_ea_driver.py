"""A1 with the PG driver bench tests"""

# Each test runs bench ea_driver with `signoff sim ... --schematic` and
# compares one of its figures with a second method: the source and sink
# currents with a sweep of the input, the transconductance into GATE by AC
# with A1's transconductance into its held output by a DC difference, and
# the phase lag with two single AC points.
# The second-method decks are tests/cases/ea_driver_sweep.spice and
# tests/cases/ea_driver_point.spice, registered in tests/cases/ldo_checks.toml.

from pathlib import Path

import pytest
from signoff_sim import simulate, value
from test_benches import circuit

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "ea_driver.spice"
CASES = ROOT / "tests" / "cases"
SIGNOFF = "signoff/shuntldo.toml"
CHECKS = "tests/cases/ldo_checks.toml"

# Keep each case deck's circuit equal to the bench's
@pytest.mark.parametrize("case", ["ea_driver_sweep", "ea_driver_point"])
def test_case_decks_follow_the_bench(case):
    print(f"{case} against benches/ea_driver.spice")
    assert circuit(CASES / f"{case}.spice") == circuit(BENCH)


# Run the bench once for the tests that read it
@pytest.fixture(scope="module")
def bench_rows():
    rows = {}
    for corner in ("tt", "ss_cold"):
        _, rows[corner] = simulate(SIGNOFF, "ea_driver", corner, "vin=1.352", missed=True)
    return rows


# Source and sink at the bench's inputs against the largest over a sweep
@pytest.mark.parametrize("corner", ["tt", "ss_cold"])
def test_source_and_sink_against_sweep(corner, bench_rows):
    where = f"{corner} vin=1.352"
    source = value(bench_rows[corner], "ea_gate_source", where)
    sink = value(bench_rows[corner], "ea_gate_sink", where)
    _, rows = simulate(CHECKS, "ea_driver_sweep", corner, "vin=1.352")
    sweep_source = value(rows, "check_sweep_source", where)
    sweep_sink = value(rows, "check_sweep_sink", where)
    print(f"{corner}: source {source:.2f} against {sweep_source:.2f} uA, sink {sink:.2f} against {sweep_sink:.2f} uA")
    assert source != pytest.approx(sink, rel=0.01)
    assert source == pytest.approx(sweep_source, rel=0.02)
    assert sink == pytest.approx(sweep_sink, rel=0.02)


# Transconductance into GATE against the held output's by a DC difference
# The GATE diode of about 2.4 kOhm takes all of A1's output current but the
# part that A1's own output conductance keeps, so the AC reading lies a few
# percent under the held one and never above it.
@pytest.mark.parametrize("corner", ["tt", "ss_cold"])
def test_gate_gm_against_held_output(corner, bench_rows):
    where = f"{corner} vin=1.352"
    gate_gm = value(bench_rows[corner], "ea_gate_gm", where)
    _, rows = simulate(CHECKS, "ea_driver_sweep", corner, "vin=1.352")
    held_gm = value(rows, "check_held_gm", where)
    print(f"{corner}: into GATE {gate_gm:.4f} mS by AC, output held {held_gm:.4f} mS by DC")
    assert held_gm > 0
    assert gate_gm <= held_gm
    assert gate_gm == pytest.approx(held_gm, rel=0.1)


# Transconductance into GATE against four times gm of the input device
# Listed miss: A1's output mirrors are four times its loads, so the hand
# figure is 4 gm of MFB. At VIN 1.352 V the bench reads 25% under it at tt
# (1.67 against 2.24 mS), and 11% under at 1.835 V. The mirrors' diodes
# carry their own gds, the pull-down mirror's two stages lose about 6%,
# and MCASP in triode lowers A1's output resistance at 1.352 V, none of
# which the hand figure holds.
@pytest.mark.xfail(strict=True, reason="4 gm of MFB leaves out the mirrors' losses and MCASP in triode at 1.352 V")
def test_gate_gm_against_input_device(bench_rows):
    where = "tt vin=1.352"
    gate_gm = value(bench_rows["tt"], "ea_gate_gm", where)
    _, rows = simulate(CHECKS, "ea_driver_sweep", "tt", "vin=1.352")
    device_gm = value(rows, "check_gm_mfb", where)
    print(f"tt: into GATE {gate_gm:.4f} mS, 4 x gm of MFB {4 * device_gm:.4f} mS")
    assert gate_gm == pytest.approx(4 * device_gm, rel=0.1)


# Phase lag on the sweep against two single points
def test_lag_against_two_points(bench_rows):
    where = "tt vin=1.352"
    lag = value(bench_rows["tt"], "ea_driver_lag", where)
    _, rows = simulate(CHECKS, "ea_driver_point", "tt", "vin=1.352")
    point = value(rows, "check_point_lag", where)
    print(f"tt: lag {lag:.3f} deg on the sweep, {point:.3f} deg from two points")
    assert lag > 0
    assert lag == pytest.approx(point, abs=0.2)
