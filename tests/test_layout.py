"""Layout generator tests"""

# Each test copies the project, edits one or two devices of the committed
# sizes and runs the generator as make layout does. Sizes that cannot be
# drawn must stop it with a message naming the device.

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BUILD = ["magic", "-dnull", "-noconsole", "-rcfile", ".magicrc", "layout/error_amp.tcl"]
TIMEOUT = 300


# Edits of the committed sizes, each a device and its new entry ("" drops it)
CASES = {
    "wider": {"MPULLUP": "model pfet_01v8_lvt W 64 L 0.75 nf 8",
              "MCASP": "model pfet_01v8_lvt W 64 L 0.75 nf 8"},
    "narrow_finger": {"MCASN": "model nfet_g5v0d10v5 W 2 L 0.5 nf 4"},
    "unequal_pair": {"MREF": "model nfet_01v8 W 48 L 1 nf 4"},
    "missing_device": {"MCASP": ""},
}


def edited_sizes(case):
    """Return the committed sizes with the case's devices replaced"""
    text = (ROOT / "sizes" / "shuntldo.tcl").read_text()
    for device, entry in CASES[case].items():
        pattern = rf"\n\s*{device}\s+\{{[^}}]*\}}"
        assert re.search(pattern, text), f"{device} is not in the committed sizes"
        replacement = f"\n        {device} {{{entry}}}" if entry else ""
        text = re.sub(pattern, lambda match: replacement, text)
    return text


def build_with(case, destination):
    """Copy the project, edit its sizes, run the generator and return its result"""
    print(f"building the layout with the case {case} in {destination}")
    shutil.copytree(ROOT, destination,
                    ignore=shutil.ignore_patterns(".git", "build", "__pycache__", ".pytest_cache"))
    if case:
        (destination / "sizes" / "shuntldo.tcl").write_text(edited_sizes(case))
    return run_generator(destination)


def run_generator(project):
    """Run the generator in a project folder as make layout does and return its result"""
    (project / "build" / "gds").mkdir(parents=True, exist_ok=True)
    (project / "build" / "mag").mkdir(parents=True, exist_ok=True)
    print("running:", " ".join(BUILD), "in", project)
    result = subprocess.run(BUILD, cwd=project, stdin=subprocess.DEVNULL,
                            capture_output=True, text=True, timeout=TIMEOUT)
    print(result.stdout[-2000:])
    print(result.stderr[-2000:])
    print("exit code", result.returncode)
    return result


# Draw the committed sizes
def test_committed_sizes_draw(tmp_path):
    result = build_with(None, tmp_path / "project")
    assert result.returncode == 0
    assert (tmp_path / "project" / "build" / "gds" / "error_amp.gds").stat().st_size > 0
    assert "drawn layers span" in result.stdout


# Draw wider devices from the same script
def test_wider_devices_draw(tmp_path):
    result = build_with("wider", tmp_path / "project")
    assert result.returncode == 0
    assert (tmp_path / "project" / "build" / "gds" / "error_amp.gds").stat().st_size > 0


# Refuse sizes that cannot be drawn
@pytest.mark.parametrize("case, device", [
    ("narrow_finger", "MCASN"),
    ("unequal_pair", "MREF"),
    ("missing_device", "MCASP"),
])
def test_bad_sizes_name_the_device(tmp_path, case, device):
    result = build_with(case, tmp_path / "project")
    assert result.returncode != 0
    assert device in result.stderr
    assert not (tmp_path / "project" / "build" / "gds" / "error_amp.gds").exists()
