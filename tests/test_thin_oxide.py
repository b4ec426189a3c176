"""Thin-oxide operating point tests"""

# The parts of benches/thin_oxide_op.py on small made-up inputs, then one
# run of its bench under `signoff sim --schematic` at tt, compared with the
# device's own operating-point values.

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import thin_oxide_op as stress  # noqa: E402
from signoff_sim import simulate, value  # noqa: E402

CASES = ROOT / "tests" / "cases"
CHECKS = "tests/cases/error_amp_checks.toml"
DEVICE = {"XA": ("sky130_fd_pr__nfet_01v8", {"d": "a", "g": "b", "s": "VSS", "b": "VSS"})}
RAW = """Title: test
Plotname: Operating Point
Flags: real
No. Variables: 3
No. Points: 1
Variables:
\t0\tv(vin)\tvoltage
\t1\tv(xdut.a)\tvoltage
\t2\tv(xdut.b)\tvoltage
Values:
 0\t2.1
\t1.5
\t0.25
"""


# Pick the largest pair in either order
def test_largest_pair_either_order():
    print("largest pair, both orders")
    forward = {"d": 1.0, "g": 0.5, "s": 0.2, "b": 0.0}
    backward = dict(reversed(list(forward.items())))
    for voltages in (forward, backward):
        gap, pair = stress.largest_pair(voltages)
        assert gap == pytest.approx(1.0) and pair == ("b", "d")
    assert stress.largest_pair({"d": 0.2, "s": 1.7})[0] == pytest.approx(1.5)
    assert stress.largest_pair({"d": 1.7, "s": 0.2})[0] == pytest.approx(1.5)


# Pick the worst device in either order
def test_worst_device_either_order():
    print("worst device, both orders")
    rows = [("XA", "sky130_fd_pr__nfet_01v8", 1.2, ("b", "d")),
            ("XB", "sky130_fd_pr__nfet_01v8", 1.9, ("b", "g"))]
    assert stress.worst(rows) == pytest.approx(1.9)
    assert stress.worst(list(reversed(rows))) == pytest.approx(1.9)
    with pytest.raises(stress.StressError):
        stress.worst([])


# Map ports to the bench's nets and inner nets to the instance
def test_report_reads_ports_and_inner_nets():
    print("ports and inner nets")
    raw = stress.read_raw(RAW)
    assert raw == {"v(vin)": 2.1, "v(xdut.a)": 1.5, "v(xdut.b)": 0.25}
    rows = stress.report(DEVICE, ["vss"], ["0"], "xdut", raw)
    assert rows == [("XA", "sky130_fd_pr__nfet_01v8", pytest.approx(1.5), ("b", "d"))]


# Read the bench's instance line
def test_instance_line():
    print("instance line")
    deck = "title\nVvin vin 0 2.1\nxdut vin 0 vref fb pg ibias error_amp\n"
    assert stress.instance_line(deck, "xdut") == ("error_amp", ["vin", "0", "vref", "fb", "pg", "ibias"])
    with pytest.raises(stress.StressError):
        stress.instance_line(deck + "XDUT a b error_amp\n", "xdut")
    with pytest.raises(stress.StressError):
        stress.instance_line("title\n", "xdut")


# Fail on missing or garbled inputs
@pytest.mark.parametrize("raw", [
    RAW.replace("No. Points: 1", "No. Points: 2"),
    RAW.replace("\t0.25\n", ""),
    RAW.replace("\t1.5\n", "\tone\n"),
    RAW.replace("No. Variables: 3", "No. Variables: 4"),
    RAW.replace("Flags: real", "Flags: complex"),
    "",
])
def test_garbled_rawfile(raw):
    print("garbled rawfile must fail")
    with pytest.raises(stress.StressError):
        stress.read_raw(raw)


def test_missing_inputs():
    print("missing subcircuit, device and voltage")
    with pytest.raises(stress.StressError):
        stress.thin_devices((CASES / "thin_oxide_no_subckt.spice").read_text(), "error_amp")
    with pytest.raises(stress.StressError):
        stress.thin_devices(".subckt error_amp A B\nR1 A B 1k\n.ends\n", "error_amp")
    with pytest.raises(stress.StressError):
        stress.report(DEVICE, ["vss"], ["0"], "xdut", {"v(xdut.a)": 1.0})
    with pytest.raises(stress.StressError):
        stress.largest_pair({"d": 1.0})


# Refuse to run outside signoff
def test_needs_signoff_run_folder(tmp_path):
    print("post step outside signoff must fail")
    environment = {"PATH": "/usr/bin:/bin"}
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "thin_oxide_op.py"),
                             "benches/error_amp_stress_op.spice"],
                            cwd=ROOT, env=environment, capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr


# Compare one device with its own operating point
def test_input_device_against_device_operating_point():
    print("XMFB largest voltage against |@m[vds] - @m[vbs]|")
    _, table = simulate(CHECKS, "error_amp_stress_op", "tt", "vin=2.1")
    _, device = simulate(CHECKS, "error_amp_stress_device", "tt", "vin=2.1")
    largest = value(table, "check_thin_oxide_mfb", "tt vin=2.1")
    drain_bulk = value(device, "check_drain_bulk", "tt vin=2.1")
    print(f"table {largest} V, device {drain_bulk} V")
    assert largest == pytest.approx(drain_bulk, abs=1e-3)
