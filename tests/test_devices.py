"""Device finder and driver current tests"""

# The parts of benches/devices.py and benches/ldo_loadreg.py on small
# made-up netlists, then ldo_loadreg's printed currents under
# `signoff sim --schematic` against the devices' own values read by name
# (tests/cases/ldo_loadreg_named.spice) and against hand sums.

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import devices  # noqa: E402
import ldo_loadreg  # noqa: E402
from signoff_sim import logged, simulate  # noqa: E402

SIGNOFF = "signoff/shuntldo.toml"
CHECKS = "tests/cases/ldo_checks.toml"
NFET = "sky130_fd_pr__nfet_g5v0d10v5"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"

# A drawn cell of two mirrors, as xschem writes it
SCHEMATIC = f"""** sch_path: made up
.subckt cell VIN VSS IN OUT
XMDIODE IN IN VSS VSS {NFET} L=1 W=20 nf=2 ad='int((nf+1)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' mult=1 m=1
XMOUT OUT IN VSS VSS {NFET} L=1 W=40 nf=4 ad='int((nf+1)/2) * W/nf * 0.29'
XMUP OUT VIN VIN VIN {PFET} L=2 W=5 nf=1
.ends
"""

# The same cell as Magic extracts it, fingers apart, two drains and sources swapped
EXTRACTED = f"""* cell, extracted by Magic
.subckt cell VIN VSS IN OUT
X0 VSS IN IN VSS {NFET} ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=1
X1 IN IN VSS VSS {NFET} ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=1
X2 OUT IN VSS VSS {NFET} ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=1
X3 VSS IN OUT VSS {NFET} ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=1
X4 OUT IN VSS VSS {NFET} ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=1
X5 OUT IN VSS VSS {NFET} ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=1
X6 VIN VIN OUT VIN {PFET} ad=0.7 pd=5.3 as=0.7 ps=5.3 w=5 l=2
X7 VSS VSS VSS VSS {NFET} ad=0.7 pd=5.3 as=0.7 ps=5.3 w=10 l=1
Cw0 OUT VSS 1e-15
.ends cell
"""


# Find every finger in either order of drain and source
def test_locate_extracted_fingers():
    print("extracted cell: fingers apart, drain and source swapped, one dummy")
    found = devices.locate(SCHEMATIC, EXTRACTED, "cell")
    names = {name: sorted(part.name for part in parts) for name, parts in found.items()}
    print(names)
    assert names == {"XMDIODE": ["X0", "X1"], "XMOUT": ["X2", "X3", "X4", "X5"], "XMUP": ["X6"]}


# Find each device of the schematic in the schematic itself
def test_locate_schematic_in_itself():
    print("schematic against itself")
    found = devices.locate(SCHEMATIC, SCHEMATIC, "cell")
    assert {name: [part.name for part in parts] for name, parts in found.items()} == {
        "XMDIODE": ["XMDIODE"], "XMOUT": ["XMOUT"], "XMUP": ["XMUP"]}


# Refuse a width that does not add up, one finger short and one over
@pytest.mark.parametrize("change, word", [
    ("X5 OUT IN VSS VSS", "add up to 30"),
    ("X8 OUT IN VSS VSS", "add up to 50"),
])
def test_locate_refuses_width(change, word):
    print(f"extracted cell with {change.split()[0]} changed")
    if change.startswith("X5"):
        text = "\n".join(line for line in EXTRACTED.splitlines() if not line.startswith("X5 "))
    else:
        text = EXTRACTED.replace("Cw0", f"{change} {NFET} w=10 l=1\nCw0")
    with pytest.raises(devices.DeviceError, match=word):
        devices.locate(SCHEMATIC, text, "cell")


# Refuse a width just past the tolerance on either side, and take one inside
# XMOUT's four fingers must add up to its 40 um within 1%, 0.4 um.
@pytest.mark.parametrize("width, passes", [(10.0, True), (10.39, True), (10.41, False), (9.59, False)])
def test_locate_width_tolerance(width, passes):
    print(f"one finger of XMOUT at {width} um of 10, XMOUT {30 + width:g} um of 40")
    text = EXTRACTED.replace("X5 OUT IN VSS VSS", "X5 OUT IN VSS VSS", 1).replace(
        f"X5 OUT IN VSS VSS {NFET} ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=1",
        f"X5 OUT IN VSS VSS {NFET} ad=1.45 pd=10.29 as=1.45 ps=10.29 w={width} l=1")
    if passes:
        devices.locate(SCHEMATIC, text, "cell")
    else:
        with pytest.raises(devices.DeviceError, match="add up to"):
            devices.locate(SCHEMATIC, text, "cell")


# Refuse a device that is missing or of another length
@pytest.mark.parametrize("old, new, word", [
    (f"X6 VIN VIN OUT VIN {PFET}", f"X6 VIN VSS OUT VIN {PFET}", "no device of"),
    ("w=5 l=2", "w=5 l=1", "has L 2"),
    (f"X6 VIN VIN OUT VIN {PFET}", f"X6 VIN VIN OUT VIN {NFET}", "no device of"),
])
def test_locate_refuses_missing(old, new, word):
    print(f"extracted cell with {old!r} as {new!r}")
    with pytest.raises(devices.DeviceError, match=word):
        devices.locate(SCHEMATIC, EXTRACTED.replace(old, new), "cell")


# Refuse two schematic devices of one signature
def test_locate_refuses_twins():
    print("two drawn devices between the same nets")
    text = SCHEMATIC.replace(".ends", f"XMTWIN OUT IN VSS VSS {NFET} L=1 W=10 nf=1\n.ends")
    with pytest.raises(devices.DeviceError, match="shares its model and nets"):
        devices.locate(text, EXTRACTED, "cell")


# Refuse a garbled, cut or missing netlist
@pytest.mark.parametrize("text, word", [
    (EXTRACTED.replace("w=10 l=1", "w=ten l=1", 1), "not a number"),
    (EXTRACTED.replace("w=10 l=1", "l=1", 1), "has no W or L"),
    (EXTRACTED.replace("w=10 l=1", "w=0 l=1", 1), "zero or less"),
    (EXTRACTED.replace(".ends cell", ""), "never closed"),
    (EXTRACTED.replace(".subckt cell", ".subckt other"), "opened 0 times"),
    (EXTRACTED + EXTRACTED, "opened 2 times"),
    ("+ w=1\n" + EXTRACTED, "continuation line opens"),
    (EXTRACTED.replace(f"X0 VSS IN IN VSS {NFET}", f"X0 VSS IN {NFET}"), "too few terminals"),
    (EXTRACTED.replace(f"X0 VSS IN IN VSS {NFET}", f"X0 VSS IN IN VSS VSS {NFET}"), "too many terminals"),
])
def test_devices_refuse_garbled(text, word):
    print(f"garbled netlist: {word}")
    with pytest.raises(devices.DeviceError, match=word):
        devices.locate(SCHEMATIC, text, "cell")


def test_read_refuses_missing_file(tmp_path):
    print("no netlist file")
    with pytest.raises(devices.DeviceError, match="no netlist"):
        devices.read(tmp_path / "none.spice")


# Name a finger's vector as ngspice does
def test_vector_name():
    part = devices.device(f"X12 PG pbias VIN VIN {PFET} w=10 l=1")
    name = devices.vector("xdriver", part, "id")
    print(name)
    assert name == f"@m.xdriver.x12.m{PFET}[id]"


# Design currents of the driver's mirrors from W/L
def test_design_currents_by_hand():
    print("MBIASN 5/2, MBIASM 20/2, MPDIODE 80/1, MPULLUP 120/1, MPGATE 240/1, 5 uA")
    drawn = {name: devices.Device(name, "d", "g", "s", "b", NFET, width, length) for name, width, length in [
        ("MBIASN", 5, 2), ("MBIASM", 20, 2), ("MPDIODE", 80, 1), ("MPULLUP", 120, 1), ("MPGATE", 240, 1),
        ("MN", 20, 0.5), ("MDIODE", 40, 0.5)]}
    design = ldo_loadreg.design_currents(drawn, 5e-6)
    print({name: round(current * 1e6, 6) for name, current in design.items()})
    assert design["MBIASM"] == pytest.approx(20e-6)
    assert design["MPDIODE"] == pytest.approx(20e-6)
    assert design["MPULLUP"] == pytest.approx(30e-6)
    assert design["MPGATE"] == pytest.approx(60e-6)
    assert design["MN"] == pytest.approx(30e-6)
    assert "MDIODE" not in design


def test_design_currents_refuse_missing():
    print("a driver without MPGATE")
    drawn = {name: devices.Device(name, "d", "g", "s", "b", NFET, 5, 2)
             for name in ("MBIASN", "MBIASM", "MPDIODE", "MPULLUP", "MN")}
    with pytest.raises(ldo_loadreg.BenchError, match="no MPGATE"):
        ldo_loadreg.design_currents(drawn, 5e-6)


# Refuse a figure printed too often, too seldom or not as a number
@pytest.mark.parametrize("log, word", [
    ("dv_mv = 1.5\ndv_mv = 1.6\n", "2 times"),
    ("other = 1\n", "0 times"),
    ("dv_mv = nan-ish\n", "not a number"),
])
def test_figures_refuse_bad_logs(log, word):
    print(f"log {log!r}")
    with pytest.raises(ldo_loadreg.BenchError, match=word):
        ldo_loadreg.figures(log, {"dv_mv": 1})


# Refuse a deck without its control section or sweep
@pytest.mark.parametrize("text", [
    "title\n.include ldo_half.spice\n.end\n",
    "title\n.include ldo_half.spice\n.control\nop\n.endc\n.end\n",
    "title\n.control\ndc iload 0 1 1\n.endc\n.end\n",
])
def test_deck_refuses_broken_template(text, tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vin=1.352\n")
    print(f"template {text!r}")
    with pytest.raises(ldo_loadreg.BenchError):
        ldo_loadreg.deck(text, header, tmp_path / "cells.spice", [], [])


# Check every printed current against the device's own value by name
@pytest.mark.parametrize("corner, vin", [("ss_cold", "1.352"), ("tt", "1.835")])
def test_currents_against_named_devices(corner, vin):
    print(f"{corner}, VIN {vin} V")
    run = f"{corner}_vin_{vin}"
    folder, _ = simulate(SIGNOFF, "ldo_loadreg", corner, f"vin={vin}", missed=True)
    bench = logged(folder / "ldo_loadreg" / run / "command.log")
    folder, _ = simulate(CHECKS, "ldo_loadreg_named", corner, f"vin={vin}")
    named = logged(folder / "ldo_loadreg_named" / run / "run.log")
    for name in ("mbiasn", "mbiasm", "mpdiode", "mpullup", "mpgate", "mn", "mdiode"):
        for end in ("noload", "full"):
            found, = bench[f"{name}_{end}_ua"]
            expected, = named[f"named_{name}_{end}_ua"]
            print(f"{name} {end}: bench {found:.4f} uA, by name {expected:.4f} uA")
            assert found == pytest.approx(expected, rel=1e-4)

    # Check A1's current into GATE by KCL, and one mirror's error by hand
    for end in ("noload", "full"):
        gate, = bench[f"gate_current_{end}_ua"]
        assert gate == pytest.approx(named[f"named_mdiode_{end}_ua"][0] - named[f"named_mpgate_{end}_ua"][0], abs=1e-3)
    pullup = named["named_mpullup_noload_ua"][0]
    print(f"MPULLUP {pullup:.3f} uA against 7.5 uA: {abs(pullup / 7.5 - 1) * 100:.2f}%")
    assert any(error == pytest.approx(abs(pullup / 7.5 - 1) * 100, abs=1e-3) for error in bench["driver_error_pct"])
