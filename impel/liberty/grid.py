import numpy as np


class RefineError(Exception):
    def __init__(self, table, slew, load, error, limit, points, max_points):
        self.table = table
        self.slew = slew
        self.load = load
        self.error = error
        self.limit = limit
        self.points = points
        self.max_points = max_points
        super().__init__(
            f"{table} misses the interpolation rule at slew {slew:.6g} ns and load {load:.6g} pF: "
            f"error {error * 1e3:.4g} ps against {limit * 1e3:.4g} ps with {points[0]} x {points[1]} points, "
            f"and meeting it needs more than {max_points} on an axis"
        )


CONFIRMED_AT_CAP = 3  # estimated failures evaluated per table once no axis has room
CONFIRMED_PER_ROOM = 2  # positions evaluated per point of room left on an axis


# A midpoint or cell centre fails when bilinear interpolation there is off the evaluated value by
# more than max(rel * |value|, abs_ns), and it is then inserted into its own axis, or for a centre
# into the axis with the larger one-axis error at that centre (the slew axis on a tie).
#
# The first pass evaluates every point of the doubled grid. Later passes estimate the points not
# yet evaluated by cubic interpolation through the grid points, evaluate only where the estimate
# fails (the worst point of up to CONFIRMED_PER_ROOM positions per point of room on an axis, or
# the worst CONFIRMED_AT_CAP points of each table once no axis has room), and judge the rule on
# evaluated points alone.
def refine(evaluate, index_1, index_2, max_points=15, rel=0.01, abs_ns=0.0004, pairs=None):
    slews, loads, tables, miss = _refine(evaluate, index_1, index_2, max_points, rel, abs_ns, False, pairs)
    return slews, loads, tables


def refine_capped(evaluate, index_1, index_2, max_points=15, rel=0.01, abs_ns=0.0004, pairs=None):
    """As refine, but at the cap the worst failures take the points left, and the residual miss is returned."""
    return _refine(evaluate, index_1, index_2, max_points, rel, abs_ns, True, pairs)


class _Known:
    """Evaluated values by (slew, load), filled by grid calls and by calls at single points."""

    def __init__(self, evaluate, pairs):
        self.evaluate = evaluate
        self.pairs = pairs
        self.values = {}
        self.names = None

    def grid(self, slews, loads):
        tables = checked(self.evaluate(slews, loads), slews, loads)
        self.names = list(tables)
        for row, slew in enumerate(slews):
            for column, load in enumerate(loads):
                self.values[slew, load] = {name: values[row, column] for name, values in tables.items()}
        return tables

    def points(self, wanted):
        wanted = [point for point in dict.fromkeys(wanted) if point not in self.values]
        if not wanted:
            return
        slews = np.array([point[0] for point in wanted])
        loads = np.array([point[1] for point in wanted])
        if self.pairs is None:
            results = [checked(self.evaluate(slews[[index]], loads[[index]]), slews[[index]], loads[[index]])
                       for index in range(len(wanted))]
            found = {name: np.array([result[name][0, 0] for result in results]) for name in self.names}
        else:
            found = {name: np.asarray(values, dtype=float) for name, values in self.pairs(slews, loads).items()}
        for name in self.names:
            values = found.get(name)
            if values is None or values.shape != (len(wanted),):
                raise ValueError(f"the point evaluation returned no {len(wanted)} values of {name}")
            bad = np.nonzero(~np.isfinite(values))[0]
            if len(bad):
                raise ValueError(f"{name} is not finite at slew {slews[bad[0]]:.6g} ns and load {loads[bad[0]]:.6g} pF")
        for index, point in enumerate(wanted):
            self.values[point] = {name: found[name][index] for name in self.names}

    def table(self, slews, loads):
        return {name: np.array([[self.values[slew, load][name] for load in loads] for slew in slews]) for name in self.names}


def _refine(evaluate, index_1, index_2, max_points, rel, abs_ns, keep, pairs):
    slews = np.array(index_1, dtype=float)
    loads = np.array(index_2, dtype=float)
    for axis in (slews, loads):
        if len(axis) < 2 or np.any(np.diff(axis) <= 0):
            raise ValueError(f"a grid axis needs two or more increasing points: {axis.tolist()}")
        if len(axis) > max_points:
            raise ValueError(f"a grid axis starts with {len(axis)} points, over the limit of {max_points}")
    known = _Known(evaluate, pairs)

    for number in range(2 * max_points):
        dense_slews = doubled(slews)
        dense_loads = doubled(loads)
        estimated = None
        if number == 0:
            dense = known.grid(dense_slews, dense_loads)
        else:
            room = {"slew": max_points - len(slews), "load": max_points - len(loads)}
            dense, estimated = _confirmed(known, slews, loads, dense_slews, dense_loads, room, rel, abs_ns, previous)
        slew_insert, load_insert, worst = failures(dense, dense_slews, dense_loads, rel, abs_ns, estimated)
        tables = known.table(slews, loads)

        if not slew_insert and not load_insert:
            return slews.tolist(), loads.tolist(), tables, None

        chosen = {}
        for axis, size, insert in (("slew", len(slews), slew_insert), ("load", len(loads), load_insert)):
            room = max_points - size
            if len(insert) > room and not keep:
                name, slew, load, error, limit = worst[axis]
                raise RefineError(name, slew, load, error, limit, (len(slews), len(loads)), max_points)
            chosen[axis] = sorted(insert, key=lambda position: -insert[position])[: max(room, 0)]
        if not chosen["slew"] and not chosen["load"]:
            axis = max(worst, key=lambda name: worst[name][3] / worst[name][4])
            name, slew, load, error, limit = worst[axis]
            return slews.tolist(), loads.tolist(), tables, RefineError(name, slew, load, error, limit, (len(slews), len(loads)), max_points)
        previous = (dense_slews, dense_loads, dense)
        slews = np.sort(np.concatenate([slews, dense_slews[sorted(chosen["slew"])]]))
        loads = np.sort(np.concatenate([loads, dense_loads[sorted(chosen["load"])]]))

    raise RuntimeError(f"grid refinement did not settle in {2 * max_points} passes")


def _confirmed(known, slews, loads, dense_slews, dense_loads, room, rel, abs_ns, previous):
    """Dense tables from evaluated values where there are some, else the cubic estimate, with estimated failures evaluated.

    Grid points inserted by the last pass are evaluated in the same call as the first failures of the
    estimate, which then stand on the last pass's values for them.
    """
    checked_once = False
    # every round evaluates at least one more dense point, so the dense grid bounds the rounds
    for _ in range(len(dense_slews) * len(dense_loads) + 1):
        dense, estimated = _estimate(known, slews, loads, dense_slews, dense_loads, previous)
        if checked_once and any(np.any((_ratios(values, rel, abs_ns)[0] > 1.0) & ~estimated) for values in dense.values()):
            return dense, estimated
        wanted = [(slew, load) for slew in slews for load in loads if (slew, load) not in known.values]
        wanted += _candidates(dense, estimated, dense_slews, dense_loads, room, rel, abs_ns)
        if not wanted:
            return dense, estimated
        known.points(wanted)
        checked_once = True
    raise RuntimeError("the estimate kept failing after every dense point was evaluated")


def _estimate(known, slews, loads, dense_slews, dense_loads, previous):
    grid = {}
    for name in known.names:
        grid[name] = np.empty((len(slews), len(loads)))
    for row, slew in enumerate(slews):
        for column, load in enumerate(loads):
            point = known.values.get((slew, load))
            for name in grid:
                grid[name][row, column] = point[name] if point is not None else _lookup(previous, name, slew, load)
    along_slew = midpoint_weights(slews)
    along_load = midpoint_weights(loads)
    dense = {}
    for name, values in grid.items():
        table = np.empty((len(dense_slews), len(dense_loads)))
        table[::2, ::2] = values
        table[1::2, ::2] = along_slew @ values
        table[::2, 1::2] = values @ along_load.T
        table[1::2, 1::2] = along_slew @ values @ along_load.T
        dense[name] = table
    estimated = np.ones((len(dense_slews), len(dense_loads)), dtype=bool)
    for row, slew in enumerate(dense_slews):
        for column, load in enumerate(dense_loads):
            point = known.values.get((slew, load))
            if point is not None:
                estimated[row, column] = False
                for name in dense:
                    dense[name][row, column] = point[name]
    return dense, estimated


def _lookup(previous, name, slew, load):
    slews, loads, tables = previous
    row = int(np.searchsorted(slews, slew))
    column = int(np.searchsorted(loads, load))
    if row >= len(slews) or column >= len(loads) or slews[row] != slew or loads[column] != load:
        raise RuntimeError(f"grid point at slew {slew:.6g} ns and load {load:.6g} pF is in neither the evaluated points nor the last pass")
    return tables[name][row, column]


def _candidates(dense, estimated, dense_slews, dense_loads, room, rel, abs_ns):
    """Failures of the estimate to evaluate: the worst point of each of the worst few positions of an
    axis with room, else the worst few points of each table."""
    wanted = []
    for name, values in dense.items():
        ratios, axes = _ratios(values, rel, abs_ns)
        candidates = np.argwhere((ratios > 1.0) & estimated)
        if not len(candidates):
            continue
        candidates = candidates[np.argsort(-ratios[candidates[:, 0], candidates[:, 1]], kind="stable")]
        positions = {"slew": {}, "load": {}}
        for row, column in candidates:
            axis = axes[row, column]
            position = row if axis == "slew" else column
            if room[axis] > 0 and position not in positions[axis] and len(positions[axis]) < CONFIRMED_PER_ROOM * room[axis]:
                positions[axis][position] = (row, column)
        picked = list(positions["slew"].values()) + list(positions["load"].values())
        if not picked:
            picked = [tuple(candidate) for candidate in candidates[:CONFIRMED_AT_CAP]]
        for row, column in picked:
            # a centre is judged against the four edge midpoints around it, so they are evaluated with it
            around = [(row, column)]
            if row % 2 and column % 2:
                around += [(row - 1, column), (row + 1, column), (row, column - 1), (row, column + 1)]
            wanted.extend((dense_slews[r], dense_loads[c]) for r, c in around)
    return wanted


def _ratios(values, rel, abs_ns):
    """Error of bilinear interpolation over its limit at every midpoint and centre of a dense table, and the axis it inserts into."""
    error, limit, axes = interpolation_errors(values, rel, abs_ns)
    return error / limit, axes


def interpolation_errors(values, rel, abs_ns):
    """Error of bilinear interpolation at every midpoint and cell centre of a dense table (zero at grid
    points), its limit, and the axis a failure there inserts into: its own, or for a centre the one with
    the larger one-axis error (the slew axis on a tie)."""
    limit = np.maximum(rel * np.abs(values), abs_ns)
    along_slew = np.zeros(values.shape)
    along_load = np.zeros(values.shape)
    along_slew[1:-1:2, :] = np.abs(values[1:-1:2, :] - 0.5 * (values[:-2:2, :] + values[2::2, :]))
    along_load[:, 1:-1:2] = np.abs(values[:, 1:-1:2] - 0.5 * (values[:, :-2:2] + values[:, 2::2]))
    error = np.where(np.arange(values.shape[0])[:, None] % 2 == 1, along_slew, along_load)
    error[1::2, 1::2] = np.abs(
        values[1::2, 1::2] - 0.25 * (values[:-2:2, :-2:2] + values[2::2, :-2:2] + values[:-2:2, 2::2] + values[2::2, 2::2])
    )
    axes = np.where(np.arange(values.shape[0])[:, None] % 2 == 1, "slew", "load").repeat(values.shape[1], axis=1)
    axes[1::2, 1::2] = np.where(along_slew[1::2, 1::2] >= along_load[1::2, 1::2], "slew", "load")
    return error, limit, axes


def midpoint_weights(axis):
    """Rows of Lagrange weights that give the cubic through the nearest four points at each interval's midpoint."""
    axis = np.asarray(axis, dtype=float)
    count = len(axis)
    weights = np.zeros((count - 1, count))
    for interval in range(count - 1):
        first = min(max(interval - 1, 0), max(count - 4, 0))
        nodes = list(range(first, min(first + 4, count)))
        middle = 0.5 * (axis[interval] + axis[interval + 1])
        for node in nodes:
            others = [axis[other] for other in nodes if other != node]
            weights[interval, node] = np.prod([(middle - other) / (axis[node] - other) for other in others])
    return weights


def doubled(axis):
    dense = np.empty(2 * len(axis) - 1)
    dense[::2] = axis
    dense[1::2] = 0.5 * (axis[:-1] + axis[1:])
    return dense


def checked(tables, slews, loads):
    if not tables:
        raise ValueError("the evaluation returned no table")
    result = {}
    for name, values in tables.items():
        values = np.asarray(values, dtype=float)
        if values.shape != (len(slews), len(loads)):
            raise ValueError(f"{name} has shape {values.shape}, the grid {len(slews)} x {len(loads)}")
        bad = np.argwhere(~np.isfinite(values))
        if len(bad):
            row, column = bad[0]
            raise ValueError(f"{name} is not finite at slew {slews[row]:.6g} ns and load {loads[column]:.6g} pF")
        result[name] = values
    return result


def failures(dense, slews, loads, rel, abs_ns, estimated=None):
    """Dense-grid positions of the slews and loads to insert, and the worst failure (error over limit) for each axis.

    Points marked as estimated are not judged.
    """
    insert = {"slew": {}, "load": {}}
    worst = {}
    worst_ratio = {"slew": 0.0, "load": 0.0}
    for name, values in dense.items():
        error, limit, axes = interpolation_errors(values, rel, abs_ns)
        ratios = error / limit
        failing = ratios > 1.0
        if estimated is not None:
            failing &= ~estimated
        for row, column in np.argwhere(failing):
            axis = str(axes[row, column])
            ratio = ratios[row, column]
            position = row if axis == "slew" else column
            insert[axis][position] = max(insert[axis].get(position, 0.0), ratio)
            if ratio > worst_ratio[axis]:
                worst_ratio[axis] = ratio
                worst[axis] = (name, slews[row], loads[column], error[row, column], limit[row, column])
    return insert["slew"], insert["load"], worst
