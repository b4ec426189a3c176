"""LDO half load regulation with the driver's currents"""

# The command of bench ldo_loadreg. signoff runs it once for each corner,
# VIN and sample in the run folder $SIGNOFF_DIR. It runs the deck
# benches/ldo_loadreg.spice, the load sweep of the LDO half, with
# $SIGNOFF_HEADER and $SIGNOFF_NETLIST, and adds to its control section the
# drain current of every device of the PG driver and the saturation margin
# of A1's output cascode MCASP at both ends of the load.
#
# The extracted netlist renumbers devices and splits fingers, so each
# device is found by its connections in the schematic netlist of its cell
# (benches/devices.py). The design current of each bias mirror follows
# from the widths and lengths of the schematic and the driver's bias
# source in the deck. driver_error_pct holds each mirror's distance from
# its design at both ends. A device that cannot be found, a failed ngspice
# run or a missing figure exits non-zero, which voids the run.

import os
import re
import sys
from pathlib import Path

import devices
from spice import BenchError, header_parameters, run

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "ldo_loadreg.spice"
HALF = ROOT / "benches" / "ldo_half.spice"
SCHEMATIC = ROOT / "build" / "netlist"

# Instances of the deck
DRIVER = "xdriver"
AMPLIFIER = "xdut"

# Driver bias source of the deck
BIAS_SOURCE = re.compile(r"(?im)^Idriverbias\s+vin\s+driverbias\s+(\S+)\s*$")

# Mirrors of the driver, output against input
MIRRORS = {"MBIASM": "MBIASN", "MPULLUP": "MPDIODE", "MPGATE": "MPDIODE"}

# Devices that carry a mirror's current at DC
# MPDIODE carries MBIASM's current, and MN carries MPULLUP's, since PG
# draws no DC current. MDIODE carries MPGATE's current plus A1's, so it
# has no design current of its own.
CARRIERS = {"MPDIODE": "MBIASM", "MN": "MPULLUP"}

# Cascode of A1 whose saturation margin is printed, as the schematic names it
CASCODE = "XMCASP"

# Figures the generated lines print, each at no load and full load
FIGURE = re.compile(r"(?m)^(\w+) = (\S+)$")


# Name a device as the schematic draws it
def drawn_name(instance):
    """Return MPULLUP for the netlist instance XMPULLUP"""
    if not instance.upper().startswith("X"):
        raise BenchError(f"{instance} is not a subcircuit instance of a kit device")
    return instance[1:].upper()


# Design current of each mirror
def design_currents(drawn, bias):
    """Return {device: design current in A} from the schematic devices

    drawn maps each schematic device name to its Device. Each mirror's
    output carries its input's current times the ratio of W/L.
    """
    strength = {name: device.width / device.length for name, device in drawn.items()}
    missing = sorted((set(MIRRORS) | set(MIRRORS.values()) | set(CARRIERS)) - set(strength))
    if missing:
        raise BenchError(f"the driver's schematic has no {', '.join(missing)}")
    currents = {"MBIASN": bias}
    currents["MBIASM"] = bias * strength["MBIASM"] / strength["MBIASN"]
    currents["MPDIODE"] = currents["MBIASM"]
    for output in ("MPULLUP", "MPGATE"):
        currents[output] = currents["MPDIODE"] * strength[output] / strength["MPDIODE"]
    currents["MN"] = currents["MPULLUP"]
    return currents


# Lines that sum one device's fingers
def current_lines(name, parts):
    """Return let lines that sum the drain current of every finger in uA"""
    label = f"i_{name.lower()}"
    lines = [f"let {label} = 0"]
    for part in parts:
        lines.append(f"let {label} = {label} + abs({devices.vector(DRIVER, part, 'id')})*1e6")
    return label, lines


# Control lines of the driver's currents and the cascode's margin
def control(driver_parts, cascode_parts, design):
    """Return (save lines, report lines) to add to the deck's control section"""
    saves, report = [], []
    for name in sorted(driver_parts):
        parts = driver_parts[name]
        saves += [f"save {devices.vector(DRIVER, part, 'id')}" for part in parts]
        label, lines = current_lines(name, parts)
        report += lines
        for end, index in (("noload", "0"), ("full", "last")):
            report += [f"let {label}_{end} = {label}[{index}]",
                       f'echo "{name.lower()}_{end}_ua = $&{label}_{end}"']

    # Hold each mirror and carrier to its design current
    for name in sorted(design):
        if name == "MBIASN":
            continue
        for end in ("noload", "full"):
            report += [f"let error = abs(i_{name.lower()}_{end}/{design[name] * 1e6:.6g} - 1)*100",
                       'echo "driver_error_pct = $&error"']

    # Give A1's current into GATE at both ends
    for end in ("noload", "full"):
        report += [f"let gate_current = i_mdiode_{end} - i_mpgate_{end}",
                   f'echo "gate_current_{end}_ua = $&gate_current"']

    # Give the cascode's least margin over its fingers
    for number, part in enumerate(cascode_parts):
        saves += [f"save {devices.vector(AMPLIFIER, part, value)}" for value in ("vds", "vdsat")]
        margin = (f"(abs({devices.vector(AMPLIFIER, part, 'vds')}) - "
                  f"abs({devices.vector(AMPLIFIER, part, 'vdsat')}))*1000")
        report.append(f"let margin = {margin}" if number == 0 else f"let margin = min(margin, {margin})")
    for end, index in (("noload", "0"), ("full", "last")):
        report += [f"let margin_{end} = margin[{index}]", f'echo "mcasp_margin_mv = $&margin_{end}"']

    # Give the headroom that the driver's bias pin leaves a bias cell
    report += ["let headroom = (v(vin)[0] - v(driverbias)[0])*1000", 'echo "driver_headroom_mv = $&headroom"']
    return saves, report


# Write the deck of the run
def deck(template, header, netlist, saves, report):
    """Return the bench deck with the header, the cells and the added lines

    The header's parameters are repeated after the deck's defaults, as
    signoff does for a deck, so that a run's VIN wins.
    """
    lines = template.splitlines()
    starts = [index for index, line in enumerate(lines) if line.strip().lower() == ".control"]
    ends = [index for index, line in enumerate(lines) if line.strip().lower() == ".endc"]
    sweeps = [index for index, line in enumerate(lines) if line.strip().lower().startswith("dc ")]
    if len(starts) != 1 or len(ends) != 1 or len(sweeps) != 1 or not starts[0] < sweeps[0] < ends[0]:
        raise BenchError(f"{DECK} needs one control section with one dc sweep")
    circuit = [f'.include "{HALF}"' if line.strip().lower() == ".include ldo_half.spice" else line
               for line in lines[1:starts[0]]]
    if f'.include "{HALF}"' not in circuit:
        raise BenchError(f"{DECK} does not include ldo_half.spice")
    return "\n".join([lines[0], f'.include "{header}"', f'.include "{netlist}"', *circuit, *header_parameters(header),
                      *lines[starts[0]:sweeps[0]], *saves, *lines[sweeps[0]:ends[0]],
                      "", "* Report the driver's currents and A1's cascode", *report,
                      *lines[ends[0]:], ""])


# Check that every figure came out as a number
def figures(log, expected):
    """Return [(name, value)] of the log, failing on a missing or bad one"""
    printed = FIGURE.findall(log)
    names = [name for name, _ in printed]
    for name, count in expected.items():
        if names.count(name) != count:
            raise BenchError(f"the run printed {name} {names.count(name)} times, expected {count}")
    values = []
    for name, text in printed:
        try:
            values.append((name, float(text)))
        except ValueError:
            raise BenchError(f"{name} is not a number: {text!r}") from None
    return values


def main():
    environment = os.environ
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if name not in environment:
            raise BenchError(f"{name} is not set: signoff runs this bench")
    folder = Path(environment["SIGNOFF_DIR"])
    print(f"ldo_loadreg: VIN {environment.get('SIGNOFF_VIN', 'of the deck')} V at corner "
          f"{environment.get('SIGNOFF_CORNER', 'unnamed')}", flush=True)

    # Find the devices in the simulated netlist
    simulated = devices.read(environment["SIGNOFF_NETLIST"])
    driver_schematic = devices.read(SCHEMATIC / "pg_driver.spice")
    driver_parts = devices.locate(driver_schematic, simulated, "pg_driver")
    cascode_parts = devices.locate(devices.read(SCHEMATIC / "error_amp.spice"), simulated, "error_amp")[CASCODE]
    for name, parts in sorted(driver_parts.items()):
        print(f"ldo_loadreg: {name} is {', '.join(part.name for part in parts)}")
    print(f"ldo_loadreg: {CASCODE} is {', '.join(part.name for part in cascode_parts)}", flush=True)

    # Take the design currents from the schematic and the deck's bias
    template = DECK.read_text()
    bias = BIAS_SOURCE.findall(template)
    if len(bias) != 1:
        raise BenchError(f"{DECK} has {len(bias)} driver bias sources, expected 1")
    drawn = {drawn_name(device.name): device for device in devices.devices(driver_schematic, "pg_driver")}
    design = design_currents(drawn, devices.number(bias[0]))
    print("ldo_loadreg: design currents " + ", ".join(f"{name} {value * 1e6:.3g} uA"
                                                      for name, value in sorted(design.items())), flush=True)

    # Run the sweep and check every figure
    renamed = {drawn_name(name): parts for name, parts in driver_parts.items()}
    saves, report = control(renamed, cascode_parts, design)
    log = run(folder, "loadreg", deck(template, environment["SIGNOFF_HEADER"], environment["SIGNOFF_NETLIST"],
                                      saves, report))
    expected = {f"{name.lower()}_{end}_ua": 1 for name in renamed for end in ("noload", "full")}
    expected.update({"dv_mv": 1, "driver_error_pct": 2 * (len(design) - 1), "mcasp_margin_mv": 2,
                     "driver_headroom_mv": 1, "gate_current_noload_ua": 1, "gate_current_full_ua": 1})
    for name, value in figures(log, expected):
        print(f"{name} = {value:.6g}", flush=True)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, devices.DeviceError, OSError) as error:
        print(f"ldo_loadreg failed: {error}", file=sys.stderr)
        sys.exit(1)
