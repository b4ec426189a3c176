"""LDO half loop bench tests"""

# The parts of benches/ldo_loop.py on small made-up inputs, its two grids
# and its --form option, then one point of the bench under `signoff sim
# --schematic` against the same loop broken by a large inductor and
# capacitor (tests/cases/ldo_loop_broken.spice), one point in each top
# configuration and a walk along the load in each form.

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import ldo_loop  # noqa: E402
from crossings import Band, LoopError  # noqa: E402
from signoff_sim import simulate, value  # noqa: E402

SIGNOFF = "signoff/shuntldo.toml"
SIGNOFF_FULL = "signoff/shuntldo_full.toml"
CHECKS = "tests/cases/ldo_checks.toml"
BENCH = ROOT / "benches" / "ldo_loop.py"


# Read SPICE numbers
@pytest.mark.parametrize("text, number", [("100p", 1e-10), ("1m", 1e-3), ("1.5meg", 1.5e6), ("0", 0.0), ("2e-3", 2e-3)])
def test_spice_number(text, number):
    print(f"{text} reads {number}")
    assert ldo_loop.spice_number(text) == pytest.approx(number, rel=1e-12)


# Refuse garbled SPICE numbers
@pytest.mark.parametrize("text", ["", "p100", "1x", "1.2.3", "cl=100p"])
def test_spice_number_garbled(text):
    print(f"{text!r} is refused")
    with pytest.raises(ldo_loop.BenchError, match="not a SPICE number"):
        ldo_loop.spice_number(text)


# Choose loads from VIN
@pytest.mark.parametrize("vin, largest", [("1.352", 8e-3), ("1.49", 8e-3), ("1.51", 15e-3), ("1.835", 15e-3)])
def test_axes_follow_vin(vin, largest):
    print(f"VIN {vin} V runs loads up to {largest * 1e3:g} mA")
    capacitors, loads = ldo_loop.axes({"SIGNOFF_VIN": vin})
    assert capacitors.values[0] == pytest.approx(100e-12) and capacitors.values[-1] == pytest.approx(300e-9)
    assert loads.values[0] == 0 and loads.values[-1] == largest


# Space the grid so that a dip a factor of two wide has a grid point on it
def test_grid_spacing():
    print("C_L four a decade, MP's current doubling at most between loads")
    for values in (ldo_loop.LOADS_LOW_END, ldo_loop.LOADS_HIGH_END):
        currents = [load + 10e-6 for load in values]
        ratios = [high / low for low, high in zip(currents, currents[1:])]
        print(f"loads to {values[-1] * 1e3:g} mA, largest ratio {max(ratios):.3f}")
        assert 1 < min(ratios) and max(ratios) <= 2.0
    ratios = [high / low for low, high in zip(ldo_loop.CAPACITORS, ldo_loop.CAPACITORS[1:])]
    assert 1 < min(ratios) and max(ratios) <= 10 ** 0.25 * (1 + 1e-12)


# Space the short grid so that a dip a factor of four wide has a grid point on it
def test_short_grid_spacing():
    print("C_L two a decade, MP's current four times or less between loads")
    for values, largest in ((ldo_loop.SHORT_LOADS_LOW_END, 8e-3), (ldo_loop.SHORT_LOADS_HIGH_END, 15e-3)):
        currents = [load + 10e-6 for load in values]
        ratios = [high / low for low, high in zip(currents, currents[1:])]
        print(f"loads {values}, largest ratio {max(ratios):.3f}")
        assert values[0] == 0 and values[-1] == largest
        assert 1 < min(ratios) and max(ratios) <= 4.0
    capacitors = ldo_loop.SHORT_CAPACITORS
    ratios = [high / low for low, high in zip(capacitors, capacitors[1:])]
    print(f"{len(capacitors)} C_L from {capacitors[0]:.4g} to {capacitors[-1]:.4g} F, largest ratio {max(ratios):.3f}")
    assert capacitors[0] == pytest.approx(100e-12) and capacitors[-1] == pytest.approx(300e-9)
    assert 1 < min(ratios) and max(ratios) <= 10 ** 0.5 * (1 + 1e-12)


# Choose each form's grid
@pytest.mark.parametrize("form, capacitors, low_end, high_end", [
    ("full", ldo_loop.CAPACITORS, ldo_loop.LOADS_LOW_END, ldo_loop.LOADS_HIGH_END),
    ("short", ldo_loop.SHORT_CAPACITORS, ldo_loop.SHORT_LOADS_LOW_END, ldo_loop.SHORT_LOADS_HIGH_END),
])
def test_option_chooses_form(form, capacitors, low_end, high_end):
    chosen = ldo_loop.options(["--form", form]).form
    print(f"--form {form} reads {chosen}, {len(capacitors)} C_L by {len(low_end)} or {len(high_end)} loads")
    assert chosen == form
    for vin, loads in (("1.352", low_end), ("1.835", high_end)):
        axis_capacitors, axis_loads = ldo_loop.axes({"SIGNOFF_VIN": vin}, chosen)
        assert axis_capacitors.values == tuple(capacitors) and axis_loads.values == tuple(loads)
    assert len(ldo_loop.SHORT_CAPACITORS) < len(ldo_loop.CAPACITORS)
    assert len(ldo_loop.SHORT_LOADS_HIGH_END) < len(ldo_loop.LOADS_HIGH_END)


# Refuse an unknown form
@pytest.mark.parametrize("form", ["medium", "Short", "", "short,full"])
def test_axes_unknown_form(form):
    print(f"form {form!r} is refused")
    with pytest.raises(ldo_loop.BenchError, match="unknown form"):
        ldo_loop.axes({"SIGNOFF_VIN": "1.835"}, form)


# Exit non-zero on a missing, unknown or garbled option
@pytest.mark.parametrize("arguments, message", [
    ([], "the following arguments are required: --form"),
    (["--form"], "expected one argument"),
    (["--form", "medium"], "invalid choice"),
    (["--form", "Short"], "invalid choice"),
    (["--form", ""], "invalid choice"),
    (["--form", "short", "full"], "unrecognized arguments"),
    (["--grid", "short"], "the following arguments are required: --form"),
    (["--for", "short"], "the following arguments are required: --form"),
    (["--form", "short", "--grid", "short"], "unrecognized arguments"),
])
def test_option_refused(arguments, message):
    print(f"ldo_loop.py {' '.join(arguments)!r}")
    environment = {key: word for key, word in os.environ.items() if not key.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, str(BENCH), *arguments], env=environment,
                          capture_output=True, text=True, timeout=60)
    print(done.stderr.strip())
    assert done.returncode == 2
    assert message in done.stderr


# Narrow an axis to one value
def test_axes_narrowed():
    print("SIGNOFF_CL fixes C_L, SIGNOFF_LOAD fixes the load")
    capacitors, loads = ldo_loop.axes({"SIGNOFF_VIN": "1.835", "SIGNOFF_CL": "1n"})
    assert capacitors.values == (1e-9,) and len(loads.values) == len(ldo_loop.LOADS_HIGH_END)
    capacitors, loads = ldo_loop.axes({"SIGNOFF_VIN": "1.835", "SIGNOFF_CL": "1n", "SIGNOFF_LOAD": "1m"})
    assert capacitors.values == (1e-9,) and loads.values == (1e-3,)


# Narrow both axes to one point in the short form
def test_short_axes_narrowed():
    print("SIGNOFF_CL and SIGNOFF_LOAD off the short grid give one point")
    capacitors, loads = ldo_loop.axes({"SIGNOFF_VIN": "1.835", "SIGNOFF_CL": "1n"}, "short")
    assert capacitors.values == (1e-9,) and loads.values == tuple(ldo_loop.SHORT_LOADS_HIGH_END)
    capacitors, loads = ldo_loop.axes({"SIGNOFF_VIN": "1.352", "SIGNOFF_CL": "150n", "SIGNOFF_LOAD": "1m"},
                                      "short")
    assert capacitors.values == (pytest.approx(150e-9),) and loads.values == (1e-3,)


# Refuse a run without VIN or with a garbled capacitor
@pytest.mark.parametrize("environment, message", [
    ({}, "SIGNOFF_VIN"),
    ({"SIGNOFF_VIN": "1.8", "SIGNOFF_CL": "big"}, "not a SPICE number"),
    ({"SIGNOFF_VIN": "1.8", "SIGNOFF_LOAD": "nan"}, "not a SPICE number"),
])
def test_axes_refused(environment, message):
    print(f"refused: {message}")
    with pytest.raises(ldo_loop.BenchError, match=message):
        ldo_loop.axes(environment)


# Write values with their prefixes
@pytest.mark.parametrize("number, text", [(0.0, "0"), (100e-12, "100p"), (177.8279e-12, "177.8p"),
                                          (1e-9, "1n"), (300e-9, "300n"), (2.5e-6, "2.5u"), (15e-3, "15m")])
def test_spice_text(number, text):
    print(f"{number!r} prints as {text}")
    assert ldo_loop.spice_text(number) == text
    assert ldo_loop.spice_number(text) == pytest.approx(number, rel=1e-3)


# Expected double zero against a hand calculation
def test_double_zero_by_hand():
    print("omega_n from gm1 18 mS, gm2 169 uS, Rs 1 kOhm, 1/gm_MF 7.59 kOhm, Cs 1.7 pF, 5.48 nF")
    values = {"gm_pass": 18.06e-3, "gm_replica": 169e-6, "gds_replica": 4.28e-6, "id_replica": 9.76e-6,
              "gm_follower": 131.8e-6, "cs_farad": 1.70e-12, "rs_volt": 9.76e-3}

    # Ro = 234 kOhm || 8.59 kOhm = 8.285 kOhm, K = 169u 8285 1.7p 22.5k = 5.356e-8 s
    # omega_n = sqrt(0.75 18.06m / (5.356e-8 5.477n)) = 6.796e6 rad/s
    expected = 6.796e6 / (2 * math.pi)
    assert ldo_loop.double_zero_hz(values, 5.477e-9) == pytest.approx(expected, rel=2e-3)


# Place both probe runs of each band in the deck
def test_deck_probes_each_band():
    print("one point, two bands, operating point on the first round")
    work = [(3, (1e-9, 1e-3), [Band(1.0, 10.0, 5, "dec"), Band(2.0, 3.0, 24)], True)]
    text = ldo_loop.deck("batch1_round2", work, "header.spice", "cells.spice")
    assert "Vprobe fb divided dc 0 ac 0" in text and "Iprobe 0 divided dc 0 ac 0" in text
    assert text.count("wrdata batch1_round2_point3_band") == 4
    assert "alter cload = 1e-09" in text and "alter iload dc = 0.001" in text
    assert text.count("destroy all") == 2
    assert "ac dec 5 1 10" in text and "ac lin 24 2 3" in text
    assert text.index(".include") < text.index('header.spice"')
    assert "echo \"point 3 gm_pass $&gm_pass\"" in text


# Fail a round whose ngspice run fails
def test_failed_ngspice_run(tmp_path):
    print("a netlist that ngspice cannot read")
    header = tmp_path / "header.spice"
    header.write_text("* no models\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt error_amp a b c d e f\nQbroken a b\n.ends\n")
    work = [(0, (100e-12, 0.0), [Band(1.0, 10.0, 5, "dec")], True)]
    with pytest.raises(ldo_loop.BenchError, match="ngspice failed"):
        ldo_loop.simulate(tmp_path, "batch0_round0", work, header, netlist)


# Fail a band whose AC output is missing
def test_missing_band_output(tmp_path):
    print("a band with no wrdata files")
    with pytest.raises(LoopError, match="cannot read"):
        ldo_loop.band_loop(tmp_path, "batch0_round1_point0_band0")


# Fail a band whose two runs disagree on the frequencies
def test_band_runs_disagree(tmp_path):
    print("voltage and current runs on different frequencies")
    row = "{f} 0.5 0.1 {f} -0.2 0.0 {f} 1e-6 2e-6\n"
    (tmp_path / "stem_voltage.txt").write_text(row.format(f=1.0) + row.format(f=2.0))
    (tmp_path / "stem_current.txt").write_text(row.format(f=1.0) + row.format(f=3.0))
    with pytest.raises(LoopError, match="different frequencies"):
        ldo_loop.band_loop(tmp_path, "stem")


# Exit non-zero outside signoff
@pytest.mark.parametrize("form", ["short", "full"])
def test_bench_outside_signoff(form):
    print(f"the command with --form {form} without SIGNOFF_DIR")
    environment = {key: word for key, word in os.environ.items() if not key.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, str(BENCH), "--form", form], env=environment,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 1
    assert "SIGNOFF_DIR is not set" in done.stderr


# Compare the Tian probe with the loop broken by L and C
# The run must also have swept the dense band around the double zero.
def test_tian_against_broken_loop():
    print("tt, VIN 1.352 V, C_L 100 pF, no load")
    folder, rows = simulate(SIGNOFF, "ldo_loop", "tt", ["vin=1.352", "cl=100p", "load=0"], missed=True)
    tian_pm = value(rows, "ldo_half_pm", "tt cl=100p load=0.0 vin=1.352")
    run = folder / "ldo_loop" / "tt_cl_100p_load_0.0_vin_1.352"
    log = (run / "command.log").read_text()
    assert f"ac dec {ldo_loop.DENSE_POINTS} " in (run / "batch0_round1.sp").read_text()
    tian_mhz = [float(line.split(" = ")[1]) for line in log.splitlines() if line.startswith("crossover_mhz = ")]
    _, rows = simulate(CHECKS, "ldo_loop_broken", "tt")
    broken_pm = value(rows, "check_broken_pm", "tt cl=100p load=0 vin=1.352")
    broken_mhz = value(rows, "check_broken_crossover", "tt cl=100p load=0 vin=1.352")
    print(f"Tian {tian_pm:.3f} deg at {tian_mhz} MHz, broken loop {broken_pm:.3f} deg at {broken_mhz:.4g} MHz")
    assert abs(tian_pm - broken_pm) < 2
    assert len(tian_mhz) == 1 and tian_mhz[0] == pytest.approx(broken_mhz, rel=0.02)


# Run one point alone in each top configuration
# A row may fix C_L and the load, which leaves one point in either form.
@pytest.mark.parametrize("config, form", [(SIGNOFF, "short"), (SIGNOFF_FULL, "full")])
def test_configuration_chooses_form(config, form):
    print(f"{config}, tt, VIN 1.352 V, C_L 100 pF, load 1 mA")
    folder, rows = simulate(config, "ldo_loop", "tt", ["vin=1.352", "cl=100p", "load=1m"], missed=True)
    log = (folder / "ldo_loop" / "tt_cl_100p_load_1m_vin_1.352" / "command.log").read_text()
    found = [line for line in rows if line["row"] == "ldo_half_pm"]
    print(f"{len(found)} value of ldo_half_pm: {[line['value'] for line in found]}")
    assert f"{form} grid of 1 C_L by 1 loads" in log
    assert log.count("pm_deg = ") == 1 and "over 1 grid and 0 refined points" in log
    assert len(found) == 1


# Fail ldo_loop in a configuration that sets no form
def test_configuration_without_form():
    print(f"{CHECKS} includes the bench but sets no ldo_loop_form")
    command = ["signoff", "sim", CHECKS, "ldo_loop", "--schematic", "--corner", "tt",
               "--at", "vin=1.352", "--at", "cl=100p", "--at", "load=1m"]
    print("running:", " ".join(command), flush=True)
    done = subprocess.run(command, cwd=ROOT, stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=600)
    print(done.stdout[-2000:])
    assert done.returncode != 0
    assert "pm_deg=" not in done.stdout
    assert "argument --form: expected one argument" in done.stdout


# Read every point that a run printed
def printed_points(log):
    """Return [(kind, C_L text, load text, pm_deg)] from a command log"""
    points, lines = [], log.splitlines()
    for number, line in enumerate(lines):
        match = re.match(r"ldo_loop: (grid|refined) point C_L (\S+)F, load (\S+)A, ", line)
        if match:
            name, _, margin = lines[number + 1].partition(" = ")
            assert name == "pm_deg", f"no pm_deg after {line}"
            points.append((match[1], match[2], match[3], float(margin)))
    return points


# Walk along the load at one C_L in each form, and rerun the least refined point alone
@pytest.mark.parametrize("config, form, loads", [
    (SIGNOFF, "short", ldo_loop.SHORT_LOADS_HIGH_END),
    (SIGNOFF_FULL, "full", ldo_loop.LOADS_HIGH_END),
])
def test_search_along_load(config, form, loads):
    print(f"{config}, tt, VIN 1.835 V, C_L 150 nF, loads searched on the {form} grid")
    folder, rows = simulate(config, "ldo_loop", "tt", ["vin=1.835", "cl=150n"], missed=True)
    log = (folder / "ldo_loop" / "tt_cl_150n_vin_1.835" / "command.log").read_text()
    assert f"{form} grid of 1 C_L by {len(loads)} loads" in log
    points = printed_points(log)
    grid = [point for point in points if point[0] == "grid"]
    refined = [point for point in points if point[0] == "refined"]
    least = min(margin for *_, margin in points)
    print(f"{len(grid)} grid and {len(refined)} refined points, least {least:.3f} deg")
    assert len(grid) == len(loads) and refined
    assert log.count("pm_deg = ") == len(points)
    assert re.search(rf"least margin {least:.3f} deg at C_L 150nF", log)
    ends = [float(figure) for figure in re.findall(r"(?m)^ldo_loop: walk from .* ended at .*, (\S+) deg$", log)]
    assert ends and min(ends) == pytest.approx(least, abs=1e-3)
    assert min(float(line["value"]) for line in rows if line["row"] == "ldo_half_pm") == pytest.approx(least, abs=1e-3)

    # Rerun the least refined point as a point of its own
    _, capacitor, load, margin = min(refined, key=lambda point: point[3])
    assert load not in {ldo_loop.spice_text(value) for value in loads}
    _, rows = simulate(config, "ldo_loop", "tt", ["vin=1.835", f"cl={capacitor}", f"load={load}"], missed=True)
    alone = [float(line["value"]) for line in rows if line["row"] == "ldo_half_pm"]
    print(f"refined point at load {load}A read {margin:.3f} deg, alone {alone} deg")
    assert alone == [pytest.approx(margin, abs=0.05)]
