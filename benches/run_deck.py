"""Bench deck runner"""

# Runs one bench deck with ngspice outside signoff. The wrapper deck loads
# the kit models at one corner, the cell netlist and the bench parameters,
# then the bench without its title line. A run fails on a missing netlist,
# on any ngspice error (a failed measure included) and on a figure that is
# missing, repeated or not a finite number.

import argparse
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\n"
ERROR_LINE = re.compile(r"^\s*(?:error\b|.*\bfailed!|.*fatal error)", re.IGNORECASE)


class DeckError(RuntimeError):
    """A bench run that gives no usable figures"""


class Run:
    """Figures and log of one ngspice run"""

    def __init__(self, figures, log, workdir):
        self.figures = figures
        self.log = log
        self.workdir = Path(workdir)

    def value(self, name):
        values = self.figures.get(name)
        if not values:
            raise DeckError(f"figure {name} was not printed; log in {self.workdir}")
        if len(values) > 1:
            raise DeckError(f"figure {name} was printed {len(values)} times; log in {self.workdir}")
        return values[0]


def models_lib():
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    return Path(pdk_root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"


def wrapper_deck(bench_text, netlist, params, corner, temp, extra_control):
    # Drop the bench's title line
    lines = bench_text.splitlines()
    if not lines:
        raise DeckError("bench deck is empty")
    body = lines[1:]

    # Add the caller's control lines before the bench's .endc
    if extra_control:
        ends = [i for i, line in enumerate(body) if line.strip().lower() == ".endc"]
        if len(ends) != 1:
            raise DeckError("extra control lines need a bench with one .endc")
        body[ends[0]:ends[0]] = list(extra_control)

    # Put models, temperature, netlist and parameters ahead of the bench
    head = [
        f"* wrapper written by benches/run_deck.py at {corner}, {temp} C",
        f".lib {models_lib()} {corner}",
        f".temp {temp}",
        f".include {Path(netlist).resolve()}",
    ]
    head += [f".param {name}={value}" for name, value in params.items()]
    return "\n".join(head + body) + "\n"


def parse_figures(text):
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        name, word = match.groups()
        if not re.fullmatch(NUMBER, word):
            raise DeckError(f"figure {name} is not a number: {word}")
        value = float(word)
        if not math.isfinite(value):
            raise DeckError(f"figure {name} is not finite: {word}")
        figures.setdefault(name, []).append(value)
    return figures


def run_deck(bench, netlist, params=None, corner="tt", temp=27, workdir=None,
             extra_control=(), bench_text=None, timeout=600):
    """Run BENCH on NETLIST and return its Run.

    bench_text, when given, replaces the file's text (for altered copies).
    """
    bench = Path(bench)
    params = dict(params or {})

    # Check the inputs before ngspice, which only warns on a missing include
    netlist = Path(netlist)
    if not netlist.is_file():
        raise DeckError(f"netlist {netlist} does not exist")
    if bench_text is None:
        bench_text = bench.read_text()
    if not models_lib().is_file():
        raise DeckError(f"kit models {models_lib()} do not exist")

    # Write the wrapper in its own folder
    if workdir is None:
        tag = "_".join(f"{name}_{value}" for name, value in params.items())
        workdir = ROOT / "build" / "run_deck" / "_".join(filter(None, [bench.stem, corner, tag]))
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    deck = workdir / "run.sp"
    deck.write_text(wrapper_deck(bench_text, netlist, params, corner, temp, extra_control))

    # Select HSPICE compatibility, which the kit models expect
    (workdir / ".spiceinit").write_text(SPICEINIT)

    # Run ngspice in batch mode
    started = time.monotonic()
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=workdir, capture_output=True,
                            text=True, timeout=timeout)
    log = result.stdout + result.stderr
    (workdir / "run.log").write_text(log)
    seconds = time.monotonic() - started
    setting = " ".join(f"{name}={value}" for name, value in params.items())
    print(f"run_deck: {bench.name} at {corner} {setting} took {seconds:.1f} s", file=sys.stderr)

    # Refuse any ngspice error
    if result.returncode != 0:
        raise DeckError(f"ngspice exited with {result.returncode}; log in {workdir / 'run.log'}")
    errors = [line.strip() for line in log.splitlines() if ERROR_LINE.match(line)]
    if errors:
        raise DeckError(f"ngspice reported: {errors[0]}; log in {workdir / 'run.log'}")

    return Run(parse_figures(result.stdout), log, workdir)


def main():
    parser = argparse.ArgumentParser(description="Run a bench deck with ngspice on a cell netlist.")
    parser.add_argument("bench")
    parser.add_argument("--netlist", required=True)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float, default=27)
    parser.add_argument("--param", action="append", default=[], metavar="NAME=VALUE")
    parser.add_argument("--figure", action="append", default=[], metavar="NAME",
                        help="a figure that must be printed once")
    args = parser.parse_args()

    # Read the parameters
    params = {}
    for item in args.param:
        name, sep, value = item.partition("=")
        if not sep or not name:
            parser.error(f"parameter {item} is not NAME=VALUE")
        params[name] = value

    # Run and print the figures
    try:
        run = run_deck(args.bench, args.netlist, params, args.corner, args.temp)
        for name in args.figure:
            run.value(name)
    except (DeckError, OSError, subprocess.TimeoutExpired) as error:
        print(f"run_deck: {error}", file=sys.stderr)
        return 1
    for name, values in run.figures.items():
        for value in values:
            print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
