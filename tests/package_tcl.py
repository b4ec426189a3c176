"""Tcl scripts with the package loaded, for the tests"""

import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TIMEOUT = 600


def run_tcl(script):
    """Run a Tcl script in tclsh from the project root with the package loaded"""
    # Exit non-zero on an error, which tclsh reading stdin would not do
    text = (
        "if {[catch {\n"
        "lappend auto_path tcl\n"
        "package require denimslope\n"
        + script +
        "\n} message]} {\n"
        "    puts stderr $message\n"
        "    exit 1\n"
        "}\n"
    )
    result = subprocess.run(
        ["tclsh"], cwd=ROOT, input=text, capture_output=True, text=True,
        timeout=TIMEOUT,
    )
    print(result.stdout[-3000:])
    print(result.stderr[-3000:])
    return result
