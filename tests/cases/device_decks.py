"""Device check decks"""

# Writes tests/cases/device_points.spice and tests/cases/device_width.spice,
# which the table tests run with `signoff sim`. Change a point here, run
#
#     python3 tests/cases/device_decks.py
#
# from the project root, and commit the decks with this script. Each device
# has its source and bulk at 0, as in the device tables, and is written in
# the project's instance form, with xschem's area and perimeter expressions.

from pathlib import Path

CASES = Path(__file__).resolve().parent
SCRIPT = "tests/cases/device_decks.py"

# One finger of every tabulated width, at a point of the tables' grid
#
# Each entry is device: {finger width: (L, |VDS|, |VGS|)}, widths and L in
# um, voltages in V. The 5 um points are those of the first tables. The
# others take the length of the error_amp or LDO half device that draws
# that finger, where one does, and a bias in the regulator's range.
SINGLE = {
    "nfet_01v8": {2: (2, 0.7, 0.7), 4: (0.75, 0.65, 0.65), 5: (0.5, 0.6, 0.65),
                  10: (1, 0.45, 0.55)},
    "pfet_01v8": {2: (1, 0.9, 1.05), 5: (0.5, 0.6, 1), 8: (0.5, 0.8, 1)},
    "nfet_01v8_lvt": {5: (1, 0.4, 0.5)},
    "pfet_01v8_lvt": {2: (0.75, 0.65, 0.65), 5: (0.75, 0.5, 0.6), 8: (0.75, 0.55, 0.55)},
    "nfet_g5v0d10v5": {5: (1, 1, 1), 10: (0.5, 0.5, 0.9)},
    "pfet_g5v0d10v5": {5: (0.5, 0.2, 1.25), 10: (1, 0.8, 1.2), 50: (0.5, 0.3, 1.1)},
}

# Multi-finger devices as (total width, fingers), each at its finger's point
MULTI = [(10, 2), (40, 4)]

# Finger of the width comparison, its lengths and its bias in V
#
# The lengths are the tables' grid of the device, and the two gate
# voltages put every length in weak and in strong inversion.
COMPARED = "nfet_g5v0d10v5"
COMPARED_FINGER = 10
COMPARED_LENGTHS = [0.5, 0.6, 0.75, 1, 1.5, 2, 3, 4]
COMPARED_DRAIN = 1.0
COMPARED_GATES = {"weak": 0.7, "strong": 1.5}

# Values of the operating point, as in the tables
OP_FIGURES = ["id", "gm", "cgg", "gds", "cgd"]


def number(value):
    """Return a number as the deck spells it"""
    return f"{value:g}"


def spelled(value):
    """Return a number as it appears in a name, 0.5 as 0p5"""
    return number(value).replace(".", "p")


def vector(name, device, value):
    """Return the saved vector of one value of an instance"""
    return f"@m.x{name}.msky130_fd_pr__{device}[{value}]"


def instance(name, device, length, width, fingers, drain, gate):
    """Return the sources and the device of one instance"""
    sign = -1 if device.startswith("p") else 1
    return [
        f"Vg_{name} g_{name} 0 dc {number(sign * gate)} ac 1",
        f"Vd_{name} d_{name} 0 {number(sign * drain)}",
        f"x{name} d_{name} g_{name} 0 0 sky130_fd_pr__{device} L={number(length)} W={number(width)}"
        f" nf={fingers} ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'",
        "+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'"
        " nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1",
    ]


def op_lines(devices):
    """Return the lets and echoes of the operating-point figures"""
    lets, echoes = [], []
    for name, device in devices:
        lets += [
            f"let {name}_id = abs(i(vd_{name}))",
            f"let {name}_gm = {vector(name, device, 'gm')}",
            f"let {name}_cgg = {vector(name, device, 'cgg')} + {vector(name, device, 'cgso')}"
            f" + {vector(name, device, 'cgdo')} + {vector(name, device, 'cgbo')}",
            f"let {name}_gds = {vector(name, device, 'gds')}",
            f"let {name}_cgd = {vector(name, device, 'cgdo')} - {vector(name, device, 'cgd')}",
        ]
        echoes += [f'echo "{name}_{figure} = $&{name}_{figure}"' for figure in OP_FIGURES]
    return ["* Read the operating points", "op", *lets, "",
            "* Print the operating-point figures", *echoes]


def ac_lines(devices):
    """Return the two ac runs, gate-driven then drain-driven, with their figures"""
    gate_lets, gate_echoes, drain_lets, drain_echoes, alters = [], [], [], [], []
    for name, _ in devices:
        gate_lets += [f"let {name}_gm_ac = abs(real(i(vd_{name})))",
                      f"let {name}_cgg_ac = abs(imag(i(vg_{name}))) / (2 * pi * 1e6)"]
        gate_echoes += [f'echo "{name}_{figure}_ac = $&{name}_{figure}_ac"' for figure in ("gm", "cgg")]
        alters += [f"alter @vg_{name}[acmag] = 0", f"alter @vd_{name}[acmag] = 1"]
        drain_lets += [f"let {name}_gds_ac = abs(real(i(vd_{name})))",
                       f"let {name}_cgd_ac = abs(imag(i(vg_{name}))) / (2 * pi * 1e6)"]
        drain_echoes += [f'echo "{name}_{figure}_ac = $&{name}_{figure}_ac"' for figure in ("gds", "cgd")]
    return ["* Read the terminal small-signal values", "ac lin 1 1meg 1meg", *gate_lets, "",
            "* Print the small-signal figures", *gate_echoes, "",
            "* Drive the drains instead of the gates", *alters, "",
            "* Read the terminal drain conductance and gate-drain capacitance",
            "ac lin 1 1meg 1meg", *drain_lets, "",
            "* Print the drain-driven figures", *drain_echoes]


def deck(title, about, blocks, control):
    """Return a deck of a title, its notes, the instance blocks and the control lines"""
    lines = [title, "", f"* Generated by {SCRIPT}. Do not edit, change the script and run it.", "*"]
    lines += [f"* {line}" if line else "*" for line in about]
    lines += ["", "* Hold error_amp with every pin at ground", "*",
              "* signoff runs only a deck that holds one of its cells. The cell carries no",
              "* current here and touches none of the devices below.",
              "xdut 0 0 0 0 0 0 error_amp", ""]
    for comment, block in blocks:
        lines += [f"* {comment}", *block, ""]
    lines += [".control", "set num_threads=1", "", *control, ".endc", "", ".end"]
    return "\n".join(lines) + "\n"


def points_deck():
    """Return the deck of every finger width and the multi-finger devices"""
    blocks, devices = [], []
    for device, widths in SINGLE.items():
        for width, (length, drain, gate) in widths.items():
            name = f"{device}_w{spelled(width)}"
            bias = f"L = {number(length)} um, |VDS| = {number(drain)} V, |VGS| = {number(gate)} V"
            blocks.append((f"{device}, one finger of {number(width)} um, at {bias}",
                           instance(name, device, length, width, 1, drain, gate)))
            devices.append((name, device))
        for total, fingers in MULTI:
            finger = total / fingers
            if finger not in widths:
                continue
            length, drain, gate = widths[finger]
            name = f"{device}_w{spelled(total)}_nf{fingers}"
            bias = f"L = {number(length)} um, |VDS| = {number(drain)} V, |VGS| = {number(gate)} V"
            blocks.append((f"{device}, W = {number(total)} um in {fingers} fingers of"
                           f" {number(finger)} um, at {bias}",
                           instance(name, device, length, total, fingers, drain, gate)))
            devices.append((name, device))
    about = [
        "Each device of the table tests at one point of the tables' grid, one",
        "finger of every width that has tables, then W = 10 um in 2 fingers of",
        "every device and W = 40 um in 4 fingers of every device with 10 um",
        "tables, each at the point of its finger. A PMOS takes negative gate and",
        "drain voltages. The op figures are the device's own values. The ac",
        "figures are terminal values at 1 MHz, gm and Cgg from a 1 V signal on",
        "the gate with the drain held, then gds and Cgd from a 1 V signal on the",
        "drain with the gate held.",
    ]
    control = [*op_lines(devices), "", *ac_lines(devices)]
    return deck("Device operating points for the table tests", about, blocks, control)


def width_deck():
    """Return the deck of the width comparison"""
    blocks, devices = [], []
    for region, gate in COMPARED_GATES.items():
        for length in COMPARED_LENGTHS:
            name = f"{region}_l{spelled(length)}"
            blocks.append((f"{region} inversion, L = {number(length)} um, |VDS| = {number(COMPARED_DRAIN)} V,"
                           f" |VGS| = {number(gate)} V",
                           instance(name, COMPARED, length, COMPARED_FINGER, 1, COMPARED_DRAIN, gate)))
            devices.append((name, COMPARED))
    about = [
        f"One finger of {COMPARED} of {COMPARED_FINGER} um at every length of",
        "the tables' grid, in weak and in strong inversion, for the comparison",
        f"of the {COMPARED_FINGER} um and 5 um tables. The figures are the device's own",
        "operating-point values.",
    ]
    return deck(f"Width comparison of {COMPARED}", about, blocks, op_lines(devices))


# Write both decks
for path, text in [(CASES / "device_points.spice", points_deck()),
                   (CASES / "device_width.spice", width_deck())]:
    path.write_text(text)
    print(f"wrote {path.relative_to(CASES.parent.parent)}")
