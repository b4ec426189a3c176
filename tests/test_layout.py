"""Layout generator tests"""

# Each test copies the project, edits one or two devices of one cell of the
# committed sizes and runs that cell's generator as make layout does. Sizes
# that cannot be drawn must stop it with a message naming the device.

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CELLS = ["error_amp", "pg_driver"]
TIMEOUT = 300


# Edits of the committed sizes, each a cell and its devices with their new
# entries ("" drops one)
CASES = {
    "wider": ("error_amp", {"MPULLUP": "model pfet_01v8_lvt W 64 L 0.75 nf 8",
                            "MCASP": "model pfet_01v8_lvt W 64 L 0.75 nf 8"}),
    "narrow_finger": ("error_amp", {"MCASN": "model nfet_g5v0d10v5 W 2 L 0.5 nf 4"}),
    "unequal_pair": ("error_amp", {"MREF": "model nfet_01v8 W 48 L 1 nf 4"}),
    "missing_device": ("error_amp", {"MCASP": ""}),
    "driver_wider": ("pg_driver", {"MN": "model nfet_g5v0d10v5 W 40 L 0.5 nf 4",
                                   "MPULLUP": "model pfet_g5v0d10v5 W 30 L 2 nf 6"}),
    "driver_narrow_finger": ("pg_driver", {"MN": "model nfet_g5v0d10v5 W 1.6 L 0.5 nf 2"}),
    "driver_thin_device": ("pg_driver", {"MBIASM": "model nfet_01v8 W 5 L 2 nf 1"}),
    "driver_missing_device": ("pg_driver", {"MPGATE": ""}),
}


def generator(cell):
    """Return the command that make layout runs for a cell"""
    return ["magic", "-dnull", "-noconsole", "-rcfile", ".magicrc", f"layout/{cell}.tcl"]


def edited_sizes(case):
    """Return the committed sizes with the case's devices of its cell replaced"""
    text = (ROOT / "sizes" / "shuntldo.tcl").read_text()
    cell, edits = CASES[case]

    # Find the cell's block, since cells may share device names
    block = re.search(rf"\n    {cell} \{{\n.*?\n    \}}", text, re.S)
    assert block, f"{cell} is not in the committed sizes"
    devices = block.group(0)
    for device, entry in edits.items():
        pattern = rf"\n\s*{device}\s+\{{[^}}]*\}}"
        assert re.search(pattern, devices), f"{device} is not in the committed sizes of {cell}"
        replacement = f"\n        {device} {{{entry}}}" if entry else ""
        devices = re.sub(pattern, lambda match: replacement, devices)
    return text[:block.start()] + devices + text[block.end():]


def build_with(case, destination, cell="error_amp"):
    """Copy the project, edit its sizes, run a cell's generator and return its result"""
    if case:
        cell = CASES[case][0]
    print(f"building the layout of {cell} with the case {case} in {destination}")
    shutil.copytree(ROOT, destination,
                    ignore=shutil.ignore_patterns(".git", "build", "__pycache__", ".pytest_cache"))
    if case:
        (destination / "sizes" / "shuntldo.tcl").write_text(edited_sizes(case))
    return run_generator(destination, cell)


def run_generator(project, cell="error_amp"):
    """Run a cell's generator in a project folder as make layout does and return its result"""
    (project / "build" / "gds").mkdir(parents=True, exist_ok=True)
    (project / "build" / "mag").mkdir(parents=True, exist_ok=True)
    command = generator(cell)
    print("running:", " ".join(command), "in", project)
    result = subprocess.run(command, cwd=project, stdin=subprocess.DEVNULL,
                            capture_output=True, text=True, timeout=TIMEOUT)
    print(result.stdout[-2000:])
    print(result.stderr[-2000:])
    print("exit code", result.returncode)
    return result


# Draw the committed sizes
@pytest.mark.parametrize("cell", CELLS)
def test_committed_sizes_draw(tmp_path, cell):
    result = build_with(None, tmp_path / "project", cell)
    assert result.returncode == 0
    assert (tmp_path / "project" / "build" / "gds" / f"{cell}.gds").stat().st_size > 0
    assert f"{cell}: drawn layers span" in result.stdout


# Draw wider devices from the same script
@pytest.mark.parametrize("case", ["wider", "driver_wider"])
def test_wider_devices_draw(tmp_path, case):
    cell = CASES[case][0]
    result = build_with(case, tmp_path / "project")
    assert result.returncode == 0
    assert (tmp_path / "project" / "build" / "gds" / f"{cell}.gds").stat().st_size > 0


# Refuse sizes that cannot be drawn
@pytest.mark.parametrize("case, device", [
    ("narrow_finger", "MCASN"),
    ("unequal_pair", "MREF"),
    ("missing_device", "MCASP"),
    ("driver_narrow_finger", "MN"),
    ("driver_thin_device", "MBIASM"),
    ("driver_missing_device", "MPGATE"),
])
def test_bad_sizes_name_the_device(tmp_path, case, device):
    cell = CASES[case][0]
    result = build_with(case, tmp_path / "project")
    assert result.returncode != 0
    assert device in result.stderr
    assert not (tmp_path / "project" / "build" / "gds" / f"{cell}.gds").exists()
