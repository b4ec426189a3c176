"""Loop gain crossings"""

# The Tian combination of a probe's two injections, and the crossing finder
# that every loop bench uses. The finder takes the least phase margin over
# every unity-gain crossing, rising or falling. It refines each sign change
# of |T| - 1 with added AC points until the bracket is narrow, and it also
# refines each local dip of |T| above unity and each local peak below it,
# since a lightly damped double zero can dip below unity between two points
# of any fixed sweep.
#
# The margins follow the Nyquist criterion on the positive-frequency locus
# of T. The finder counts every crossing of the negative real axis to the
# left of -1, plus one where the phase falls through -180 degrees and minus
# one where it rises back through it. It refines each sign change of Im(T)
# that could be such a crossing until its bracket is narrow, like those of
# |T| - 1. Each sample's phase is its wrapped phase less 360 degrees for
# every net crossing below it, a unity crossing's phase follows on from the
# sample below it, and its margin is 180 degrees less the magnitude of that
# phase. A loop whose phase passes -180 degrees while |T| is above unity
# thus reads as unstable at the crossing beyond, however its phase wraps
# there, while a conditionally stable loop that comes back above -180
# degrees cancels its own count. A loop that starts below -180 degrees, as a
# double integrator with any lag does, rises through it without a fall
# before, so the count starts at the depth that keeps it from going below
# zero. Anything the finder cannot decide raises LoopError.

import cmath
import math
from dataclasses import dataclass

# Refinement defaults
POINTS = 24
RESOLUTION = 1e-4
ROUNDS = 40

# Dips above this gain, and peaks below its inverse, are left alone
NEAR_UNITY = 100.0

# Least depth of a dip or height of a peak against both neighbours
# Numerical ripple on a flat stretch of |T| is far smaller, so it starts no
# refinement, and a smooth bottom stops being refined once its neighbours
# lie within this share of it.
DEPTH = 1e-3

# Widest turn in degrees across a narrow bracket that places an axis crossing
# A resolved loop turns a small fraction of a degree there. A wider turn
# means the locus swings faster than the resolution follows, as at an
# undamped resonance, and the side of -1 it crosses on would be a guess.
TURN = 45.0


class LoopError(RuntimeError):
    """A loop gain that gives no decided phase margin"""


@dataclass(frozen=True)
class Band:
    """An AC sweep: start and stop in Hz, its points and their spacing"""

    start: float
    stop: float
    points: int
    spacing: str = "lin"

    def command(self):
        """Return the ngspice ac command of the band"""
        return f"ac {self.spacing} {self.points} {self.start:.12g} {self.stop:.12g}"


@dataclass(frozen=True)
class Crossing:
    """One unity-gain crossing of a loop gain

    phase is the wrapped phase in degrees, and axis_crossings the net count
    of crossings of the negative real axis left of -1 below the crossing.
    """

    frequency: float
    margin: float
    phase: float
    rising: bool
    axis_crossings: int = 0


# Combine the two runs of a Tian probe
def tian(voltage_run, current_run):
    """Return the loop gain at each point from the two runs of a Tian probe

    The probe is a voltage source whose + end is the forward node (the
    amplifier's input) and whose - end is the return node (the feedback
    network's output), and a unit current source into the return node.
    voltage_run holds (forward voltage, return voltage, probe current) per
    point with only the voltage source on, current_run the same with only
    the current source on. The probe current is ngspice's, into the + end.
    With T_v = -v_return / v_forward and T_i = i_return / i_forward,
    T = (T_v T_i - 1) / (T_v + T_i + 2), written here without the division
    by i_forward so that an input that draws no current gives T = T_v.
    """
    if len(voltage_run) != len(current_run):
        raise LoopError(f"the probe's runs have {len(voltage_run)} and {len(current_run)} points")
    loop = []
    for (forward, back, _), (_, _, current) in zip(voltage_run, current_run):
        if forward == 0:
            raise LoopError("the forward node does not move under voltage injection")
        voltage_gain = -back / forward
        into_forward = -current
        into_return = 1 + current
        denominator = voltage_gain * into_forward + into_return + 2 * into_forward
        if denominator == 0:
            raise LoopError("the probe's runs give no loop gain")
        loop.append((voltage_gain * into_return - into_forward) / denominator)
    return loop


# Side of the real axis
def above(loop):
    """Return whether a loop gain lies above the real axis, as its wrapped phase says"""
    return cmath.phase(loop) > 0


# Read ngspice wrdata output
def read_wrdata(path, vectors):
    """Return (frequencies, [complex vectors]) from a file of wrdata

    wrdata writes, for each complex vector, the frequency, the real part and
    the imaginary part. A missing, empty, garbled or non-finite file raises
    LoopError.
    """
    try:
        text = open(path).read()
    except OSError as error:
        raise LoopError(f"cannot read AC output {path}: {error.strerror}") from None
    frequencies, values = [], [[] for _ in range(vectors)]
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 3 * vectors:
            raise LoopError(f"{path} line {number}: {len(words)} columns, expected {3 * vectors}")
        try:
            numbers = [float(word) for word in words]
        except ValueError:
            raise LoopError(f"{path} line {number}: not a number: {line.strip()}") from None
        if not all(map(math.isfinite, numbers)):
            raise LoopError(f"{path} line {number}: a value is not finite")
        frequency = numbers[0]
        if any(numbers[3 * index] != frequency for index in range(vectors)):
            raise LoopError(f"{path} line {number}: the vectors disagree on the frequency")
        if frequencies and frequency <= frequencies[-1]:
            raise LoopError(f"{path} line {number}: frequency {frequency:g} does not rise")
        frequencies.append(frequency)
        for index in range(vectors):
            values[index].append(complex(numbers[3 * index + 1], numbers[3 * index + 2]))
    if not frequencies:
        raise LoopError(f"{path} holds no AC points")
    return frequencies, values


class Finder:
    """Crossings of one loop gain, found by rounds of added AC points

    Ask pending() for the bands to simulate, hand each band's points to
    add(), and repeat until pending() is empty. Then least() gives the worst
    crossing.
    """

    def __init__(self, bands, dense=(), points=POINTS, resolution=RESOLUTION, rounds=ROUNDS):
        self.samples = {}
        self.points = points
        self.resolution = resolution
        self.rounds = rounds
        self.round = 0
        self.requests = [*bands, *dense]
        if not bands:
            raise LoopError("the finder needs a coarse sweep")
        self.low = min(band.start for band in bands)
        self.high = max(band.stop for band in bands)

    # Take the points of one band
    def add(self, frequencies, loop):
        """Store the loop gain at each frequency"""
        if len(frequencies) != len(loop) or not frequencies:
            raise LoopError("a band returned no points or unequal vectors")
        for frequency, value in zip(frequencies, loop):
            if not (math.isfinite(value.real) and math.isfinite(value.imag)):
                raise LoopError(f"the loop gain at {frequency:g} Hz is not finite")
            self.samples[frequency] = value

    # Bands still to simulate
    def pending(self):
        """Return the bands of the next round, or [] once every crossing is resolved"""
        if self.requests:
            requests, self.requests = self.requests, []
            return requests
        if not self.samples:
            raise LoopError("no AC points were added")
        requests = self._refinements()
        if requests:
            self.round += 1
            if self.round > self.rounds:
                raise LoopError(f"crossings still unresolved after {self.rounds} rounds of refinement")
        return requests

    def _sorted(self):
        frequencies = sorted(self.samples)
        return frequencies, [abs(self.samples[frequency]) for frequency in frequencies]

    def _wide(self, low, high):
        return high / low - 1 > self.resolution

    def _refinements(self):
        frequencies, gains = self._sorted()
        requests = []

        # Refine every sign change of |T| - 1
        for index in range(len(frequencies) - 1):
            low, high = frequencies[index], frequencies[index + 1]
            if (gains[index] > 1) != (gains[index + 1] > 1) and self._wide(low, high):
                requests.append(Band(low, high, self.points))

        # Refine dips above unity and peaks below it
        for index in range(1, len(frequencies) - 1):
            before, here, after = gains[index - 1], gains[index], gains[index + 1]
            dip = here < (1 - DEPTH) * min(before, after) and 1 < here < NEAR_UNITY
            peak = here > (1 + DEPTH) * max(before, after) and 1 / NEAR_UNITY < here <= 1
            low, high = frequencies[index - 1], frequencies[index + 1]
            if (dip or peak) and self._wide(low, high):
                requests.append(Band(low, high, self.points))

        # Refine every sign change of Im(T) that may cross left of -1
        for index in range(len(frequencies) - 1):
            low, high = frequencies[index], frequencies[index + 1]
            if self._may_cross(low, high) and self._wide(low, high):
                requests.append(Band(low, high, self.points))

        # Drop a bracket asked for twice
        return list(dict.fromkeys(requests))

    def _may_cross(self, low, high):
        first, second = self.samples[low], self.samples[high]
        if above(first) == above(second):
            return False

        # Skip what stays inside unity or in the right half-plane
        if abs(first) <= 1 and abs(second) <= 1:
            return False
        return not (first.real > 0 and second.real > 0)

    # Count one crossing of the negative real axis
    def _axis(self, low, high):
        """Return +1 or -1 for a crossing of the negative real axis left of -1 between two samples, else 0"""
        if not self._may_cross(low, high):
            return 0
        if self._wide(low, high):
            raise LoopError(f"the axis crossing between {low:g} and {high:g} Hz is not refined")
        first, second = self.samples[low], self.samples[high]
        turn = cmath.phase(second / first)
        if abs(math.degrees(turn)) > TURN:
            raise LoopError(f"the loop gain turns {math.degrees(turn):.1f} deg between {low:g} and {high:g} "
                            f"Hz, too fast to place its axis crossing against -1")

        # Pass over the positive real axis
        # Within the turn limit both ends lie near the axis they cross, so
        # their real parts share a sign.
        if first.real > 0:
            return 0

        # Follow the phase the short way to -180 degrees
        # Clamp the share, as rounding puts a crossing at a sample just outside.
        start = cmath.phase(first)
        target = math.pi if start > 0 else -math.pi
        share = min(max((target - start) / turn, 0.0), 1.0) if turn else 0.0

        # Count it where |T| is above unity there
        level = math.log(abs(first)) + share * (math.log(abs(second)) - math.log(abs(first)))
        if level <= 0:
            return 0
        return 1 if above(second) else -1

    # Every crossing, lowest first
    def crossings(self):
        """Return the crossings, each interpolated inside its narrow bracket"""
        frequencies, gains = self._sorted()
        if len(frequencies) < 2:
            raise LoopError("too few AC points to find a crossing")
        if frequencies[0] > self.low * (1 + 1e-9) or frequencies[-1] < self.high * (1 - 1e-9):
            raise LoopError("the AC points do not cover the coarse sweep")
        if gains[-1] > 1:
            raise LoopError(f"the loop gain is still {gains[-1]:.3g} at {frequencies[-1]:g} Hz, the end of the sweep")

        # Count the axis crossings below each sample
        counts = [0]
        for index in range(len(frequencies) - 1):
            counts.append(counts[-1] + self._axis(frequencies[index], frequencies[index + 1]))
        depth = -min(counts)

        # Interpolate each unity crossing
        found = []
        for index in range(len(frequencies) - 1):
            low, high = frequencies[index], frequencies[index + 1]
            if (gains[index] > 1) == (gains[index + 1] > 1):
                continue
            if self._wide(low, high):
                raise LoopError(f"the crossing between {low:g} and {high:g} Hz is not refined")

            # Take a counted axis crossing of the same bracket below a falling crossing
            # It lies where |T| is above unity.
            at_crossing = counts[index + 1] if gains[index] > 1 else counts[index]
            found.append(self._interpolate(low, high, counts[index] + depth, at_crossing + depth))
        if not found:
            raise LoopError("the loop gain never crosses unity")
        return found

    def _interpolate(self, low, high, below, at_crossing):
        first, second = self.samples[low], self.samples[high]
        level_low, level_high = math.log(abs(first)), math.log(abs(second))
        share = level_low / (level_low - level_high)
        frequency = math.exp(math.log(low) + share * (math.log(high) - math.log(low)))

        # Turn the phase the short way from the sample below
        turn = cmath.phase(second / first)
        angle = cmath.phase(first) + share * turn
        phase = math.degrees(angle) - 360.0 * below
        wrapped = math.degrees(cmath.phase(cmath.rect(1.0, angle)))
        return Crossing(frequency, 180.0 - abs(phase), wrapped, abs(second) > abs(first), at_crossing)

    # The worst crossing
    def least(self):
        """Return the crossing with the least margin"""
        return min(self.crossings(), key=lambda crossing: crossing.margin)


# Run a finder to the end
def find(evaluate, bands, dense=(), **settings):
    """Return the finder after every round, with evaluate(band) giving (frequencies, loop)"""
    finder = Finder(bands, dense, **settings)
    while requests := finder.pending():
        for band in requests:
            finder.add(*evaluate(band))
    return finder
