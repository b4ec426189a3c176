"""Thin-oxide terminal voltages"""

# Runs as the post step of an operating-point bench under signoff. It reads
# the cell netlist that signoff simulated ($SIGNOFF_NETLIST) and the ASCII
# rawfile that the deck wrote into its run folder ($SIGNOFF_DIR), and prints,
# for every 1.8 V device of the cell, the largest voltage between any two of
# its terminals, then thin_oxide_max_v. A device, net or file it cannot read
# makes it exit non-zero, which voids the run.

import argparse
import os
import sys
from pathlib import Path

THIN_MODELS = {
    "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_01v8_lvt",
    "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__pfet_01v8_lvt", "sky130_fd_pr__pfet_01v8_hvt",
}
TERMINALS = ("d", "g", "s", "b")


class StressError(RuntimeError):
    """A run that cannot give every terminal voltage"""


def thin_devices(netlist_text, cell):
    """Return (ports, {instance: (model, {terminal: net})}) for the cell's 1.8 V devices."""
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


def instance_line(deck_text, instance):
    """Return (cell, nets) of the one line that places INSTANCE in the deck."""
    found = [line.split() for line in deck_text.splitlines()
             if line.split()[:1] and line.split()[0].lower() == instance.lower()]
    if len(found) != 1:
        raise StressError(f"expected one line for {instance} in the deck, found {len(found)}")
    words = found[0]
    if len(words) < 3:
        raise StressError(f"the line for {instance} names no nets: {' '.join(words)}")
    return words[-1], [net.lower() for net in words[1:-1]]


def read_raw(text):
    """Return {vector: value} of a one-point ASCII rawfile."""
    lines = text.splitlines()
    header = {}
    index = 0

    # Read the header up to the variable list
    while index < len(lines) and lines[index].strip() != "Variables:":
        name, separator, value = lines[index].partition(":")
        if separator:
            header[name.strip()] = value.strip()
        index += 1
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
    except (KeyError, ValueError) as error:
        raise StressError("the rawfile has no variable or point count") from error
    if points != 1:
        raise StressError(f"the rawfile holds {points} points, not one operating point")
    if header.get("Flags", "").split()[:1] != ["real"]:
        raise StressError("the rawfile is not real-valued ASCII")

    # Read the variable names
    names = []
    for line in lines[index + 1:index + 1 + count]:
        words = line.split()
        if len(words) < 2:
            raise StressError(f"unreadable variable line: {line.strip()}")
        names.append(words[1].lower())
    index += 1 + count
    if len(names) != count or index >= len(lines) or lines[index].strip() != "Values:":
        raise StressError("the rawfile's variable list is cut short")

    # Read the one point
    words = " ".join(lines[index + 1:]).split()
    if len(words) != count + 1:
        raise StressError(f"the rawfile has {len(words) - 1} values for {count} variables")
    try:
        values = [float(word) for word in words[1:]]
    except ValueError as error:
        raise StressError(f"unreadable value in the rawfile: {error}") from error
    return dict(zip(names, values))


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


def node_voltage(net, ports, nets, instance, raw):
    """Return the voltage of a cell net from the rawfile."""
    net = net.lower()
    if net in ports:
        name = nets[ports.index(net)]
    else:
        name = f"{instance}.{net}".lower()
    if name in ("0", "gnd"):
        return 0.0
    key = f"v({name})"
    if key not in raw:
        raise StressError(f"the rawfile has no {key}")
    return raw[key]


def report(devices, ports, nets, instance, raw):
    """Return rows of (device, model, largest voltage, terminal pair)."""
    rows = []
    for name, (model, terminals) in sorted(devices.items()):
        values = {terminal: node_voltage(net, ports, nets, instance, raw)
                  for terminal, net in terminals.items()}
        gap, pair = largest_pair(values)
        rows.append((name, model, gap, pair))
    return rows


def worst(rows):
    """Return the largest voltage of all rows."""
    if not rows:
        raise StressError("no device to judge")
    return max(row[2] for row in rows)


def main():
    parser = argparse.ArgumentParser(description="Largest terminal voltage of each 1.8 V device.")
    parser.add_argument("deck", help="the bench deck, for the line that places the cell")
    parser.add_argument("--instance", default="xdut")
    parser.add_argument("--raw", default="operating_point.raw",
                        help="the rawfile that the deck writes in its run folder")
    args = parser.parse_args()

    try:
        # Find the run
        try:
            run_folder = Path(os.environ["SIGNOFF_DIR"])
            netlist = Path(os.environ["SIGNOFF_NETLIST"])
        except KeyError as error:
            raise StressError(f"{error.args[0]} is not set; run this as a signoff post step")

        # Read the devices and the bench's nets on the cell's ports
        print(f"thin_oxide_op: reading {netlist}", file=sys.stderr)
        cell, nets = instance_line(Path(args.deck).read_text(), args.instance)
        ports, devices = thin_devices(netlist.read_text(), cell)
        if len(nets) != len(ports):
            raise StressError(f"{len(nets)} bench nets for the {len(ports)} ports of {cell}")

        # Read the operating point
        print(f"thin_oxide_op: reading {run_folder / args.raw}", file=sys.stderr)
        raw = read_raw((run_folder / args.raw).read_text())
        rows = report(devices, [port.lower() for port in ports], nets, args.instance, raw)
    except (StressError, OSError) as error:
        print(f"thin_oxide_op: {error}", file=sys.stderr)
        return 1

    # Print the table
    print("| device | model | largest V | between |")
    print("|---|---|---|---|")
    for name, model, gap, pair in rows:
        print(f"| {name} | {model.replace('sky130_fd_pr__', '')} | {gap:.3f} | {pair[0]}-{pair[1]} |")

    # Print the figures
    for name, _, gap, _ in rows:
        print(f"largest_v_{name.lower()} = {gap:.4f}")
    print(f"thin_oxide_max_v = {worst(rows):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
