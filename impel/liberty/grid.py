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


# A midpoint or cell centre fails when bilinear interpolation there is off the evaluated value by
# more than max(rel * |value|, abs_ns), and it is then inserted into its own axis, or for a centre
# into the axis with the larger one-axis error at that centre (the slew axis on a tie).
def refine(evaluate, index_1, index_2, max_points=15, rel=0.01, abs_ns=0.0004):
    slews, loads, tables, miss = _refine(evaluate, index_1, index_2, max_points, rel, abs_ns, keep=False)
    return slews, loads, tables


def refine_capped(evaluate, index_1, index_2, max_points=15, rel=0.01, abs_ns=0.0004):
    """As refine, but at the cap the worst failures take the points left, and the residual miss is returned."""
    return _refine(evaluate, index_1, index_2, max_points, rel, abs_ns, keep=True)


def _refine(evaluate, index_1, index_2, max_points, rel, abs_ns, keep):
    slews = np.array(index_1, dtype=float)
    loads = np.array(index_2, dtype=float)
    for axis in (slews, loads):
        if len(axis) < 2 or np.any(np.diff(axis) <= 0):
            raise ValueError(f"a grid axis needs two or more increasing points: {axis.tolist()}")
        if len(axis) > max_points:
            raise ValueError(f"a grid axis starts with {len(axis)} points, over the limit of {max_points}")

    for _ in range(2 * max_points):
        dense_slews = doubled(slews)
        dense_loads = doubled(loads)
        dense = checked(evaluate(dense_slews, dense_loads), dense_slews, dense_loads)
        slew_insert, load_insert, worst = failures(dense, dense_slews, dense_loads, rel, abs_ns)
        tables = {name: values[::2, ::2].copy() for name, values in dense.items()}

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
        slews = np.sort(np.concatenate([slews, dense_slews[sorted(chosen["slew"])]]))
        loads = np.sort(np.concatenate([loads, dense_loads[sorted(chosen["load"])]]))

    raise RuntimeError(f"grid refinement did not settle in {2 * max_points} passes")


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


def failures(dense, slews, loads, rel, abs_ns):
    """Dense-grid positions of the slews and loads to insert, and the worst failure (error over limit) for each axis."""
    slew_insert = {}
    load_insert = {}
    worst = {}
    worst_ratio = {"slew": 0.0, "load": 0.0}
    rows, columns = next(iter(dense.values())).shape

    for name, values in dense.items():
        limit = np.maximum(rel * np.abs(values), abs_ns)
        along_slew = np.full(values.shape, np.nan)
        along_load = np.full(values.shape, np.nan)
        along_slew[1:-1:2, :] = np.abs(values[1:-1:2, :] - 0.5 * (values[:-2:2, :] + values[2::2, :]))
        along_load[:, 1:-1:2] = np.abs(values[:, 1:-1:2] - 0.5 * (values[:, :-2:2] + values[:, 2::2]))
        centre = np.full(values.shape, np.nan)
        centre[1::2, 1::2] = np.abs(
            values[1::2, 1::2] - 0.25 * (values[:-2:2, :-2:2] + values[2::2, :-2:2] + values[:-2:2, 2::2] + values[2::2, 2::2])
        )

        for row in range(rows):
            for column in range(columns):
                on_slew = row % 2 == 0
                on_load = column % 2 == 0
                if on_slew and on_load:
                    continue
                if on_load:
                    error = along_slew[row, column]
                elif on_slew:
                    error = along_load[row, column]
                else:
                    error = centre[row, column]
                ratio = error / limit[row, column]
                if ratio <= 1.0:
                    continue
                if on_load or (not on_slew and along_slew[row, column] >= along_load[row, column]):
                    axis = "slew"
                    slew_insert[row] = max(slew_insert.get(row, 0.0), ratio)
                else:
                    axis = "load"
                    load_insert[column] = max(load_insert.get(column, 0.0), ratio)
                if ratio > worst_ratio[axis]:
                    worst_ratio[axis] = ratio
                    worst[axis] = (name, slews[row], loads[column], error, limit[row, column])
    return slew_insert, load_insert, worst
