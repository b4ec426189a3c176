"""Thin-oxide terminal voltages"""

# Runs an operating point of a cell and prints, for every 1.8 V device, the
# largest voltage between any two of its terminals. A device above the limit
# makes the run fail.

import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import run_deck  # noqa: E402

THIN_MODELS = {
    "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_01v8_lvt",
    "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__pfet_01v8_lvt", "sky130_fd_pr__pfet_01v8_hvt",
}
TERMINALS = ("d", "g", "s", "b")
VOLTAGE_LINE = re.compile(r"^\s*v\(([^)]+)\)\s*=\s*(\S+)\s*$", re.IGNORECASE)


class StressError(RuntimeError):
    """A run that cannot give every terminal voltage"""


def thin_devices(netlist_text, cell):
    """Return {instance: (model, {terminal: net})} for the cell's 1.8 V devices."""
    devices, inside, ports = {}, False, None
    for line in netlist_text.splitlines():
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1] == cell:
            inside, ports = True, words[2:]
            continue
        if head == ".ends" and inside:
            break
        if inside and head.startswith("x") and len(words) >= 6 and words[5] in THIN_MODELS:
            devices[words[0]] = (words[5], dict(zip(TERMINALS, words[1:5])))
    if ports is None:
        raise StressError(f"no .subckt {cell} in the netlist")
    if not devices:
        raise StressError(f"no 1.8 V device in .subckt {cell}")
    return ports, devices


def largest_pair(voltages):
    """Return (largest voltage between two terminals, the two terminals)."""
    if len(voltages) < 2:
        raise StressError("a device needs at least two terminal voltages")
    best = None
    names = sorted(voltages)
    for index, first in enumerate(names):
        for second in names[index + 1:]:
            gap = abs(voltages[first] - voltages[second])
            if best is None or gap > best[0]:
                best = (gap, (first, second))
    return best


def parse_voltages(log):
    """Return {node: volts} from ngspice's print lines."""
    voltages = {}
    for line in log.splitlines():
        match = VOLTAGE_LINE.match(line)
        if match:
            try:
                voltages[match.group(1).lower()] = float(match.group(2))
            except ValueError as error:
                raise StressError(f"unreadable voltage line: {line.strip()}") from error
    return voltages


def probe_name(net, ports, top_nets):
    # Name a net as the bench sees it
    if net in ports:
        return top_nets[ports.index(net)].lower()
    return f"xdut.{net}".lower()


def report(devices, ports, top_nets, voltages, limit):
    """Return (rows, worst) and fail on any missing voltage."""
    rows = []
    for name, (model, terminals) in sorted(devices.items()):
        values = {}
        for terminal, net in terminals.items():
            probe = probe_name(net, ports, top_nets)
            if probe == "0":
                values[terminal] = 0.0
            elif probe in voltages:
                values[terminal] = voltages[probe]
            else:
                raise StressError(f"no voltage for {name} terminal {terminal} (net {net})")
        gap, pair = largest_pair(values)
        rows.append((name, model, gap, pair, gap > limit))
    return rows, max(row[2] for row in rows)


def main():
    parser = argparse.ArgumentParser(description="Largest terminal voltage of each 1.8 V device.")
    parser.add_argument("--netlist", default="build/netlist/error_amp.spice")
    parser.add_argument("--bench", default="benches/error_amp_stress_op.spice")
    parser.add_argument("--cell", default="error_amp")
    parser.add_argument("--nets", default="vin 0 vref fb pg ibias",
                        help="the bench's nets on the cell's ports, in port order")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float, default=27)
    parser.add_argument("--vin", default="2.1")
    parser.add_argument("--limit", type=float, default=1.95)
    args = parser.parse_args()

    try:
        # Read the devices
        print(f"thin_oxide_op: reading {args.netlist}", file=sys.stderr)
        ports, devices = thin_devices(Path(args.netlist).read_text(), args.cell)
        top_nets = args.nets.split()
        if len(top_nets) != len(ports):
            raise StressError(f"{len(top_nets)} bench nets for {len(ports)} ports")

        # Print every net after the operating point
        probes = sorted({probe_name(net, ports, top_nets) for _, terms in devices.values()
                         for net in terms.values()} - {"0"})
        control = [f"print v({probe})" for probe in probes]
        run = run_deck.run_deck(args.bench, args.netlist, {"vin": args.vin}, args.corner,
                                args.temp, extra_control=control)
        rows, worst = report(devices, ports, top_nets, parse_voltages(run.log), args.limit)
    except (StressError, run_deck.DeckError, OSError) as error:
        print(f"thin_oxide_op: {error}", file=sys.stderr)
        return 1

    # Print the table
    print(f"| device | model | largest V | between | at VIN = {args.vin} V, {args.corner}, {args.temp:g} C |")
    print("|---|---|---|---|---|")
    for name, model, gap, pair, over in rows:
        flag = f"above {args.limit} V" if over else ""
        print(f"| {name} | {model.replace('sky130_fd_pr__', '')} | {gap:.3f} | {pair[0]}-{pair[1]} | {flag} |")
    print(f"thin_oxide_max_v = {worst:.4f}")
    return 1 if worst > args.limit else 0


if __name__ == "__main__":
    sys.exit(main())
