"""LDO half settling bench tests"""

# Bench ldo_settle reads the time from the end of its load edge to VOUT's
# last exit from 1 mV about its final value. The test runs it with `signoff
# sim ... --schematic` and finds the same time on its own from VOUT and the
# final value that tests/cases/ldo_settle_written.spice writes, then checks
# that a run too short to settle gives no figure.

from pathlib import Path

import pytest
from signoff_sim import simulate, value
from test_benches import circuit

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "ldo_settle.spice"
CASE = ROOT / "tests" / "cases" / "ldo_settle_written.spice"
SIGNOFF = "signoff/shuntldo.toml"
CHECKS = "tests/cases/ldo_checks.toml"
POINT = ["vin=1.835", "cl=300n", "load=8.07m"]
WHERE = "tt cl=300n load=8.07m vin=1.835"

# Edge of the deck and the band
EDGE_START = 10e-6
EDGE_END = EDGE_START + 100e-9
BAND = 1e-3


def read_columns(path):
    """Return the rows of numbers of a wrdata file"""
    assert path.is_file(), f"the case deck wrote no {path}"
    rows = [[float(word) for word in line.split()] for line in path.read_text().splitlines() if line.strip()]
    assert rows, f"{path} is empty"
    return rows


# Find the last exit from the band
def last_exit(rows, final, band):
    """Return the settling time in us after the edge's end, or None if it ends outside"""
    outside = [time for time, vout in rows if time > EDGE_START and abs(vout - final) > band]
    if not outside:
        return 0.0
    if outside[-1] == rows[-1][0]:
        return None
    return max(0.0, (outside[-1] - EDGE_END) * 1e6)


# Keep the case deck's circuit equal to the bench's
def test_case_deck_follows_the_bench():
    print("ldo_settle_written against benches/ldo_settle.spice")
    expected = [".include ../../benches/ldo_half.spice" if line == ".include ldo_half.spice" else line
                for line in circuit(BENCH)]
    assert circuit(CASE) == expected


# Find the last exit from written VOUT in both orders of a made-up ring
def test_last_exit_made_up():
    print("a ring that leaves the band last at 50 us, and one that never settles")
    rows = [(t * 1e-6, 1.2 + (0.005 if t in (20, 50) else 0.0)) for t in range(0, 101)]
    assert last_exit(rows, 1.2, BAND) == pytest.approx(50 - 10.1)
    assert last_exit(rows[:51], 1.2, BAND) is None
    assert last_exit(rows, 1.2, 0.006) == 0.0


# Settling time against VOUT written by the case deck
# The point given by --at also meets ldo_half_settling_fast's 3 us, which
# holds only at 100 pF, so that row's miss here is allowed.
def test_settle_against_written_vout():
    folder, rows = simulate(SIGNOFF, "ldo_settle", "tt", POINT, missed=True)
    settle = value(rows, "ldo_half_settling", WHERE)
    folder, rows = simulate(CHECKS, "ldo_settle_written", "tt", POINT)
    run = folder / "ldo_settle_written" / "tt_cl_300n_load_8.07m_vin_1.835"
    vout = read_columns(run / "settle_vout.txt")
    final = read_columns(run / "settle_final.txt")[0][-1]
    found = last_exit(vout, final, BAND)
    wider = last_exit(vout, final, 2 * BAND)
    print(f"bench {settle:.3f} us, from written VOUT {found:.3f} us, with a 2 mV band {wider:.3f} us")
    assert found is not None and found > 20
    assert settle == pytest.approx(found, abs=0.5)
    assert wider < found - 5


# Give no figure from a run that ends outside the band
def test_short_run_gives_no_figure():
    folder, _ = simulate(CHECKS, "ldo_settle_written", "tt", POINT + ["t_run=20u"])
    log = (folder / "ldo_settle_written" / "tt_cl_300n_load_8.07m_t_run_20u_vin_1.835" / "run.log").read_text()
    print(log[-600:])
    assert "settled_at_end = 0" in log
    assert "settle_us =" not in log
