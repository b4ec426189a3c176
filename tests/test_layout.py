"""Layout generator tests"""

# Each test copies the project, puts a sizes file in place and runs the
# generator as make layout does. Sizes that cannot be drawn must stop it with
# a message naming the device.

import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
BUILD = ["magic", "-dnull", "-noconsole", "-rcfile", ".magicrc", "layout/error_amp.tcl"]
TIMEOUT = 300


def build_with(sizes, destination):
    """Copy the project, use SIZES, run the generator and return its result"""
    print(f"building the layout with {sizes.name} in {destination}")
    shutil.copytree(ROOT, destination,
                    ignore=shutil.ignore_patterns(".git", "build", "__pycache__", ".pytest_cache"))
    shutil.copy(sizes, destination / "sizes" / "shuntldo.tcl")
    (destination / "build" / "gds").mkdir(parents=True)
    (destination / "build" / "mag").mkdir(parents=True)
    result = subprocess.run(BUILD, cwd=destination, stdin=subprocess.DEVNULL,
                            capture_output=True, text=True, timeout=TIMEOUT)
    print(result.stdout[-2000:])
    print(result.stderr[-2000:])
    print("exit code", result.returncode)
    return result


# Draw the committed sizes
def test_committed_sizes_draw(tmp_path):
    result = build_with(ROOT / "sizes" / "shuntldo.tcl", tmp_path / "project")
    assert result.returncode == 0
    assert (tmp_path / "project" / "build" / "gds" / "error_amp.gds").stat().st_size > 0
    assert "drawn layers span" in result.stdout


# Draw wider devices from the same script
def test_wider_devices_draw(tmp_path):
    result = build_with(CASES / "layout_wider.tcl", tmp_path / "project")
    assert result.returncode == 0
    assert (tmp_path / "project" / "build" / "gds" / "error_amp.gds").stat().st_size > 0


# Refuse sizes that cannot be drawn
@pytest.mark.parametrize("case, device", [
    ("layout_narrow_finger.tcl", "MCASN"),
    ("layout_unequal_pair.tcl", "MREF"),
    ("layout_missing_device.tcl", "MCASP"),
])
def test_bad_sizes_name_the_device(tmp_path, case, device):
    result = build_with(CASES / case, tmp_path / "project")
    assert result.returncode != 0
    assert device in result.stderr
    assert not (tmp_path / "project" / "build" / "gds" / "error_amp.gds").exists()
