"""SPICE numbers and ngspice runs"""

# Shared by the command benches ldo_loop, error_amp_loop and ldo_loadreg,
# and by benches/devices.py. A run whose ngspice exits non-zero or prints
# one of the lines of FAILED gives no figure.

import re
import subprocess
from pathlib import Path

# Prefixes of SPICE numbers
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}

# Log lines that void a run
FAILED = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such vector|"
                    r"is not a valid|undefined parameter|unable to open|can't find", re.I)


class BenchError(RuntimeError):
    """A run that gives no figure"""


# Read a SPICE number
def number(text):
    """Return the value of a SPICE number such as 100p or 1.5meg"""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?", text.strip().lower())
    if not match:
        raise BenchError(f"not a SPICE number: {text!r}")
    return float(match[1]) * SCALE.get(match[2], 1.0)


# Repeat the header's parameters
def header_parameters(header):
    """Return the .param lines of signoff's header file

    A command bench repeats them after its circuit, as signoff does for a
    deck, so that a run's --at values win over the circuit's defaults.
    """
    lines = [line.strip() for line in Path(header).read_text().splitlines()
             if line.strip().lower().startswith(".param")]
    if not lines:
        raise BenchError(f"{header} sets no parameters")
    return lines


# Run one deck in batch mode
def run(folder, stem, text):
    """Write stem.sp in folder, run it and return its log

    ngspice's messages go to stem.messages, apart from the log, since they
    land inside printed lines.
    """
    deck_path, log_path, messages_path = (folder / f"{stem}.{suffix}" for suffix in ("sp", "log", "messages"))
    deck_path.write_text(text)
    with log_path.open("w") as log, messages_path.open("w") as messages:
        done = subprocess.run(["ngspice", "-b", deck_path.name], cwd=folder, stdout=log,
                              stderr=messages, stdin=subprocess.DEVNULL)
    log_text = log_path.read_text(errors="replace")
    lines = log_text.splitlines() + messages_path.read_text(errors="replace").splitlines()
    failed = [line.strip() for line in lines if FAILED.search(line)]
    if done.returncode != 0 or failed:
        reason = failed[0] if failed else f"exit status {done.returncode}"
        raise BenchError(f"ngspice failed in {stem}: {reason}; see {log_path}")
    return log_text
