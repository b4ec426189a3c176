"""Devices of a cell by their connections"""

# A bench that reads a device's own values, such as its drain current, must
# name it in the netlist that signoff simulates. The schematic netlist names
# each device as drawn, but the extracted netlist renumbers them, splits
# each finger into a device of its own and may swap drain and source. This
# module finds the devices of each schematic device in either netlist by its
# model, its gate and its drain and source nets in either order, and checks
# that their widths add up to the schematic's.

from dataclasses import dataclass
from pathlib import Path

import spice

# Largest difference between the summed and the drawn width
WIDTH_TOLERANCE = 0.01


class DeviceError(RuntimeError):
    """A netlist in which a device cannot be found for certain"""


@dataclass(frozen=True)
class Device:
    """One MOS instance of a subcircuit"""

    name: str
    drain: str
    gate: str
    source: str
    body: str
    model: str
    width: float
    length: float

    def matches(self, other):
        """Return whether other has the same model, gate and channel nets"""
        return (self.model == other.model and self.gate == other.gate
                and {self.drain, self.source} == {other.drain, other.source})


# Read a number with its SPICE prefix
def number(text):
    """Return the value of a number such as 10, 0.5 or 1.5u"""
    try:
        return spice.number(text)
    except spice.BenchError:
        raise DeviceError(f"not a number: {text!r}") from None


# Join continuation lines and drop comments
def logical_lines(text):
    """Return the netlist's lines with each '+' continuation joined"""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise DeviceError("a continuation line opens the netlist")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


# Take the words before the first parameter
def leading(words):
    """Return the name, terminals and model of an instance's words"""
    for index, word in enumerate(words):
        if "=" in word:
            return words[:index]
    return words


# Read one MOS instance line
def device(line):
    """Return the Device of an instance line of a kit MOS model"""
    words = line.split()
    positional = leading(words)
    if len(positional) < 6:
        raise DeviceError(f"too few terminals: {line}")
    if len(positional) > 6:
        raise DeviceError(f"too many terminals: {line}")
    name, drain, gate, source, body, model = positional
    values = {}
    for word in words[6:]:
        key, equals, value = word.partition("=")
        if equals:
            values[key.lower()] = value.strip("'{}")
    if "w" not in values or "l" not in values:
        raise DeviceError(f"{name} has no W or L: {line}")
    width, length = number(values["w"]), number(values["l"])
    if width <= 0 or length <= 0:
        raise DeviceError(f"{name} has a width or length of zero or less: {line}")
    return Device(name, drain, gate, source, body, model, width, length)


# Read the MOS devices of one subcircuit
def devices(text, cell):
    """Return the MOS devices of subcircuit cell in a netlist's text

    A MOS device is an X instance of a kit model whose name holds fet. A
    subcircuit that is missing, opened twice or never closed fails.
    """
    found, inside, opened = [], False, 0
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1] == cell:
            inside, opened = True, opened + 1
        elif keyword == ".ends" and inside:
            inside = False
        elif inside and keyword.startswith("x") and any("fet" in word for word in leading(words)):
            found.append(device(line))
    if opened != 1:
        raise DeviceError(f"subcircuit {cell} is opened {opened} times in the netlist")
    if inside:
        raise DeviceError(f"subcircuit {cell} is never closed")
    if not found:
        raise DeviceError(f"subcircuit {cell} holds no MOS device")
    return found


# Find every schematic device in a simulated netlist
def locate(schematic, simulated, cell):
    """Return {schematic name: [simulated devices]} for subcircuit cell

    Each device of the schematic's cell must have a signature, its model,
    gate and unordered drain and source nets, that no other device of the
    cell shares, and the simulated devices of that signature must add up to
    its width within WIDTH_TOLERANCE at the same length. Anything else fails.
    """
    drawn = devices(schematic, cell)
    copies = devices(simulated, cell)
    located = {}
    for one in drawn:
        twins = [other.name for other in drawn if other is not one and other.matches(one)]
        if twins:
            raise DeviceError(f"{cell}: {one.name} shares its model and nets with {', '.join(twins)}")
        parts = [copy for copy in copies if one.matches(copy)]
        if not parts:
            raise DeviceError(f"{cell}: no device of {one.model} with gate {one.gate} between "
                              f"{one.drain} and {one.source} in the simulated netlist")
        lengths = {round(part.length, 6) for part in parts}
        if lengths != {round(one.length, 6)}:
            raise DeviceError(f"{cell}: {one.name} has L {one.length:g} but its devices have "
                              f"{', '.join(f'{length:g}' for length in sorted(lengths))}")
        width = sum(part.width for part in parts)
        if abs(width - one.width) > WIDTH_TOLERANCE * one.width:
            raise DeviceError(f"{cell}: {one.name} has W {one.width:g} but its devices add up to {width:g}")
        located[one.name] = parts
    return located


# Name a device's own value as ngspice does
def vector(instance, part, value):
    """Return the ngspice vector of value of part inside instance

    The kit's models are subcircuits that hold one MOS named m plus the
    model's name, so XMN of xdriver reads @m.xdriver.xmn.msky130_fd_pr__...[id].
    """
    return f"@m.{instance}.{part.name}.m{part.model}[{value}]".lower()


# Read a netlist file
def read(path):
    """Return a netlist's text, failing on a missing file"""
    path = Path(path)
    if not path.is_file():
        raise DeviceError(f"no netlist at {path}")
    return path.read_text()
