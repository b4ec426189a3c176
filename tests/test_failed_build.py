"""Failed build tests"""

# A build that fails must leave no netlist or layout of its cell, so that no
# bench can run one that the present sizes did not make. The test builds a
# copy of the project with the committed sizes, cuts one line of the copy's
# sizes short and builds again.

import pytest
from test_layout import run_generator
from test_schematic import NETLIST, copy_project, run_build

GDS = "build/gds/error_amp.gds"
MAG = "build/mag"

# The MTAIL line cut short, which leaves the sizes' braces open
GOOD_LINE = "MTAIL      {model nfet_01v8 W 26 L 2 nf 13}"
BAD_LINE = "MTAIL      {model nfet_01v8 W 26 L"


@pytest.fixture(scope="module")
def rebuilt(tmp_path_factory):
    """Build a copy twice, first with good sizes and then with a bad line"""
    project = copy_project(tmp_path_factory.mktemp("rebuilt") / "project")
    home = tmp_path_factory.mktemp("home")

    # Build the netlist and the layout from the committed sizes
    first_schematic = run_build(project, home)
    assert first_schematic.returncode == 0, first_schematic.stderr
    assert (project / NETLIST).stat().st_size > 0
    first_layout = run_generator(project)
    assert first_layout.returncode == 0, first_layout.stderr
    assert (project / GDS).stat().st_size > 0
    magic_files = sorted(path.name for path in (project / MAG).glob("*.mag"))
    print("the first build wrote", magic_files)
    assert "error_amp.mag" in magic_files
    assert len(magic_files) > 1

    # Cut the line short in the copy's sizes
    sizes = project / "sizes" / "shuntldo.tcl"
    text = sizes.read_text()
    assert text.count(GOOD_LINE) == 1
    sizes.write_text(text.replace(GOOD_LINE, BAD_LINE))
    print("replaced", GOOD_LINE, "with", BAD_LINE)

    # Build both again
    schematic = run_build(project, home)
    layout = run_generator(project)
    return project, magic_files, schematic, layout


def test_schematic_build_leaves_no_netlist(rebuilt):
    project, magic_files, schematic, layout = rebuilt
    assert schematic.returncode != 0
    assert "does not evaluate" in schematic.stderr
    print("netlist left:", (project / NETLIST).exists())
    assert not (project / NETLIST).exists()


def test_layout_build_leaves_no_layout(rebuilt):
    project, magic_files, schematic, layout = rebuilt
    assert layout.returncode != 0
    assert "does not evaluate" in layout.stderr
    left = sorted(path.name for path in (project / MAG).glob("*.mag"))
    print("GDS left:", (project / GDS).exists(), "Magic files left:", left)
    assert not (project / GDS).exists()
    assert not set(left) & set(magic_files)
