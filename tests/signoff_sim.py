"""signoff sim for the tests"""

# Runs one bench on the schematic with `signoff sim` and reads the rows of
# spec/values.csv that this run wrote, or every figure that one run printed
# to its log. A failed run, a missing or stale table and a figure found
# other than once each fail the calling test.

import csv
import subprocess
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TIMEOUT = 600


def simulate(config, bench, corner, at=None, missed=False):
    """Run one bench on the schematic and return its run folder and values.csv rows

    at is one --at setting such as "vin=1.4,1.8", or a list of them. With
    missed, a run whose only fault is a row that the design misses passes,
    as a bench test of a row on signoff/pending needs.
    """
    command = ["signoff", "sim", config, bench, "--schematic", "--corner", corner]
    for setting in [at] if isinstance(at, str) else at or []:
        command += ["--at", setting]
    print("running:", " ".join(command), flush=True)
    started = time.time()
    result = subprocess.run(command, cwd=ROOT, stdin=subprocess.DEVNULL,
                            capture_output=True, text=True, timeout=TIMEOUT)
    print(result.stdout[-3000:])
    print(result.stderr[-3000:])
    lines = result.stdout.splitlines()
    missed_only = result.returncode == 1 and any(", missed" in line for line in lines) and not any(
        "exited with" in line or "ngspice:" in line for line in lines)
    assert result.returncode == 0 or missed and missed_only, f"signoff sim exited {result.returncode}"

    # Read the table that this run wrote
    folder = ROOT / "build" / "signoff" / f"{Path(config).stem}.sim.{bench}" / "spec"
    values = folder / "values.csv"
    assert values.is_file(), f"signoff sim wrote no {values}"
    assert values.stat().st_mtime >= started - 1, f"{values} is older than this run"
    with values.open(newline="") as handle:
        rows = list(csv.DictReader(handle))
    return folder, rows


def value(rows, row, where):
    """Return the one figure of ROW at WHERE, such as 'tt vin=1.4'"""
    found = [line for line in rows if line["row"] == row and line["where"] == where]
    assert len(found) == 1, f"expected one value of {row} at {where}, found {len(found)}"
    return float(found[0]["value"])


def printed(folder, bench, run):
    """Return every "name = number" figure that one run of a bench printed

    run names the run's folder, such as "tt" for a bench without parameters.
    A figure printed twice fails.
    """
    log = folder / bench / run / "run.log"
    figures = logged(log)
    for name, values in figures.items():
        assert len(values) == 1, f"{log} prints {name} {len(values)} times"
    return {name: values[0] for name, values in figures.items()}


def logged(path):
    """Return {name: [values]} of the "name = number" lines of a log"""
    assert path.is_file(), f"signoff sim wrote no {path}"
    figures = {}
    for line in path.read_text().splitlines():
        name, equals, number = line.partition(" = ")
        if equals and name.isidentifier():
            figures.setdefault(name, []).append(float(number))
    assert figures, f"{path} prints no figures"
    return figures
