from dataclasses import dataclass

import numpy as np


@dataclass
class Table:
    index_1: list  # slew, ns
    index_2: list  # load, pF
    values: list  # ns, values[i][j] at index_1[i], index_2[j]


def axis_interval(axis, value):
    """Lower index of the interval used for value, the first or last one outside the axis."""
    axis = np.asarray(axis, dtype=float)
    return np.clip(np.searchsorted(axis, value, side="right") - 1, 0, len(axis) - 2)


def axis_weights(axis, value):
    """(lower index, fraction) of value along axis, with the fraction outside [0, 1] beyond the ends."""
    axis = np.asarray(axis, dtype=float)
    value = np.asarray(value, dtype=float)
    if len(axis) == 1:
        return np.zeros(value.shape, dtype=int), np.zeros(value.shape)
    lower = axis_interval(axis, value)
    fraction = (value - axis[lower]) / (axis[lower + 1] - axis[lower])
    return lower, fraction


def interpolate_values(index_1, index_2, values, slews, loads):
    """Bilinear interpolation over the outer product of slews and loads, extrapolating linearly."""
    values = np.asarray(values, dtype=float)
    if values.shape != (len(index_1), len(index_2)):
        raise ValueError(f"table values are {values.shape}, the indices {len(index_1)} x {len(index_2)}")
    row, row_fraction = axis_weights(index_1, np.atleast_1d(slews))
    column, column_fraction = axis_weights(index_2, np.atleast_1d(loads))
    next_row = np.minimum(row + 1, len(index_1) - 1)
    next_column = np.minimum(column + 1, len(index_2) - 1)

    x = row_fraction[:, None]
    y = column_fraction[None, :]
    y00 = values[np.ix_(row, column)]
    y10 = values[np.ix_(next_row, column)]
    y01 = values[np.ix_(row, next_column)]
    y11 = values[np.ix_(next_row, next_column)]
    return (1 - x) * (1 - y) * y00 + x * (1 - y) * y10 + (1 - x) * y * y01 + x * y * y11


def interpolate(table, slew, load):
    return float(interpolate_values(table.index_1, table.index_2, table.values, [slew], [load])[0, 0])
