"""Schematic sizes writer tests"""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest
from package_tcl import run_tcl

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SCHEMATIC = Path("xschem") / "error_amp.sch"
NETLIST = Path("build") / "netlist" / "error_amp.spice"
PORTS = ["VIN", "VSS", "VREF", "FB", "PG", "IBIAS"]
TIMEOUT = 300

# Give each cell that make schematic builds its ports and device count
CELLS = {
    "error_amp": {"ports": PORTS, "devices": 16},
    "pg_driver": {"ports": ["VIN", "VSS", "GATE", "PG", "IBIAS"], "devices": 7},
}

# Connect the devices of pg_driver as its guide's table does (d g s b)
DRIVER_CONNECTIONS = {
    "MN": (["PG", "GATE", "VSS", "VSS"], "nfet_g5v0d10v5"),
    "MDIODE": (["GATE", "GATE", "VSS", "VSS"], "nfet_g5v0d10v5"),
    "MBIASN": (["IBIAS", "IBIAS", "VSS", "VSS"], "nfet_g5v0d10v5"),
    "MBIASM": (["pbias", "IBIAS", "VSS", "VSS"], "nfet_g5v0d10v5"),
    "MPDIODE": (["pbias", "pbias", "VIN", "VIN"], "pfet_g5v0d10v5"),
    "MPULLUP": (["PG", "pbias", "VIN", "VIN"], "pfet_g5v0d10v5"),
    "MPGATE": (["GATE", "pbias", "VIN", "VIN"], "pfet_g5v0d10v5"),
}

# Run xschem as make schematic does
#
# -r keeps xschem's output, which a batch run otherwise sends to /dev/null
# when its input is not a terminal.
BUILD = [
    "xschem", "-r", "-s", "-q", "-x",
    "--rcfile", "xschem/xschemrc",
    "--tcl", "set undo_type memory",
    "--script", "xschem/build.tcl",
]


def copy_project(destination):
    """Copy the project without its history and build output"""
    print("copying the project to", destination)
    shutil.copytree(
        ROOT, destination,
        ignore=shutil.ignore_patterns(".git", "build", "__pycache__", ".pytest_cache"),
    )
    return destination


def run_build(project, home):
    """Run the schematic build in a project folder and print its output"""
    # Give xschem the .xschem folder it needs in HOME
    (home / ".xschem").mkdir(parents=True, exist_ok=True)
    environment = dict(os.environ, HOME=str(home))
    print("running:", " ".join(BUILD), "in", project)
    result = subprocess.run(
        BUILD, cwd=project, env=environment, stdin=subprocess.DEVNULL,
        capture_output=True, text=True, timeout=TIMEOUT,
    )
    print(result.stdout)
    print(result.stderr)
    print("exit code", result.returncode)
    return result


def schematic_of(cell):
    """Return the schematic path of a cell"""
    return Path("xschem") / f"{cell}.sch"


def netlist_of(cell):
    """Return the netlist path of a cell"""
    return Path("build") / "netlist" / f"{cell}.spice"


def read_sizes(path, cell="error_amp"):
    """Read the devices of one cell of a sizes file with plain tclsh"""
    script = (
        f"source {{{path}}}\n"
        f"dict for {{name device}} [dict get $sizes {cell}] {{\n"
        "    puts [list $name [dict get $device model] [dict get $device W]"
        " [dict get $device L] [dict get $device nf]]\n"
        "}\n"
    )
    result = subprocess.run(
        ["tclsh"], input=script, capture_output=True, text=True, timeout=TIMEOUT,
    )
    assert result.returncode == 0, result.stderr
    sizes = {}
    for line in result.stdout.splitlines():
        name, model, width, length, fingers = line.split()
        sizes[name] = (model, float(width), float(length), int(fingers))
    return sizes


def read_netlist(path):
    """Return the subckt line's words and the devices of a SPICE netlist"""
    # Join continuation lines
    lines = []
    for raw in Path(path).read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)

    subckt = None
    devices = {}
    for line in lines:
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            subckt = words
        elif words[0][0] in "xX":
            model_index = next(
                (i for i, word in enumerate(words) if word.startswith("sky130_fd_pr__")), None)
            assert model_index is not None, f"no kit model in {line}"
            parameters = dict(re.findall(r"(\w+)=('[^']*'|\S+)", " ".join(words[model_index + 1:])))
            devices[words[0][1:]] = {
                "nodes": words[1:model_index],
                "model": words[model_index][len("sky130_fd_pr__"):],
                "parameters": parameters,
            }
    return subckt, devices


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    """Build a copy of the project whose schematic had its sizes wiped"""
    project = copy_project(tmp_path_factory.mktemp("built") / "project")

    # Wipe W, L and nf so that the writer must write every one
    for cell, facts in CELLS.items():
        schematic = project / schematic_of(cell)
        text = schematic.read_text()
        wiped, count = re.subn(r"^(W|L|nf)=\S+$", r"\1=1", text, flags=re.M)
        print("wiped", count, "size attributes in the copy's schematic of", cell)
        assert count == 3 * facts["devices"]
        schematic.write_text(wiped)

    result = run_build(project, tmp_path_factory.mktemp("home"))
    return project, result


def test_build_succeeds(built):
    project, result = built
    assert result.returncode == 0, result.stderr
    assert "schematic: done" in result.stdout


@pytest.mark.parametrize("cell", CELLS)
def test_written_schematic_is_committed(built, cell):
    project, result = built
    print("comparing the written schematic of", cell, "with the committed one")
    written = (project / schematic_of(cell)).read_bytes()
    committed = (ROOT / schematic_of(cell)).read_bytes()
    assert written == committed, (
        f"xschem/{cell}.sch differs from what make schematic writes; "
        "run make schematic and commit the result"
    )


@pytest.mark.parametrize("cell", CELLS)
def test_netlist_subckt_line(built, cell):
    project, result = built
    subckt, devices = read_netlist(project / netlist_of(cell))
    print("subckt line:", subckt)
    assert subckt == [".subckt", cell, *CELLS[cell]["ports"]]


@pytest.mark.parametrize("cell", CELLS)
def test_netlist_sizes(built, cell):
    project, result = built
    sizes = read_sizes(project / "sizes" / "shuntldo.tcl", cell)
    subckt, devices = read_netlist(project / netlist_of(cell))
    print("devices in the netlist:", sorted(devices))
    assert sorted(devices) == sorted(sizes)
    assert len(devices) == CELLS[cell]["devices"]
    for name, (model, width, length, fingers) in sizes.items():
        parameters = devices[name]["parameters"]
        print(name, devices[name]["model"], parameters["W"], parameters["L"], parameters["nf"])
        assert devices[name]["model"] == model, name
        assert float(parameters["W"]) == width, name
        assert float(parameters["L"]) == length, name
        assert int(parameters["nf"]) == fingers, name


def test_netlist_nets_match_reference(built):
    project, result = built
    reference_subckt, reference = read_netlist(CASES / "error_amp_connections.spice")
    subckt, devices = read_netlist(project / NETLIST)
    assert subckt == reference_subckt
    assert sorted(devices) == sorted(reference)
    for name in sorted(reference):
        print(name, devices[name]["nodes"])
        assert devices[name]["nodes"] == reference[name]["nodes"], name
        assert devices[name]["model"] == reference[name]["model"], name


def test_driver_nets_match_table(built):
    project, result = built
    subckt, devices = read_netlist(project / netlist_of("pg_driver"))
    assert sorted(devices) == sorted(DRIVER_CONNECTIONS)
    for name, (nodes, model) in sorted(DRIVER_CONNECTIONS.items()):
        print(name, devices[name]["nodes"])
        assert devices[name]["nodes"] == nodes, name
        assert devices[name]["model"] == model, name


@pytest.mark.parametrize("cell", CELLS)
def test_netlist_has_no_model_lines(built, cell):
    project, result = built
    for line in (project / netlist_of(cell)).read_text().splitlines():
        assert not re.match(r"\s*\.(lib|include|inc)\s", line, re.I), line


@pytest.mark.parametrize("case, instance", [
    ("schematic_extra_instance.tcl", "MEXTRA"),
    ("schematic_wrong_model.tcl", "MTAIL"),
    ("schematic_missing_device.tcl", "MNDIODE"),
    ("schematic_missing_width.tcl", "MFB"),
])
def test_bad_sizes_fail(tmp_path, case, instance):
    project = copy_project(tmp_path / "project")
    print("replacing the sizes with", case)
    shutil.copyfile(CASES / case, project / "sizes" / "shuntldo.tcl")
    before = (project / SCHEMATIC).read_bytes()

    result = run_build(project, tmp_path / "home")
    assert result.returncode != 0
    assert instance in result.stderr

    # Nothing is written when the sizes are refused
    assert (project / SCHEMATIC).read_bytes() == before
    assert not (project / NETLIST).exists()


# Refuse committed sizes of pg_driver with one device edited or dropped
# An empty old text stands for the device's whole entry, whatever its sizes.
@pytest.mark.parametrize("instance, old, new", [
    ("MPGATE", "model pfet_g5v0d10v5", "model pfet_01v8"),
    ("MDIODE", "", ""),
])
def test_bad_driver_sizes_fail(tmp_path, instance, old, new):
    project = copy_project(tmp_path / "project")
    sizes = project / "sizes" / "shuntldo.tcl"
    text = sizes.read_text()
    line = next(line for line in text.splitlines() if line.strip().startswith(instance + " "))
    old = old or line.strip()
    print(f"changing {old!r} to {new!r} in the sizes of {instance}")
    assert old in line and text.count(line) == 1
    sizes.write_text(text.replace(line, line.replace(old, new)))
    schematic = project / schematic_of("pg_driver")
    before = schematic.read_bytes()

    result = run_build(project, tmp_path / "home")
    assert result.returncode != 0
    assert instance in result.stderr
    assert schematic.read_bytes() == before
    assert not (project / netlist_of("pg_driver")).exists()


@pytest.mark.parametrize("cell, instance, old, new", [
    ("error_amp", "MTAIL", "model=nfet_01v8", "model=nfet_01v8_lvt"),
    ("error_amp", "MCASP", "mult=1", "mult=2"),
    ("pg_driver", "MN", "mult=1", "mult=2"),
])
def test_edited_schematic_fails(tmp_path, cell, instance, old, new):
    project = copy_project(tmp_path / "project")
    schematic = project / schematic_of(cell)

    # Edit one attribute of one instance in the copy
    print(f"changing {old} to {new} on {instance}")
    text = schematic.read_text()
    block = re.search(r"\{name=" + instance + r"\n.*?\}", text, re.S)
    assert block and old in block.group(0)
    edited = block.group(0).replace(old, new)
    schematic.write_text(text[:block.start()] + edited + text[block.end():])

    result = run_build(project, tmp_path / "home")
    assert result.returncode != 0
    assert instance in result.stderr
    assert not (project / netlist_of(cell)).exists()


def test_check_netlist_passes_good_netlist():
    result = run_tcl(
        f"denimslope::schematic::check_netlist {{{CASES / 'netlist_good.spice'}}}"
        f" error_amp {{{' '.join(PORTS)}}}\n"
        "puts checked\n"
    )
    assert result.returncode == 0, result.stderr
    assert "checked" in result.stdout


@pytest.mark.parametrize("case, message", [
    ("netlist_swapped_ports.spice", "not \".subckt error_amp VIN VSS VREF FB PG IBIAS\""),
    ("netlist_extra_port.spice", "not \".subckt error_amp VIN VSS VREF FB PG IBIAS\""),
    ("netlist_commented_subckt.spice", "has no line"),
    ("netlist_model_library.spice", "model line"),
    ("netlist_model_include.spice", "model line"),
    ("netlist_unlabelled_net.spice", "unlabelled net net3"),
    ("netlist_missing.spice", "wrote no netlist"),
])
def test_check_netlist_refuses(case, message):
    print("checking", case)
    result = run_tcl(
        f"denimslope::schematic::check_netlist {{{CASES / case}}}"
        f" error_amp {{{' '.join(PORTS)}}}\n"
    )
    assert result.returncode != 0
    assert message in result.stderr


@pytest.mark.parametrize("cell", CELLS)
def test_symbol_pins_in_order(cell):
    result = run_tcl(
        f"puts [denimslope::schematic::symbol_pins {{{ROOT / 'xschem' / (cell + '.sym')}}}]\n"
    )
    assert result.returncode == 0, result.stderr
    assert result.stdout.split() == CELLS[cell]["ports"]


@pytest.mark.parametrize("case, message", [
    ("symbol_unnamed_pin.sym", "pin without a name"),
    ("symbol_no_pins.sym", "has no pins"),
    ("symbol_missing.sym", "does not exist"),
])
def test_symbol_pins_refuses(case, message):
    print("reading", case)
    result = run_tcl(f"denimslope::schematic::symbol_pins {{{CASES / case}}}\n")
    assert result.returncode != 0
    assert message in result.stderr
