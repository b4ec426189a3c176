"""LDO half load regulation and step tests"""

# Each test runs a bench of the LDO half with `signoff sim ... --schematic`
# and compares its figure with a second method from
# tests/cases/ldo_checks.toml or with hand values. ldo_half_load_step and
# ea_mcasp_saturation are missed by the present design and stand in
# signoff/pending, so a run whose only fault is such a miss passes here.

import time
from pathlib import Path

import pytest
from signoff_sim import logged, printed, simulate, value
from test_benches import circuit

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
CASES = ROOT / "tests" / "cases"
SIGNOFF = "signoff/shuntldo.toml"
CHECKS = "tests/cases/ldo_checks.toml"
INCLUDE = ".include ldo_half.spice"


# Keep each case deck's circuit equal to its bench's
@pytest.mark.parametrize("case, bench", [
    ("ldo_loadreg_ends", "ldo_loadreg"),
    ("ldo_step_measured", "ldo_step"),
    ("ldo_step_fine", "ldo_step"),
])
def test_case_decks_follow_their_benches(case, bench):
    print(f"{case} against benches/{bench}.spice")
    expected = [".include ../../benches/ldo_half.spice" if line == INCLUDE else line
                for line in circuit(BENCHES / f"{bench}.spice")]
    assert INCLUDE in circuit(BENCHES / f"{bench}.spice")
    assert circuit(CASES / f"{case}.spice") == expected


# Load regulation against two operating points
def test_loadreg_against_operating_points():
    print("ss_cold, VIN 1.352 V, 0 to 8 mA")
    _, rows = simulate(SIGNOFF, "ldo_loadreg", "ss_cold", "vin=1.352", missed=True)
    swept = value(rows, "ldo_half_load_regulation", "ss_cold vin=1.352")
    _, rows = simulate(CHECKS, "ldo_loadreg_ends", "ss_cold", "vin=1.352")
    ends = (value(rows, "check_vout_noload", "ss_cold vin=1.352")
            - value(rows, "check_vout_full", "ss_cold vin=1.352")) * 1000
    print(f"sweep {swept:.3f} mV, two operating points {ends:.3f} mV")
    assert ends > 0
    assert swept == pytest.approx(ends, abs=0.05)


# Load step against ngspice's own measures
def test_step_against_measures():
    print("tt, VIN 1.428 V, 100 pF")
    folder, rows = simulate(SIGNOFF, "ldo_step", "tt", ["vin=1.428", "cl=100p"], missed=True)
    where = "tt cl=100p vin=1.428"
    edges = [float(line["value"]) for line in rows if line["row"] == "ldo_half_load_step" and line["where"] == where]
    _, rows = simulate(CHECKS, "ldo_step_measured", "tt", ["vin=1.428", "cl=100p"])
    rise = value(rows, "check_step_rise", where)
    fall = value(rows, "check_step_fall", where)
    print(f"bench {edges} mV, measures rise {rise:.3f} fall {fall:.3f} mV")

    # Match each edge in the bench's order, rising first
    assert rise != pytest.approx(fall, abs=5)
    assert edges == pytest.approx([rise, fall], abs=0.5)


def data_rows(log):
    """Return the time points that ngspice reports in one run's log"""
    assert log.is_file(), f"signoff sim wrote no {log}"
    found = [line for line in log.read_text().splitlines() if line.startswith("No. of Data Rows :")]
    assert len(found) == 1, f"{log} reports {len(found)} counts of data rows"
    return int(found[0].partition(":")[2])


# Read the count of time points, and fail on a missing, repeated or garbled one
@pytest.mark.parametrize("text, points", [
    ("Initial Transient Solution\nNo. of Data Rows : 60038\ndv_mv = 38.9776\n", 60038),
    ("No. of Data Rows : 6124\n", 6124),
    ("dv_mv = 38.9776\n", None),
    ("No. of Data Rows : 6124\nNo. of Data Rows : 6124\n", None),
    ("No. of Data Rows : many\n", None),
    (None, None),
])
def test_data_rows(tmp_path, text, points):
    log = tmp_path / "run.log"
    if text is not None:
        log.write_text(text)
    print(f"log {text!r}, expected {points}")
    if points is None:
        with pytest.raises((AssertionError, ValueError)):
            data_rows(log)
    else:
        assert data_rows(log) == points


# Load step against a largest time step of 2 ns at both C_L
# The bench takes 2 ns at 100 pF and 20 ns at 300 nF. Each edge's dv_mv must
# stay within 0.1 mV of the 2 ns run. The bench's 300 nF run must also hold
# under a fifth of the 2 ns run's time points, about a tenth with 20 ns, so
# that a bench that kept 2 ns fails here.
@pytest.mark.parametrize("cl", ["100p", "300n"])
def test_step_against_fine_step(cl):
    where = f"tt cl={cl} vin=1.428"
    run = f"tt_cl_{cl}_vin_1.428"
    print(f"tt, VIN 1.428 V, {cl}F")

    # Run the bench with its own largest step
    started = time.time()
    folder, rows = simulate(SIGNOFF, "ldo_step", "tt", ["vin=1.428", f"cl={cl}"], missed=True)
    bench_seconds = time.time() - started
    edges = [float(line["value"]) for line in rows if line["row"] == "ldo_half_load_step" and line["where"] == where]
    bench_points = data_rows(folder / "ldo_step" / run / "run.log")

    # Run the same circuit at 2 ns
    started = time.time()
    folder, rows = simulate(CHECKS, "ldo_step_fine", "tt", ["vin=1.428", f"cl={cl}"])
    fine_seconds = time.time() - started
    fine = [value(rows, "check_step_fine_rise", where), value(rows, "check_step_fine_fall", where)]
    fine_points = data_rows(folder / "ldo_step_fine" / run / "run.log")
    print(f"bench {edges} mV, {bench_points} points, {bench_seconds:.1f} s")
    print(f"2 ns rise {fine[0]:.4f} fall {fine[1]:.4f} mV, {fine_points} points, {fine_seconds:.1f} s")

    # Match each edge in the bench's order, rising first
    assert len(edges) == 2
    assert abs(fine[0] - fine[1]) > 1
    assert edges == pytest.approx(fine, abs=0.1)

    # Check the bench's largest step by its time points
    if cl == "300n":
        assert bench_points * 5 < fine_points
    else:
        assert bench_points == fine_points


# Check the currents that ldo_loadreg prints against hand values
# The sink is 40 units of the 5 uA bias. By the W/L of its mirrors the
# driver draws MPDIODE's 5 uA, MPULLUP's 7.5 uA and MPGATE's 15 uA from its
# VIN port, 27.5 uA, which row ldo_half_driver_bias holds within 20% at each
# device. At no load the LDO half's own current is A1's, which
# error_amp_current measures at the same VIN, the driver's 27.5 uA, the
# sink's, the divider's 10 uA at 1.2 V, the two 5 uA biases of the driver
# and the sink, and MC's 1/150 of MP's 210 uA. The hand sum takes the
# driver's design current, not the run's, so that a starved bias shows.
DRIVER_DESIGN_UA = 5.0 + 7.5 + 15.0


@pytest.mark.parametrize("corner, vin, load", [("tt", "1.835", "15"), ("ss_cold", "1.352", "8")])
def test_loadreg_currents_against_hand_values(corner, vin, load):
    print(f"{corner}, VIN {vin} V, 0 to {load} mA")
    folder, _ = simulate(SIGNOFF, "ldo_loadreg", corner, f"vin={vin}", missed=True)
    figures = {name: values[0] for name, values in
               logged(folder / "ldo_loadreg" / f"{corner}_vin_{vin}" / "command.log").items()
               if name != "driver_error_pct"}
    folder, _ = simulate(SIGNOFF, "error_amp_current", corner, f"vin={vin}")
    amplifier = printed(folder, "error_amp_current", f"{corner}_vin_{vin}")["supply_ua"]
    parts = amplifier + DRIVER_DESIGN_UA + 40 * 5.0 + 10.0 + 2 * 5.0 + 210.0 / 150
    print(f"A1 {amplifier:.1f} uA, sink {figures['sink_ua']:.2f} uA, driver {figures['driver_noload_ua']:.2f} "
          f"and {figures['driver_full_ua']:.2f} uA against {DRIVER_DESIGN_UA} uA, no load "
          f"{figures['quiescent_noload_ua']:.1f} uA against {parts:.1f} uA by parts")
    assert figures["sink_ua"] == pytest.approx(40 * 5.0, rel=0.02)
    assert figures["driver_noload_ua"] == pytest.approx(DRIVER_DESIGN_UA, rel=0.2)
    assert figures["driver_full_ua"] == pytest.approx(figures["driver_noload_ua"], rel=0.02)
    assert figures["quiescent_noload_ua"] == pytest.approx(parts, rel=0.03)


# Check load regulation against A1's extra current into GATE
# As the load rises PG falls, MN needs more gate drive at its lower VDS,
# and A1 sources the extra current into MDIODE. A1 needs an input of that
# current over its transconductance into GATE, and VOUT moves by 4/3 of
# it, the divider's ratio. A bench that read the wrong end of the sweep,
# or the divider's ratio upside down, misses by a factor of two or more.
@pytest.mark.parametrize("corner", ["tt", "ss_cold"])
def test_loadreg_against_gate_current(corner):
    print(f"{corner}, VIN 1.352 V, 0 to 8 mA")
    folder, rows = simulate(SIGNOFF, "ldo_loadreg", corner, "vin=1.352", missed=True)
    swept = value(rows, "ldo_half_load_regulation", f"{corner} vin=1.352")
    figures = logged(folder / "ldo_loadreg" / f"{corner}_vin_1.352" / "command.log")
    extra = figures["gate_current_full_ua"][0] - figures["gate_current_noload_ua"][0]
    _, rows = simulate(SIGNOFF, "ea_driver", corner, "vin=1.352", missed=True)
    gate_gm = value(rows, "ea_gate_gm", f"{corner} vin=1.352")
    hand = 4 / 3 * extra / gate_gm
    print(f"A1's current into GATE rises {extra:.3f} uA, into {gate_gm:.4f} mS: "
          f"{hand:.3f} mV by hand, {swept:.3f} mV swept")
    assert extra > 0
    assert swept == pytest.approx(hand, rel=0.1)
