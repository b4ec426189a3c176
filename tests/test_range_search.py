"""Range search tests"""

# The search of benches/range_search.py on synthetic margin surfaces over
# the C_L and load grid of ldo_loop, whose least values are known: dips
# between grid points, a least on the grid's edge and two dips of unequal
# depth. Each dip is 8 degrees deep and a factor of two wide at half its
# depth in C_L and in the pass device's current, but for the narrower dip
# of the listed miss. The short grid of CI has dips a factor of four wide
# between its points, and a dip a factor of two wide that the full grid
# finds and the short grid misses.

import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import ldo_loop  # noqa: E402
import range_search  # noqa: E402
from range_search import Axis, Search, SearchError, search  # noqa: E402

CAPACITORS = Axis("C_L", ldo_loop.CAPACITORS)
LOADS = Axis("load", ldo_loop.LOADS_HIGH_END)
FULL = (CAPACITORS, LOADS)
SHORT = (Axis("C_L", ldo_loop.SHORT_CAPACITORS), Axis("load", ldo_loop.SHORT_LOADS_HIGH_END))

# Divider current that MP carries at no load
DIVIDER = 10e-6

# Margin surface with dips
def surface(dips, base=60.0, width=2.0, grid=FULL):
    """Return margin(C_L, load) of a gentle tilt and Gaussian dips

    Each dip is (C_L position, load position, depth), with its centre given
    in grid cells of the two axes of grid, and width is its factor at half
    depth.
    """
    capacitors, loads = grid
    centres = [(math.log10(capacitors.value(u)), math.log10(loads.value(v) + DIVIDER), depth)
               for u, v, depth in dips]
    sigma = math.log10(width) / 2 / math.sqrt(2 * math.log(2))

    def margin(values):
        capacitor, load = values
        x, y = math.log10(capacitor), math.log10(load + DIVIDER)
        level = base + 0.5 * x + 0.3 * y
        for centre_x, centre_y, depth in centres:
            distance = ((x - centre_x) ** 2 + (y - centre_y) ** 2) / sigma ** 2
            level -= depth * math.exp(-distance / 2)
        return level

    return margin


# Least of a surface by a fine scan
def scanned_least(margin, u, v, grid=FULL):
    """Return the least of margin over a fine scan of one cell of grid either side of (u, v)"""
    capacitors, loads = grid
    steps = 200
    least = math.inf
    for i in range(steps + 1):
        for j in range(steps + 1):
            a = min(max(u - 1 + 2 * i / steps, 0), capacitors.last)
            b = min(max(v - 1 + 2 * j / steps, 0), loads.last)
            least = min(least, margin((capacitors.value(a), loads.value(b))))
    return least


# Read values between grid points
def test_axis_values():
    print("geometric between positive values, linear next to zero")
    capacitors = Axis("C_L", [100e-12, 1e-9, 10e-9])
    assert capacitors.value(0) == 100e-12
    assert capacitors.value(0.5) == pytest.approx(math.sqrt(1e-19), rel=1e-12)
    assert capacitors.value(2) == 10e-9
    loads = Axis("load", [0.0, 1e-4, 4e-4])
    assert loads.value(0.25) == pytest.approx(2.5e-5, rel=1e-12)
    assert loads.value(1.5) == pytest.approx(2e-4, rel=1e-12)
    for position in (-0.01, 2.01):
        with pytest.raises(SearchError, match="outside"):
            capacitors.value(position)


# Refuse garbled axes
@pytest.mark.parametrize("values, message", [
    ([], "no grid values"),
    ([1.0, 1.0], "do not rise"),
    ([2.0, 1.0], "do not rise"),
    ([1.0, math.nan], "not finite"),
])
def test_axis_refused(values, message):
    print(f"axis {values} is refused")
    with pytest.raises(SearchError, match=message):
        Axis("C_L", values)


# Find a dip narrower than the grid's spacing
# Listed miss: a dip a factor of 1.3 wide at half its depth, centred
# between the grid points of both axes, leaves under 0.1 degree at the
# nearest grid points, so no local least marks it and no walk starts there.
# The grid is spaced for dips a factor of two wide.
@pytest.mark.xfail(strict=True, reason="a dip narrower than the grid's spacing starts no walk")
def test_narrow_dip_between_grid_points():
    print("dip of 8 deg, a factor of 1.3 wide, at C_L position 6.5, load position 5.5")
    margin = surface([(6.5, 5.5, 8.0)], width=1.3)
    finder = search(margin, [CAPACITORS, LOADS])
    _, least = finder.least()
    expected = scanned_least(margin, 6.5, 5.5)
    print(f"least {least:.3f} deg, scanned {expected:.3f}")
    assert least < expected + 0.2


# Search a surface with one dip and hold the search to a scan of the dip
def check_dip_found(margin, grid, u, v):
    """Fail unless the search finds the dip at (u, v) that the grid misses"""
    finder = search(margin, grid)
    position, least = finder.least()
    expected = scanned_least(margin, u, v, grid=grid)
    grid_least = min(margin(finder.values(point)) for point in finder.grid())
    runs = len(finder.points()) - len(finder.grid())
    print(f"least {least:.3f} deg at {position}, scanned {expected:.3f}, grid {grid_least:.3f}, {runs} refined")
    assert grid_least > expected + 1
    assert expected <= least < expected + 0.2
    assert abs(position[0] - u) < 0.25 and abs(position[1] - v) < 0.25


# Find a dip between grid points, on either side and along either axis
@pytest.mark.parametrize("u, v", [(6.4, 5.5), (6.6, 5.5), (6.5, 5.4), (6.5, 5.6), (3.3, 8.7), (9.7, 2.3)])
def test_dip_between_grid_points(u, v):
    print(f"dip of 8 deg at C_L position {u}, load position {v}")
    check_dip_found(surface([(u, v, 8.0)]), [CAPACITORS, LOADS], u, v)


# Find a dip a factor of four wide between the points of the short grid
@pytest.mark.parametrize("u, v", [(2.5, 2.5), (3.5, 3.5), (2.3, 1.7), (5.5, 5.5), (6.5, 5.5), (2.5, 0.5)])
def test_short_grid_dip_between_grid_points(u, v):
    print(f"dip of 8 deg, a factor of 4 wide, at short C_L position {u}, load position {v}")
    check_dip_found(surface([(u, v, 8.0)], width=4.0, grid=SHORT), SHORT, u, v)


# Find a dip a factor of two wide with each grid
# Listed miss of the short grid: the dip, at 5.0 nF and 79 uA, leaves 0.32
# degree at the nearest short grid point and under 0.07 degree at the other
# three. That point stays 0.11 degree above its lowest neighbour, so no walk
# starts there, and the short grid misses the dip by 6.9 degrees. The full
# grid finds it within 0.02 degree, where its grid alone reads 1.05 degrees
# high.
@pytest.mark.parametrize("form", [
    "full",
    pytest.param("short", marks=pytest.mark.xfail(
        strict=True, reason="a dip a factor of two wide between the short grid's points starts no walk")),
])
def test_narrow_dip_by_form(form):
    grid = FULL if form == "full" else SHORT
    print(f"dip of 8 deg, a factor of 2 wide, at short C_L position 3.4, load position 1.6, {form} grid")
    margin = surface([(3.4, 1.6, 8.0)], width=2.0, grid=SHORT)
    finder = search(margin, grid)
    _, least = finder.least()
    expected = scanned_least(margin, 3.4, 1.6, grid=SHORT)
    grid_least = min(margin(finder.values(point)) for point in finder.grid())
    print(f"least {least:.3f} deg, scanned {expected:.3f}, grid {grid_least:.3f}, "
          f"{len(finder.points())} points, {len(finder.walks)} walks")
    assert expected <= least < expected + 0.2


# Keep a least on the grid's corner
def test_least_on_grid_corner():
    print("margin falls towards the first C_L and no load")
    margin = lambda values: 30 + 10 * math.log10(values[0] / 100e-12) + 5 * math.log10(values[1] / DIVIDER + 1)
    finder = search(margin, [CAPACITORS, LOADS])
    position, least = finder.least()
    print(f"least {least:.3f} deg at {position}")
    assert position == (0.0, 0.0)
    assert least == pytest.approx(30.0)
    assert all(0 <= u <= CAPACITORS.last and 0 <= v <= LOADS.last for (u, v), _ in finder.points())


# Find a dip on the grid's edge between load points
def test_dip_on_grid_edge():
    print("dip on the last C_L between load points")
    margin = surface([(CAPACITORS.last, 3.5, 8.0)])
    finder = search(margin, [CAPACITORS, LOADS])
    position, least = finder.least()
    expected = scanned_least(margin, CAPACITORS.last, 3.5)
    print(f"least {least:.3f} deg at {position}, scanned {expected:.3f}")
    assert position[0] == CAPACITORS.last
    assert expected <= least < expected + 0.2


# Find the deeper of two dips in both orders
@pytest.mark.parametrize("depths", [(8.0, 5.0), (5.0, 8.0)])
def test_two_dips(depths):
    print(f"dips of {depths[0]} and {depths[1]} deg")
    places = [(3.4, 2.6), (10.6, 7.4)]
    margin = surface([(u, v, depth) for (u, v), depth in zip(places, depths)])
    finder = search(margin, [CAPACITORS, LOADS])
    position, least = finder.least()
    deeper = places[depths.index(max(depths))]
    expected = scanned_least(margin, *deeper)
    print(f"least {least:.3f} deg at {position}, scanned {expected:.3f} at {deeper}")
    assert abs(position[0] - deeper[0]) < 0.25 and abs(position[1] - deeper[1]) < 0.25
    assert expected <= least < expected + 0.2

    # Refine both dips
    for u, v in places:
        assert any(abs(walk.centre[0] - u) < 0.25 and abs(walk.centre[1] - v) < 0.25 for walk in finder.walks)


# Keep or halve the step at the tolerance
@pytest.mark.parametrize("neighbour, step", [(39.79, 0.5), (39.81, 0.25), (40.5, 0.25)])
def test_step_at_tolerance(neighbour, step):
    print(f"centre 40 deg, best neighbour {neighbour} deg")
    finder = Search([Axis("C_L", [1.0, 2.0, 3.0])])
    finder.figures = {(0.0,): 45.0, (1.0,): 40.0, (2.0,): 45.0, (1.5,): neighbour, (0.5,): 41.0}
    walk = range_search.Walk((1.0,), 40.0, 0.5)
    finder.move(walk, finder.neighbours(walk.centre, walk.step))
    assert walk.step == step
    assert walk.figure == min(40.0, neighbour)


# End a walk below the last step
@pytest.mark.parametrize("start, ended", [(1 / 8, False), (1 / 16, True)])
def test_last_step(start, ended):
    print(f"a walk at step {start} that finds nothing lower")
    finder = Search([Axis("C_L", [1.0, 2.0])])
    finder.figures = {(0.0,): 40.0, (start,): 41.0}
    walk = range_search.Walk((0.0,), 40.0, start)
    finder.move(walk, finder.neighbours(walk.centre, walk.step))
    assert walk.step == start / 2
    assert walk.ended == ended


# Search along one axis when the other is fixed
def test_one_axis_fixed():
    print("C_L fixed at 1 nF, dip between load points")
    margin = surface([(4.0, 6.5, 8.0)])
    finder = search(margin, [Axis("C_L", [CAPACITORS.value(4.0)]), LOADS])
    position, least = finder.least()
    print(f"least {least:.3f} deg at {position}")
    assert position[0] == 0.0
    assert abs(position[1] - 6.5) < 0.1


# Fail a search that has not settled within its rounds
def test_round_limit():
    print("a dip that needs more than two rounds")
    with pytest.raises(SearchError, match="rounds"):
        search(surface([(6.4, 5.5, 8.0)]), [CAPACITORS, LOADS], rounds=2)


# Fail a figure that is not finite
def test_non_finite_figure():
    print("a NaN margin")
    finder = Search([CAPACITORS, LOADS])
    position = finder.pending()[0]
    with pytest.raises(SearchError, match="not finite"):
        finder.add(position, math.nan)


# Fail a point that was not asked for, or a grid left short
def test_unasked_and_missing_points():
    print("a point off the grid, then a grid with one figure missing")
    finder = Search([CAPACITORS, LOADS])
    requests = finder.pending()
    with pytest.raises(SearchError, match="not asked"):
        finder.add((0.5, 0.0), 40.0)
    for position in requests[1:]:
        finder.add(position, 60.0)
    with pytest.raises(SearchError, match="no figure"):
        finder.pending()
    with pytest.raises(SearchError, match="not ended"):
        finder.least()
