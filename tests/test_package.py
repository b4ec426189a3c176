"""Package loading tests"""

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TIMEOUT = 180


def expected_version():
    """Read the version that pkgIndex.tcl offers"""
    text = (ROOT / "tcl" / "denimslope" / "pkgIndex.tcl").read_text()
    match = re.search(r"package ifneeded denimslope (\S+)", text)
    assert match, "pkgIndex.tcl offers no version of denimslope"
    return match.group(1)


def run(command, home):
    """Run a tool from the project root with a fresh HOME and no input"""
    # Give xschem the .xschem folder it needs in HOME
    (home / ".xschem").mkdir(parents=True, exist_ok=True)
    environment = dict(os.environ, HOME=str(home))
    print("running:", " ".join(command))
    result = subprocess.run(
        command,
        cwd=ROOT,
        env=environment,
        stdin=subprocess.DEVNULL,
        capture_output=True,
        text=True,
        timeout=TIMEOUT,
    )
    print(result.stdout)
    print(result.stderr)
    return result


def reported(output, label):
    """Return the words after a line's label, or None"""
    for line in output.splitlines():
        if line.startswith(label + " "):
            return line[len(label) + 1:].strip()
    return None


def test_pkgindex_offers_0_1():
    assert expected_version() == "0.1"


def test_tclsh():
    script = (
        "lappend auto_path tcl\n"
        'puts "denimslope [package require denimslope]"\n'
        'puts "root [denimslope::root]"\n'
    )
    result = subprocess.run(
        ["tclsh"], cwd=ROOT, input=script, capture_output=True, text=True,
        timeout=TIMEOUT,
    )
    print(result.stdout, result.stderr)
    assert result.returncode == 0, result.stderr
    assert reported(result.stdout, "denimslope") == expected_version()
    assert reported(result.stdout, "root") == str(ROOT)


def test_xschem_batch(tmp_path):
    # Keep stdout with -r, since xschem sends a batch run's output to
    # /dev/null when stdout is not a terminal
    command = [
        "xschem", "-r", "-n", "-s", "-q", "-x",
        "--rcfile", "xschem/xschemrc",
        "--tcl", "set undo_type memory",
        "--command",
        'puts "denimslope [package present denimslope]";'
        ' puts "library $XSCHEM_LIBRARY_PATH"',
        "-o", str(tmp_path),
        "tests/cases/empty.sch",
    ]
    result = run(command, tmp_path / "home")
    assert result.returncode == 0
    assert reported(result.stdout, "denimslope") == expected_version()
    library = reported(result.stdout, "library")
    assert library is not None
    assert str(ROOT / "xschem") in library.split(":")
    assert "/sky130A/libs.tech/xschem" in library


def test_magic_dnull(tmp_path):
    script = tmp_path / "print_version.tcl"
    script.write_text(
        'puts "denimslope [package present denimslope]"\n'
        'puts "tech [tech name]"\n'
        "quit -noprompt\n"
    )
    command = ["magic", "-dnull", "-noconsole", "-rcfile", ".magicrc", str(script)]
    result = run(command, tmp_path / "home")
    assert result.returncode == 0
    assert reported(result.stdout, "denimslope") == expected_version()
    assert reported(result.stdout, "tech") == "sky130A"
