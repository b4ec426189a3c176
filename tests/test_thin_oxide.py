"""Thin-oxide operating point tests"""

# The pure parts of benches/thin_oxide_op.py on small made-up inputs, then one
# run at tt compared with the devices' own operating-point voltages.

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import thin_oxide_op as stress  # noqa: E402
from run_deck import run_deck  # noqa: E402

CASES = ROOT / "tests" / "cases"
NETLIST = ROOT / "build" / "netlist" / "error_amp.spice"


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


# Flag a device just past the limit
def test_limit_edges():
    print("limit edges")
    devices = {"XA": ("sky130_fd_pr__nfet_01v8", {"d": "a", "g": "b", "s": "VSS", "b": "VSS"})}
    ports = ["VSS"]
    at_limit = {"xdut.a": 1.95, "xdut.b": 0.5}
    past_limit = {"xdut.a": 1.951, "xdut.b": 0.5}
    rows, worst = stress.report(devices, ports, ["0"], at_limit, 1.95)
    assert worst == pytest.approx(1.95) and not rows[0][4]
    rows, worst = stress.report(devices, ports, ["0"], past_limit, 1.95)
    assert worst == pytest.approx(1.951) and rows[0][4]


# Fail on missing or garbled inputs
def test_missing_and_garbled_inputs():
    print("missing and garbled inputs")
    with pytest.raises(stress.StressError):
        stress.parse_voltages("v(xdut.a) = nothing\n")
    with pytest.raises(stress.StressError):
        stress.thin_devices((CASES / "thin_oxide_no_subckt.spice").read_text(), "error_amp")
    devices = {"XA": ("sky130_fd_pr__nfet_01v8", {"d": "a", "g": "b", "s": "VSS", "b": "VSS"})}
    with pytest.raises(stress.StressError):
        stress.report(devices, ["VSS"], ["0"], {"xdut.a": 1.0}, 1.95)
    with pytest.raises(stress.StressError):
        stress.largest_pair({"d": 1.0})


# Compare one device with its own operating point
def test_input_device_against_device_operating_point():
    print("XMFB bulk-drain voltage against @m[vds] - @m[vbs]")
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "thin_oxide_op.py")],
                            cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stderr
    row = [line for line in result.stdout.splitlines() if line.startswith("| XMFB |")]
    assert len(row) == 1, result.stdout
    table_value = float(row[0].split("|")[3])

    # Read the device's own voltages
    device = "@m.xdut.xmfb.msky130_fd_pr__nfet_01v8"
    control = [f"let drain_bulk = {device}[vds] - {device}[vbs]",
               "echo \"drain_bulk = $&drain_bulk\""]
    run = run_deck(ROOT / "benches" / "error_amp_stress_op.spice", NETLIST, {"vin": "2.1"},
                   extra_control=control, workdir=ROOT / "build" / "tests" / "thin_oxide")
    assert abs(run.value("drain_bulk")) == pytest.approx(table_value, abs=1e-3)
