"""Crossing finder tests"""

# The Tian combination and the crossing finder of benches/crossings.py on
# synthetic loop gains whose crossings are known, among them loops whose
# phase passes -180 degrees above unity, and the reader of ngspice wrdata
# output on good, missing and garbled files.

import cmath
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import crossings  # noqa: E402
from crossings import Band, LoopError, find, read_wrdata, tian  # noqa: E402

COARSE = [Band(1.0, 1e9, 100, "dec")]


# Sample a loop gain on the points that ngspice would give
def sampled(loop):
    """Return evaluate(band) for a loop gain given as a function of frequency"""

    def evaluate(band):
        if band.spacing == "dec":
            decades = math.log10(band.stop / band.start)
            count = int(round(decades * band.points)) + 1
            frequencies = [band.start * 10 ** (index / band.points) for index in range(count)]
        else:
            step = (band.stop - band.start) / (band.points - 1)
            frequencies = [band.start + index * step for index in range(band.points)]
        return frequencies, [loop(frequency) for frequency in frequencies]

    return evaluate


# Find a crossing of a loop gain by bisection
def bisect(loop, low, high):
    """Return the frequency in (low, high) where |loop| passes 1"""
    above = abs(loop(low)) > 1
    for _ in range(200):
        middle = math.sqrt(low * high)
        if (abs(loop(middle)) > 1) == above:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


# Loop with three crossings and a chosen phase at each
def three_crossings(phases):
    """|T| passes unity at 1 kHz, 100 kHz and 10 MHz with the given phases"""

    def loop(frequency):
        x = math.log10(frequency)
        level = -0.1 * (x - 3) * (x - 5) * (x - 7)
        if x <= 5:
            phase = phases[0] + (phases[1] - phases[0]) * (x - 3) / 2
        else:
            phase = phases[1] + (phases[2] - phases[1]) * (x - 5) / 2
        return cmath.rect(10 ** level, math.radians(phase))

    return loop


# Loop with a lightly damped double zero
def notch_loop(damping, depth, zero_hz, pole_hz):
    """A double integrator with a double zero whose notch dips to depth

    Below the zeros the phase is -180 degrees, above them the loop is flat
    at gain depth / (2 damping) until the pole, where it falls at -90.
    """
    gain = depth / (2 * damping)

    def loop(frequency):
        s = 1j * frequency / zero_hz
        return gain * (1 + 2 * damping * s + s * s) / (s * s * (1 + 1j * frequency / pole_hz))

    return loop


# Loop from poles and zeros above integrators
def rational(integrators, zeros, poles, at_hz, level=1.0):
    """Return a loop gain scaled to |T| = level at at_hz, and its unwrapped phase

    Both take the frequency in Hz. The phase in degrees is -90 for each
    integrator plus the turn of each zero less that of each pole, with no
    wrap.
    """

    def shape(frequency):
        value = (1j * frequency / at_hz) ** -integrators
        for zero in zeros:
            value *= 1 + 1j * frequency / zero
        for pole in poles:
            value /= 1 + 1j * frequency / pole
        return value

    gain = level / abs(shape(at_hz))

    def loop(frequency):
        return gain * shape(frequency)

    def phase(frequency):
        lead = sum(math.atan(frequency / zero) for zero in zeros)
        lag = sum(math.atan(frequency / pole) for pole in poles)
        return -90.0 * integrators + math.degrees(lead - lag)

    return loop, phase


# Pick the worst of three crossings in both orders
@pytest.mark.parametrize("phases, worst", [([-170, -100, -120], 0), ([-120, -100, -170], 2)])
def test_three_crossings(phases, worst):
    print(f"three crossings with phases {phases}")
    finder = find(sampled(three_crossings(phases)), COARSE)
    found = finder.crossings()
    assert [round(math.log10(crossing.frequency), 4) for crossing in found] == [3, 5, 7]
    assert [crossing.rising for crossing in found] == [False, True, False]
    least = finder.least()
    assert least == found[worst]
    assert least.margin == pytest.approx(10, abs=0.01)
    print(f"least margin {least.margin:.3f} deg at {least.frequency:.6g} Hz")


# Find the lower crossing of a notch to half of unity
def test_notch_lower_crossing():
    print("damping 0.004, notch to 0.5 of unity")
    zero_hz = 1.0e5 * 10 ** 0.005
    loop = notch_loop(0.004, 0.5, zero_hz, 1e7)
    finder = find(sampled(loop), COARSE, [Band(zero_hz / 3, zero_hz * 3, 1000, "dec")])
    found = finder.crossings()
    assert len(found) == 3
    lower = bisect(loop, zero_hz * 0.99, zero_hz * 0.9999)
    assert found[0].frequency == pytest.approx(lower, rel=1e-5)
    assert found[0].margin == pytest.approx(180 - abs(math.degrees(cmath.phase(loop(lower)))), abs=0.05)

    # Compare with the closed form of the notch, near 30 degrees
    assert 28 < finder.least().margin < 32
    assert finder.least() == found[0]
    print(f"lower crossing {found[0].frequency:.6g} Hz, margin {found[0].margin:.2f} deg")


# Find a notch that falls between two coarse points
def test_notch_between_coarse_points():
    print("notch between the points of a 20-a-decade sweep, no dense band")
    zero_hz = 1.0e5 * 10 ** 0.025
    loop = notch_loop(0.004, 0.5, zero_hz, 1e7)
    coarse = [Band(1.0, 1e9, 20, "dec")]
    points, _ = sampled(loop)(coarse[0])
    assert all(abs(loop(frequency)) > 1 for frequency in points if frequency < 1e6)
    finder = find(sampled(loop), coarse)
    least = finder.least()
    lower = bisect(loop, zero_hz * 0.99, zero_hz * 0.9999)
    assert least.frequency == pytest.approx(lower, rel=1e-5)
    assert 28 < least.margin < 32
    print(f"found {least.frequency:.6g} Hz, margin {least.margin:.2f} deg in {finder.round} rounds")


# Find a very narrow notch whose coarse neighbours read far above unity
# With damping 0.0002 the notch's flat level is 1250, so the coarse points
# beside it read 130 to 150, above NEAR_UNITY, and no dip is refined. The
# phase rises through -180 degrees just below the zeros, and the refinement
# of that sign change of Im(T) lands points in the notch.
def test_narrow_notch_far_above_unity():
    print("damping 0.0002, notch to 0.5, 20-a-decade sweep, no dense band")
    zero_hz = 1.0e5 * 10 ** 0.025
    loop = notch_loop(0.0002, 0.5, zero_hz, 5e5)
    least = find(sampled(loop), [Band(1.0, 1e9, 20, "dec")]).least()
    lower = bisect(loop, zero_hz * 0.999, zero_hz * 0.999999)
    assert least.frequency == pytest.approx(lower, rel=1e-5)


# Read the true margin where the phase wraps at the crossing
# The phase is read from the wrapped phase at 1 Hz, 120 degrees above the
# crossing's. With 179.2 it starts at -60.8 and falls through -180 degrees
# while |T| is 1.06, so the crossing at -180.8 degrees has a margin of -0.8.
@pytest.mark.parametrize("phase_at_crossing", [180.0, -179.2, 179.2, -417.0])
def test_phase_wrap(phase_at_crossing):
    print(f"phase {phase_at_crossing} deg at the crossing, turning 30 deg a decade")

    def loop(frequency):
        x = math.log10(frequency) - 4
        return cmath.rect(10 ** (-x), math.radians(phase_at_crossing - 30 * x))

    least = find(sampled(loop), COARSE).least()
    start = (phase_at_crossing + 120 + 180) % 360 - 180
    expected = 180 - abs(start - 120)
    assert least.frequency == pytest.approx(1e4, rel=1e-6)
    assert least.margin == pytest.approx(expected, abs=0.01)
    print(f"margin {least.margin:.3f} deg, expected {expected:.3f}")


# Read a loop that passes -180 degrees above unity as unstable
def test_unstable_three_poles():
    """Three poles at 1 kHz put -180 degrees at 38 dB and -250 at the crossing"""
    print("three poles at 1 kHz, unity at -250 deg")
    unity_hz = 1e3 * math.tan(math.radians(250 / 3))
    loop, phase = rational(0, [], [1e3] * 3, unity_hz)
    assert abs(loop(1e3 * math.sqrt(3))) > 10
    least = find(sampled(loop), COARSE).least()
    crossing = bisect(loop, unity_hz / 2, unity_hz * 2)
    expected = 180 - abs(phase(crossing))
    assert expected == pytest.approx(-70, abs=1e-6)
    assert least.frequency == pytest.approx(crossing, rel=1e-6)
    assert least.margin == pytest.approx(expected, abs=0.01)
    assert least.phase == pytest.approx(110, abs=0.01) and least.axis_crossings == 1
    print(f"margin {least.margin:.3f} deg at {least.frequency:.6g} Hz, expected {expected:.3f}")


# Read a conditionally stable loop by the margin of its crossing
@pytest.mark.parametrize("integrators, zeros, poles, unity_hz", [
    (2, [1e4, 1e4], [1e3, 1e7], 1e5),
    (1, [1e4] * 3, [1e3] * 3, 1e6),
])
def test_conditionally_stable(integrators, zeros, poles, unity_hz):
    """The phase dips below -180 degrees while |T| > 1 and comes back before the crossing

    Over the double integrator the phase starts just below -180 degrees and
    only rises through it in the sweep. Over the single integrator it falls
    through -180 degrees and rises back.
    """
    print(f"{integrators} integrators, zeros {zeros}, poles {poles}, unity at {unity_hz:g} Hz")
    loop, phase = rational(integrators, zeros, poles, unity_hz)
    grid = [10 ** (index / 100) for index in range(901)]
    dipped = [frequency for frequency in grid if phase(frequency) < -180 and abs(loop(frequency)) > 1]
    assert dipped and phase(dipped[-1] * 10 ** 0.01) > -180 and dipped[-1] < unity_hz
    found = find(sampled(loop), COARSE).crossings()
    assert len(found) == 1
    crossing = bisect(loop, unity_hz / 2, unity_hz * 2)
    expected = 180 - abs(phase(crossing))
    assert 70 < expected < 90
    assert found[0].margin == pytest.approx(expected, abs=0.01) and found[0].axis_crossings == 0
    print(f"margin {found[0].margin:.3f} deg, expected {expected:.3f}")


# Read a loop that passes -180 degrees just above and just below unity
@pytest.mark.parametrize("level, axis_crossings", [(1.001, 1), (0.999, 0)])
def test_axis_at_unity(level, axis_crossings):
    """One integrator and a double pole at 100 kHz put -180 degrees at 100 kHz with |T| = level"""
    print(f"|T| = {level} at -180 deg")
    loop, phase = rational(1, [], [1e5, 1e5], 1e5, level)
    least = find(sampled(loop), COARSE).least()
    crossing = bisect(loop, 5e4, 2e5)
    expected = 180 - abs(phase(crossing))
    assert (expected < 0) == (level > 1) and 0.02 < abs(expected) < 0.04
    assert least.frequency == pytest.approx(crossing, rel=1e-6)
    assert least.margin == pytest.approx(expected, abs=1e-3)
    assert least.axis_crossings == axis_crossings
    print(f"margin {least.margin:.5f} deg, expected {expected:.5f}")


# Fail an axis crossing left wide
def test_axis_crossing_unrefined():
    print("a sign change of Im(T) above unity between 1 Hz and 1 kHz")
    frequencies = [1.0, 1e3, 1e4, 1e4 * (1 + 1e-5), 1e9]
    phases = [-120, -190, -200, -200, -200]
    gains = [100, 50, 1.001, 0.999, 1e-3]
    loop = [cmath.rect(gain, math.radians(phase)) for gain, phase in zip(gains, phases)]

    # Ask for crossings before refining, then run out of rounds
    finder = crossings.Finder(COARSE, rounds=0)
    finder.pending()
    finder.add(frequencies, loop)
    with pytest.raises(LoopError, match="axis crossing between 1 and 1000 Hz is not refined"):
        finder.crossings()
    with pytest.raises(LoopError, match="after 0 rounds"):
        finder.pending()


# Fail an axis crossing at a resonance too sharp to resolve
def test_axis_crossing_unplaced():
    """An integrator and a pole pair of damping 1e-7 swing 180 degrees within the resolution"""
    print("pole pair at 12.34 kHz, damping 1e-7, above unity")
    resonance = 1.234e4

    def loop(frequency):
        s = 1j * frequency / resonance
        return 1e-2 / (s * (1 + 2e-7 * s + s * s))

    finder = find(sampled(loop), COARSE)
    with pytest.raises(LoopError, match="too fast to place"):
        finder.least()


# Fail a loop that stays above or below unity
@pytest.mark.parametrize("level, message", [(3.0, "still"), (0.3, "never crosses")])
def test_no_crossing(level, message):
    print(f"flat loop gain of {level}")
    finder = find(sampled(lambda frequency: complex(level, 0)), COARSE)
    with pytest.raises(LoopError, match=message):
        finder.least()


# Fail a loop just above unity at the end of the sweep
@pytest.mark.parametrize("end_gain, fails", [(1.001, True), (0.999, False)])
def test_sweep_end(end_gain, fails):
    print(f"loop gain {end_gain} at 1 GHz")

    def loop(frequency):
        return cmath.rect(end_gain * 1e9 / frequency, math.radians(-100))

    finder = find(sampled(loop), COARSE)
    if fails:
        with pytest.raises(LoopError, match="still"):
            finder.least()
    else:
        assert finder.least().frequency == pytest.approx(1e9 * end_gain, rel=1e-6)


# Fail points that do not reach the ends of the coarse sweep
def test_uncovered_sweep():
    print("a band that stops short of the coarse sweep")
    finder = crossings.Finder(COARSE)
    finder.pending()
    finder.add([1.0, 10.0, 1e6], [10, 2, 0.5])
    with pytest.raises(LoopError, match="cover"):
        finder.crossings()


# Fail a non-finite loop gain
def test_non_finite_loop():
    print("a NaN loop gain")
    finder = crossings.Finder(COARSE)
    with pytest.raises(LoopError, match="finite"):
        finder.add([1.0, 2.0], [complex(1, 0), complex(math.nan, 0)])


# Stop refining after the round limit
def test_round_limit():
    print("a loop whose crossings outrun two rounds")
    loop = notch_loop(0.004, 0.5, 1.0e5 * 10 ** 0.025, 1e7)
    with pytest.raises(LoopError, match="rounds"):
        find(sampled(loop), [Band(1.0, 1e9, 20, "dec")], rounds=2)


# Combine a unilateral loop with a loaded output
def test_tian_loaded_output():
    print("voltage amplifier a behind Ro into an input of admittance Y")
    a, output, admittance = complex(50, -20), 1e3, complex(2e-4, 5e-4)
    loading = output * admittance

    # Voltage run with one volt across the probe
    forward = 1 / (1 + a + loading)
    back = forward - 1
    voltage_run = [(forward, back, -forward * admittance)]

    # Current run: the node sits at v, a current v Y enters the input
    node = 1 / ((1 + a) / output + admittance)
    current_run = [(node, node, -node * admittance)]
    loop = tian(voltage_run, current_run)[0]
    assert loop == pytest.approx(a / (1 + loading), rel=1e-12)
    print(f"loop {loop:.6g}, expected {a / (1 + loading):.6g}")


# Combine a passive network with no gain
def test_tian_passive_network():
    print("resistors on both sides of the probe, no gain")
    left, right = 2e3, 7e3
    voltage_run = [(right / (left + right), -left / (left + right), -1 / (left + right))]
    node = left * right / (left + right)
    current_run = [(node, node, -node / right)]
    assert abs(tian(voltage_run, current_run)[0]) < 1e-12


# Combine an input that draws no current
def test_tian_ideal_input():
    print("an input that draws no current gives T = T_v")
    voltage_run = [(0.25, -0.75, 0.0)]
    current_run = [(0.0, 0.0, 0.0)]
    assert tian(voltage_run, current_run)[0] == pytest.approx(3.0)


# Fail runs of unequal length or a still forward node
def test_tian_bad_runs():
    print("unequal runs and a forward node that does not move")
    with pytest.raises(LoopError, match="points"):
        tian([(1, 0, 0)], [])
    with pytest.raises(LoopError, match="forward node"):
        tian([(0, 1, 0)], [(1, 1, 0)])


GOOD = "1.0 0.5 0.1 1.0 -0.2 0.0 1.0 1e-6 2e-6\n10.0 0.4 0.1 10.0 -0.3 0.0 10.0 1e-6 2e-6\n"


# Read a good wrdata file
def test_read_wrdata(tmp_path):
    print("two points of three vectors")
    path = tmp_path / "good.txt"
    path.write_text(GOOD)
    frequencies, vectors = read_wrdata(path, 3)
    assert frequencies == [1.0, 10.0]
    assert vectors[0] == [complex(0.5, 0.1), complex(0.4, 0.1)]
    assert vectors[2][1] == complex(1e-6, 2e-6)


# Fail missing and garbled wrdata files
@pytest.mark.parametrize("text, message", [
    (None, "cannot read"),
    ("", "no AC points"),
    ("1.0 0.5 0.1 1.0 -0.2\n", "columns"),
    ("1.0 0.5 0.1 1.0 -0.2 0.0 1.0 abc 2e-6\n", "not a number"),
    ("1.0 0.5 nan 1.0 -0.2 0.0 1.0 1e-6 2e-6\n", "not finite"),
    ("1.0 0.5 0.1 2.0 -0.2 0.0 1.0 1e-6 2e-6\n", "disagree"),
    (GOOD + GOOD.splitlines()[0] + "\n", "does not rise"),
])
def test_read_wrdata_bad(tmp_path, text, message):
    print(f"bad wrdata: {message}")
    path = tmp_path / "bad.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(LoopError, match=message):
        read_wrdata(path, 3)
