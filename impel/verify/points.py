import hashlib
from dataclasses import dataclass

import numpy as np

SWEEP_POINTS = 20
GRID_MARGIN = 0.01  # least distance of a drawn point from any grid value, relative
REDRAWS = 50  # most draws of one point before it is an error
TINREF_SIDE = 0.02  # Tinref points 2 % either side
DEFAULT_SEED = 1


class PointError(Exception):
    pass


@dataclass(frozen=True)
class ArcPoint:
    kind: str  # corner, sweep, zero, tinref-, tinref+
    slew: float  # ns
    load: float  # pF


def check_axis(values, name):
    axis = np.asarray(values, dtype=float)
    if axis.ndim != 1 or len(axis) < 2:
        raise PointError(f"the {name} axis needs two or more values, not {list(values)}")
    if not np.all(np.isfinite(axis)) or np.any(axis <= 0.0):
        raise PointError(f"the {name} axis holds a value that is not a positive number: {list(values)}")
    if np.any(np.diff(axis) <= 0.0):
        raise PointError(f"the {name} axis does not increase: {list(values)}")
    return axis


def arc_generator(seed, key):
    """A generator of its own per arc, so that an arc's points do not depend on which arcs come before it."""
    digest = int.from_bytes(hashlib.sha256(key.encode()).digest()[:8], "little")
    return np.random.default_rng([int(seed), digest])


def off_grid(value, axis):
    return bool(np.all(np.abs(np.log(value / axis)) >= np.log1p(GRID_MARGIN)))


def stratified(axis, count, generator):
    """count values spread in log scale over the axis, one drawn at random in each of count equal strata."""
    low, high = np.log(axis[0]), np.log(axis[-1])
    values = []
    for stratum in range(count):
        for _ in range(REDRAWS):
            value = float(np.exp(low + (high - low) * (stratum + generator.random()) / count))
            if off_grid(value, axis):
                break
        else:
            raise PointError(f"no value off the grid {list(axis)} in stratum {stratum} of {count} after {REDRAWS} draws")
        values.append(value)
    return values


# POINT SETS
def corner_points(slews, loads):
    slews = check_axis(slews, "slew")
    loads = check_axis(loads, "load")
    return [ArcPoint("corner", float(slew), float(load)) for slew in (slews[0], slews[-1]) for load in (loads[0], loads[-1])]


def swept_points(slews, loads, seed, key, count=SWEEP_POINTS):
    """Slews spread in log scale and moved off the grid, each paired with a load drawn the same way."""
    slews = check_axis(slews, "slew")
    loads = check_axis(loads, "load")
    generator = arc_generator(seed, key)
    drawn_slews = stratified(slews, count, generator)
    drawn_loads = stratified(loads, count, generator)
    order = generator.permutation(count)
    return [ArcPoint("sweep", slew, drawn_loads[index]) for slew, index in zip(drawn_slews, order)]


def zero_slews(slews, delays, log=False):
    """Slews where a row of delays changes sign, interpolated linearly in slew (as a table is) or in log slew."""
    slews = check_axis(slews, "slew")
    delays = np.asarray(delays, dtype=float)
    if delays.shape != slews.shape or not np.all(np.isfinite(delays)):
        raise PointError(f"a row of {len(slews)} slews needs as many finite delays, not {list(delays)}")
    axis = np.log(slews) if log else slews
    found = []
    for index in range(len(slews) - 1):
        first, second = delays[index], delays[index + 1]
        if first == 0.0:
            found.append(float(slews[index]))
        elif first * second < 0.0:
            value = axis[index] + (axis[index + 1] - axis[index]) * first / (first - second)
            found.append(float(np.exp(value) if log else value))
    if delays[-1] == 0.0:
        found.append(float(slews[-1]))
    return found


def tinref_points(slews, load, tinref):
    """Points either side of the slew whose full swing is Tinref, where both lie within the slew axis."""
    slews = check_axis(slews, "slew")
    if not np.isfinite(tinref) or tinref <= 0.0:
        raise PointError(f"Tinref slew {tinref} ns is not a positive number")
    sides = [("tinref-", tinref * (1.0 - TINREF_SIDE)), ("tinref+", tinref * (1.0 + TINREF_SIDE))]
    if not all(slews[0] <= slew <= slews[-1] for _, slew in sides):
        return []
    return [ArcPoint(kind, float(slew), float(load)) for kind, slew in sides]
