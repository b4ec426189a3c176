"""LDO half load regulation and step tests"""

# Each test runs a bench of the LDO half with `signoff sim ... --schematic`
# and compares its figure with a second method from
# tests/cases/ldo_checks.toml. The rows of these benches are missed by the
# present design and stand in signoff/pending, so a run whose only fault is
# such a miss passes here.

from pathlib import Path

import pytest
from signoff_sim import printed, simulate, value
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


# Check the currents that ldo_loadreg prints against hand values
# The sink is 40 units of the 5 uA bias. The driver draws MPDIODE's 5 uA,
# MPULLUP's 7.5 uA and MPGATE's 15 uA from its VIN port. At no load the LDO
# half's own current is A1's, which error_amp_current measures at 1.8 V,
# the driver's, the sink's, the divider's 10 uA at 1.2 V, the two 5 uA
# biases of the driver and the sink, and MC's 1/150 of MP's 210 uA.
def test_loadreg_currents_against_hand_values():
    print("tt, VIN 1.835 V, 0 to 15 mA")
    folder, _ = simulate(SIGNOFF, "ldo_loadreg", "tt", "vin=1.835")
    figures = printed(folder, "ldo_loadreg", "tt_vin_1.835")
    _, rows = simulate(SIGNOFF, "error_amp_current", "tt", "vin=1.8")
    amplifier = value(rows, "ea_current", "tt vin=1.8")
    parts = amplifier + figures["driver_noload_ua"] + figures["sink_ua"] + 10.0 + 2 * 5.0 + 210.0 / 150
    print(f"sink {figures['sink_ua']:.2f} uA, driver {figures['driver_noload_ua']:.2f} and "
          f"{figures['driver_full_ua']:.2f} uA, no load {figures['quiescent_noload_ua']:.1f} uA "
          f"against {parts:.1f} uA by parts")
    assert figures["sink_ua"] == pytest.approx(40 * 5.0, rel=0.02)
    assert figures["driver_noload_ua"] == pytest.approx(5.0 + 7.5 + 15.0, rel=0.1)
    assert figures["driver_full_ua"] == pytest.approx(figures["driver_noload_ua"], rel=0.02)
    assert figures["quiescent_noload_ua"] == pytest.approx(parts, rel=0.03)
