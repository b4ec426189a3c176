"""Error amplifier bench tests"""

# Each test runs a bench deck with ngspice on the schematic netlist at tt,
# through benches/run_deck.py, and compares a figure with a second method.
# The tests of run_deck itself come last.

import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

from run_deck import DeckError, Run, parse_figures, run_deck  # noqa: E402

BENCHES = ROOT / "benches"
CASES = ROOT / "tests" / "cases"
NETLIST = ROOT / "build" / "netlist" / "error_amp.spice"
WORK = ROOT / "build" / "tests" / "benches"
GATE_FARADS = 5.3e-12


@pytest.fixture
def say(capsys):
    """Print progress past pytest's capture"""

    def report(message):
        with capsys.disabled():
            print(f"\n  {message}", end="", flush=True)

    return report


def netlist_width(instance):
    # Read W of one instance from the netlist
    for line in NETLIST.read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == instance.lower():
            for word in words:
                name, _, value = word.partition("=")
                if name.lower() == "w":
                    return float(value.rstrip("uU"))
    raise AssertionError(f"{instance} has no W in {NETLIST}")


def source_index(lines, node):
    # Find the one voltage source from NODE to ground
    found = [i for i, line in enumerate(lines)
             if line.split()[:1] and line.split()[0].lower().startswith("v")
             and [word.lower() for word in line.split()[1:3]] == [node, "0"]]
    assert len(found) == 1, f"expected one source on {node}, found {len(found)}"
    return found[0]


def with_fb_offset(text, volts):
    # Put a source in series with the FB pin of xdut
    lines = text.splitlines()
    found = [i for i, line in enumerate(lines) if line.split()[:1] == ["xdut"]]
    assert len(found) == 1, "expected one xdut line"
    words = lines[found[0]].split()
    fb_net = words[4]
    words[4] = "fb_pin"
    lines[found[0]] = " ".join(words)
    lines.insert(found[0] + 1, f"Vtestoffset fb_pin {fb_net} {volts}")
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("vin", ["1.4", "1.8"])
def test_crossover_against_hand_figure(vin, say):
    # Run the loop bench and read gm of MFB at its operating point
    probe = ["op",
             "let gm_fb = @m.xdut.xmfb.msky130_fd_pr__nfet_01v8[gm]",
             'echo "gm_fb = $&gm_fb"']
    run = run_deck(BENCHES / "error_amp_loop.spice", NETLIST, {"vin": vin},
                   workdir=WORK / f"crossover_{vin}", extra_control=probe)
    crossover = run.value("crossover_mhz")
    gm = run.value("gm_fb")

    # Form gm times the output mirror ratio over the gate capacitance
    ratio = netlist_width("XMPULLUP") / netlist_width("XMLOAD1")
    hand = gm * ratio / (2 * math.pi * GATE_FARADS) / 1e6
    say(f"vin {vin}: crossover {crossover:.2f} MHz, hand {hand:.2f} MHz "
        f"(gm {gm * 1e3:.4f} mS, mirror {ratio:g})")
    assert abs(crossover / hand - 1) <= 0.25


@pytest.mark.parametrize("vin", ["1.4", "1.8"])
def test_noise_against_hand_sum(vin, say):
    # Run the noise bench, which also writes its input density
    run = run_deck(BENCHES / "error_amp_noise.spice", NETLIST, {"vin": vin},
                   workdir=WORK / f"noise_{vin}")
    total = run.value("noise_uvrms")

    # Integrate the density squared by the trapezoid rule
    rows = [line.split() for line in
            (run.workdir / "error_amp_noise_density.txt").read_text().splitlines() if line.strip()]
    points = [(float(row[0]), float(row[1])) for row in rows]
    assert len(points) > 100, "density has too few points"
    assert points[0][0] == pytest.approx(100) and points[-1][0] == pytest.approx(1e5)
    power = sum((f2 - f1) * (d1 * d1 + d2 * d2) / 2
                for (f1, d1), (f2, d2) in zip(points, points[1:]))
    hand = math.sqrt(power) * 1e6
    say(f"vin {vin}: noise {total:.2f} uVrms, hand sum {hand:.2f} uVrms over {len(points)} points")
    assert abs(total / hand - 1) <= 0.05


@pytest.mark.parametrize("shift_mv", [10, -10])
def test_offset_follows_series_source(shift_mv, say):
    # Run the offset bench as written and with a source in series with FB
    text = (BENCHES / "error_amp_offset.spice").read_text()
    plain = run_deck(BENCHES / "error_amp_offset.spice", NETLIST, {"vin": "1.8"},
                     workdir=WORK / "offset_plain")
    shifted = run_deck(BENCHES / "error_amp_offset.spice", NETLIST, {"vin": "1.8"},
                       workdir=WORK / f"offset_{shift_mv}mv",
                       bench_text=with_fb_offset(text, f"{shift_mv}m"))

    # Compare the move with the source
    move = shifted.value("offset_mv") - plain.value("offset_mv")
    say(f"series source {shift_mv:+d} mV: offset {plain.value('offset_mv'):.3f} mV "
        f"moves by {move:+.3f} mV")
    assert abs(move - shift_mv) <= 0.5
    assert shifted.value("offset_abs_mv") == pytest.approx(abs(shifted.value("offset_mv")))


def test_pglow_tells_low_from_high(say):
    # Run the bench as written, FB 50 mV under VREF
    text = (BENCHES / "error_amp_pglow.spice").read_text()
    low = run_deck(BENCHES / "error_amp_pglow.spice", NETLIST, workdir=WORK / "pglow_low")

    # Move FB to 50 mV over VREF
    lines = text.splitlines()
    vref = float(lines[source_index(lines, "vref")].split()[3])
    fb = source_index(lines, "fb")
    words = lines[fb].split()
    words[3] = f"{vref + 0.05:g}"
    lines[fb] = " ".join(words)
    high = run_deck(BENCHES / "error_amp_pglow.spice", NETLIST, workdir=WORK / "pglow_high",
                    bench_text="\n".join(lines) + "\n")

    # Expect PG near VIN of 1.36 V only in the second case
    say(f"PG {low.value('pg_low_mv'):.1f} mV with FB low, "
        f"{high.value('pg_low_mv'):.1f} mV with FB high")
    assert low.value("pg_low_mv") < 100
    assert high.value("pg_low_mv") > 0.8 * 1360


def test_run_deck_reads_figure(say):
    # Run a divider that prints one figure
    run = run_deck(CASES / "run_deck_divider.spice", NETLIST, workdir=WORK / "case_divider")
    say(f"divider prints half_v = {run.value('half_v')}")
    assert run.value("half_v") == pytest.approx(0.5)


def test_run_deck_missing_netlist(say):
    # Refuse a netlist that does not exist
    say("missing netlist must fail")
    with pytest.raises(DeckError, match="does not exist"):
        run_deck(CASES / "run_deck_divider.spice", WORK / "no_such_netlist.spice",
                 workdir=WORK / "case_no_netlist")


def test_run_deck_missing_figure(say):
    # Refuse a figure that the deck does not print
    say("missing figure must fail")
    run = run_deck(CASES / "run_deck_divider.spice", NETLIST, workdir=WORK / "case_no_figure")
    with pytest.raises(DeckError, match="was not printed"):
        run.value("quarter_v")


@pytest.mark.parametrize("case", ["run_deck_failed_measure", "run_deck_unknown_cell"])
def test_run_deck_ngspice_error(case, say):
    # Refuse a failed measure and a netlist error
    say(f"{case} must fail")
    with pytest.raises(DeckError, match="ngspice"):
        run_deck(CASES / f"{case}.spice", NETLIST, workdir=WORK / case)


def test_run_deck_garbled_figure(say):
    # Refuse a figure that is not a finite number
    say("a figure printed as nan must fail")
    with pytest.raises(DeckError, match="not a number|not finite"):
        run_deck(CASES / "run_deck_garbled.spice", NETLIST, workdir=WORK / "case_garbled")


def test_run_deck_repeated_figure(say):
    # Refuse one value where a figure was printed twice
    say("a figure printed twice gives no single value")
    figures = parse_figures("gain_db = 40\ngain_db = 41\n")
    assert figures == {"gain_db": [40.0, 41.0]}
    with pytest.raises(DeckError, match="printed 2 times"):
        Run(figures, "", WORK).value("gain_db")


def test_run_deck_command_line(say):
    # Exit non-zero when a named figure is missing, zero when it is there
    say("command line exits 0 with half_v and 1 without quarter_v")
    command = [sys.executable, str(BENCHES / "run_deck.py"), str(CASES / "run_deck_divider.spice"),
               "--netlist", str(NETLIST)]
    found = subprocess.run(command + ["--figure", "half_v"], capture_output=True, text=True)
    missing = subprocess.run(command + ["--figure", "quarter_v"], capture_output=True, text=True)
    assert found.returncode == 0 and "half_v = 0.5" in found.stdout
    assert missing.returncode == 1 and "quarter_v" in missing.stderr
