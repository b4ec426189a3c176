"""Least figure over a range"""

# The search that a loop bench runs over its operating range, C_L and load
# for the LDO loop. It runs every point of a grid, then starts a walk at
# every local least of the grid and refines it between the grid points,
# since a dip narrower than the grid's spacing can hide there. A position
# counts grid cells along each axis, so 1.5 lies halfway between the second
# and third grid values.
#
# A walk runs the points one step away from its centre along each axis and
# moves to the lowest of them if it is lower. A fall of more than the
# tolerance keeps the step, anything less halves it, and the walk ends once
# the step falls below the last step. The least is taken over every point
# that was run. A walk that has not ended after the round limit, a figure
# that is not finite and a point that was not asked for each raise
# SearchError.

import itertools
import math
from dataclasses import dataclass

# Search defaults, the step in grid cells and the tolerance in the figure's unit
FIRST_STEP = 0.5
LAST_STEP = 1 / 16
TOLERANCE = 0.2
ROUNDS = 40


class SearchError(RuntimeError):
    """A search that gives no decided least"""


@dataclass(frozen=True)
class Axis:
    """One swept quantity and its grid values, rising"""

    name: str
    values: tuple

    def __post_init__(self):
        values = tuple(float(value) for value in self.values)
        if not values:
            raise SearchError(f"axis {self.name} has no grid values")
        if not all(map(math.isfinite, values)):
            raise SearchError(f"axis {self.name} has a value that is not finite")
        if any(high <= low for low, high in zip(values, values[1:])):
            raise SearchError(f"the grid values of axis {self.name} do not rise")
        object.__setattr__(self, "values", values)

    @property
    def last(self):
        """Return the position of the last grid value"""
        return len(self.values) - 1

    def value(self, position):
        """Return the value at a position in grid cells

        Between two positive grid values the axis is geometric, so that C_L
        and the loads step evenly in log. Between zero and the next value it
        is linear.
        """
        if not 0 <= position <= self.last:
            raise SearchError(f"position {position} is outside axis {self.name}")
        index = min(int(position), max(self.last - 1, 0))
        share = position - index
        if share == 0:
            return self.values[index]
        low, high = self.values[index], self.values[index + 1]
        if low > 0 and high > 0:
            return low * (high / low) ** share
        return low + (high - low) * share


class Walk:
    """One refinement from a local least of the grid"""

    def __init__(self, centre, figure, step):
        self.start = centre
        self.centre = centre
        self.figure = figure
        self.step = step
        self.ended = False


class Search:
    """Least figure over the grid of its axes and the walks between them

    Ask pending() for the positions to run, hand each figure to add(), and
    repeat until pending() is empty. Then least() gives the worst point.
    """

    def __init__(self, axes, first_step=FIRST_STEP, last_step=LAST_STEP, tolerance=TOLERANCE, rounds=ROUNDS):
        self.axes = list(axes)
        if not self.axes:
            raise SearchError("the search needs an axis")
        self.first_step = first_step
        self.last_step = last_step
        self.tolerance = tolerance
        self.rounds = rounds
        self.round = 0
        self.figures = {}
        self.asked = set()
        self.walks = None

    # Grid positions, first axis slowest
    def grid(self):
        """Return every grid position"""
        return [tuple(float(index) for index in position)
                for position in itertools.product(*(range(len(axis.values)) for axis in self.axes))]

    # Values at a position
    def values(self, position):
        """Return each axis's value at a position"""
        return tuple(axis.value(place) for axis, place in zip(self.axes, position))

    # Take the figure of one point
    def add(self, position, figure):
        """Store the figure that a point gave"""
        position = tuple(float(place) for place in position)
        if position not in self.asked:
            raise SearchError(f"position {position} was not asked for")
        if not math.isfinite(figure):
            raise SearchError(f"the figure at {self.values(position)} is not finite")
        self.figures[position] = figure

    # Positions still to run
    def pending(self):
        """Return the positions of the next round, or [] once every walk has ended"""
        if self.walks is None:
            missing = [position for position in self.grid() if position not in self.figures]
            if missing:
                if self.asked:
                    raise SearchError(f"{len(missing)} grid points have no figure")
                self.asked.update(missing)
                return missing
            self.walks = [Walk(position, self.figures[position], self.first_step) for position in self.local_leasts()]

        # Move every walk as far as the known points take it
        requests = []
        for walk in self.walks:
            while not walk.ended:
                around = self.neighbours(walk.centre, walk.step)
                unknown = [position for position in around if position not in self.figures]
                if unknown:
                    requests += [position for position in unknown if position not in requests]
                    break
                self.move(walk, around)
        if not requests:
            return []
        if any(position in self.asked for position in requests):
            raise SearchError("a point that was asked for has no figure")
        self.round += 1
        if self.round > self.rounds:
            raise SearchError(f"the walks still fall after {self.rounds} rounds")
        self.asked.update(requests)
        return requests

    # Grid points at or below every neighbour
    def local_leasts(self):
        """Return the grid positions whose figure is at or below that of each neighbour"""
        leasts = []
        for position in self.grid():
            figure = self.figures[position]
            ranges = [range(max(0, int(place) - 1), min(axis.last, int(place) + 1) + 1)
                      for axis, place in zip(self.axes, position)]
            around = [tuple(float(index) for index in other) for other in itertools.product(*ranges)]
            if all(figure <= self.figures[other] for other in around):
                leasts.append(position)
        return leasts

    # Points one step away along each axis
    def neighbours(self, centre, step):
        """Return the positions a step either side of centre along each axis, inside the range"""
        around = []
        for number, axis in enumerate(self.axes):
            for sign in (-1, 1):
                place = min(max(centre[number] + sign * step, 0.0), float(axis.last))
                if place != centre[number]:
                    around.append(centre[:number] + (place,) + centre[number + 1:])
        return around

    # Move a walk one step
    def move(self, walk, around):
        best = min(around, key=lambda position: self.figures[position], default=None)
        fall = 0.0
        if best is not None and self.figures[best] < walk.figure:
            fall = walk.figure - self.figures[best]
            walk.centre, walk.figure = best, self.figures[best]
        if fall <= self.tolerance:
            walk.step /= 2
        if walk.step < self.last_step:
            walk.ended = True

    # Every point run, grid first
    def points(self):
        """Return (position, figure) for every point, in the order they were added"""
        return list(self.figures.items())

    # The worst point
    def least(self):
        """Return the position and figure of the least point"""
        if self.walks is None or any(not walk.ended for walk in self.walks):
            raise SearchError("the search has not ended")
        return min(self.figures.items(), key=lambda item: item[1])


# Run a search to the end
def search(evaluate, axes, **settings):
    """Return the search after every round, with evaluate(values) giving the figure"""
    finder = Search(axes, **settings)
    while requests := finder.pending():
        for position in requests:
            finder.add(position, evaluate(finder.values(position)))
    return finder
