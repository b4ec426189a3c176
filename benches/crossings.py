"""Loop gain crossings"""

# The Tian combination of a probe's two injections, and the crossing finder
# that every loop bench uses. The finder takes the least phase margin over
# every unity-gain crossing, rising or falling. It refines each sign change
# of |T| - 1 with added AC points until the bracket is narrow, and it also
# refines each local dip of |T| above unity and each local peak below it,
# since a lightly damped double zero can dip below unity between two points
# of any fixed sweep. Anything it cannot decide raises LoopError.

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
    """One unity-gain crossing of a loop gain"""

    frequency: float
    margin: float
    phase: float
    rising: bool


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


# Phase margin of one loop gain value
def margin_deg(loop):
    """Return 180 degrees less the magnitude of the wrapped phase"""
    return 180.0 - abs(math.degrees(cmath.phase(loop)))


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
        return requests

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
        found = []
        for index in range(len(frequencies) - 1):
            low, high = frequencies[index], frequencies[index + 1]
            if (gains[index] > 1) == (gains[index + 1] > 1):
                continue
            if self._wide(low, high):
                raise LoopError(f"the crossing between {low:g} and {high:g} Hz is not refined")
            found.append(self._interpolate(low, high))
        if not found:
            raise LoopError("the loop gain never crosses unity")
        return found

    def _interpolate(self, low, high):
        first, second = self.samples[low], self.samples[high]
        level_low, level_high = math.log(abs(first)), math.log(abs(second))
        share = level_low / (level_low - level_high)
        frequency = math.exp(math.log(low) + share * (math.log(high) - math.log(low)))

        # Turn the phase the short way between the two points
        turn = cmath.phase(second / first)
        value = cmath.rect(1.0, cmath.phase(first) + share * turn)
        return Crossing(frequency, margin_deg(value), math.degrees(cmath.phase(value)), abs(second) > abs(first))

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
