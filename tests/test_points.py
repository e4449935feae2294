import numpy as np
import pytest

from impel.verify.points import (
    GRID_MARGIN,
    PointError,
    corner_points,
    off_grid,
    swept_points,
    tinref_points,
    zero_slews,
)

SLEWS = [0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5]
LOADS = [0.0005, 0.00131655, 0.00346659, 0.00912787, 0.0240345, 0.0632852, 0.166636]
KEY = "sky130_fd_sc_hd__inv_8/A//fall"


# CORNERS
def test_corners_are_the_table_corners():
    found = corner_points(SLEWS, LOADS)
    assert [(point.slew, point.load) for point in found] == [(0.01, 0.0005), (0.01, 0.166636), (1.5, 0.0005), (1.5, 0.166636)]
    assert {point.kind for point in found} == {"corner"}


# SWEEP
def test_sweep_spreads_in_log_scale_off_the_grid():
    found = swept_points(SLEWS, LOADS, 1, KEY)
    assert len(found) == 20
    for values, axis in (([point.slew for point in found], SLEWS), ([point.load for point in found], LOADS)):
        strata = np.floor(20 * np.log(np.array(values) / axis[0]) / np.log(axis[-1] / axis[0]))
        assert sorted(strata) == list(range(20))  # one value in each of 20 equal log strata
        assert all(off_grid(value, np.array(axis)) for value in values)
        assert min(values) > axis[0] and max(values) < axis[-1]


def test_sweep_pairs_loads_in_drawn_order():
    found = swept_points(SLEWS, LOADS, 1, KEY)
    loads = [point.load for point in found]
    assert loads != sorted(loads)


def test_sweep_repeats_for_one_seed_and_moves_for_another():
    first = swept_points(SLEWS, LOADS, 1, KEY)
    assert swept_points(SLEWS, LOADS, 1, KEY) == first
    assert swept_points(SLEWS, LOADS, 2, KEY) != first
    assert swept_points(SLEWS, LOADS, 1, "sky130_fd_sc_hd__inv_8/A//rise") != first


def test_off_grid_margin_edges():
    axis = np.array([0.1, 1.0])
    assert not off_grid(0.1 * (1 + GRID_MARGIN) * 0.9999, axis)
    assert off_grid(0.1 * (1 + GRID_MARGIN) * 1.0001, axis)


@pytest.mark.parametrize("axis", [[0.1], [0.1, 0.1], [0.2, 0.1], [0.0, 0.1], [0.1, float("nan")]])
def test_garbled_axis_fails(axis):
    with pytest.raises(PointError):
        swept_points(axis, LOADS, 1, KEY)
    with pytest.raises(PointError):
        corner_points(SLEWS, axis)


# ZERO CROSSING
def test_zero_crossing_linear_in_slew():
    assert zero_slews([0.1, 0.3, 0.7], [0.01, -0.01, -0.03]) == pytest.approx([0.2])
    assert zero_slews([0.1, 0.3, 0.7], [-0.03, -0.01, 0.01]) == pytest.approx([0.5])  # in the last interval


def test_zero_crossing_on_a_grid_slew_and_none():
    assert zero_slews([0.1, 0.3, 0.7], [0.01, 0.0, -0.01]) == pytest.approx([0.3])
    assert zero_slews([0.1, 0.3], [0.02, 0.01]) == []


def test_garbled_row_fails():
    for delays in ([0.01, float("nan")], [0.01]):
        with pytest.raises(PointError):
            zero_slews([0.1, 0.3], delays)


# TINREF
def test_tinref_either_side():
    found = tinref_points(SLEWS, 0.0005, 0.5)
    assert [(point.kind, point.slew) for point in found] == [("tinref-", pytest.approx(0.49)), ("tinref+", pytest.approx(0.51))]


def test_tinref_outside_the_grid_adds_nothing():
    assert tinref_points(SLEWS, 0.0005, 1.49) == []  # 1.5198 ns lies past the last slew
    assert tinref_points(SLEWS, 0.0005, 0.0101) == []


def test_garbled_tinref_fails():
    for tinref in (0.0, -1.0, float("nan")):
        with pytest.raises(PointError):
            tinref_points(SLEWS, 0.0005, tinref)


def test_zero_crossing_in_log_slew():
    assert zero_slews([0.1, 0.4, 1.6], [0.01, 0.005, -0.005], log=True) == pytest.approx([0.8])
