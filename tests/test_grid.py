import numpy as np
import pytest

from impel.liberty.grid import RefineError, refine
from impel.liberty.table import Table, interpolate, interpolate_values

SLEWS = [0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5]
LOADS = [0.0005, 0.00131655, 0.00346659, 0.00912787, 0.0240345, 0.0632852, 0.166636]


def tent(values, low, high):
    middle = 0.5 * (low + high)
    return np.maximum(0.0, 1.0 - np.abs(values - middle) / (0.5 * (high - low)))


class Recorder:
    def __init__(self, function):
        self.function = function
        self.grids = []

    def __call__(self, slews, loads):
        self.grids.append((len(slews), len(loads)))
        return {"cell_fall": self.function(np.asarray(slews)[:, None], np.asarray(loads)[None, :])}


def slew_bump(height, base=0.01):
    return lambda s, l: base + height * tent(s, SLEWS[3], SLEWS[4]) + 0.0 * l


def meets_rule(index_1, index_2, function, rel=0.01, abs_ns=0.0004):
    slews = np.array(index_1)
    loads = np.array(index_2)
    middle_slews = 0.5 * (slews[:-1] + slews[1:])
    middle_loads = 0.5 * (loads[:-1] + loads[1:])
    values = function(slews[:, None], loads[None, :])
    for probe_slews, probe_loads in ((middle_slews, loads), (slews, middle_loads), (middle_slews, middle_loads)):
        exact = function(probe_slews[:, None], probe_loads[None, :])
        estimate = interpolate_values(slews, loads, values, probe_slews, probe_loads)
        if np.any(np.abs(estimate - exact) > np.maximum(rel * np.abs(exact), abs_ns)):
            return False
    return True


# INTERPOLATION
TABLE = Table([0.1, 0.3, 0.7], [0.001, 0.004, 0.01], [[1.0, 2.0, 4.0], [3.0, 5.0, 11.0], [6.0, 9.0, 20.0]])


def test_interpolation_on_grid():
    assert interpolate(TABLE, 0.3, 0.004) == 5.0
    assert interpolate(TABLE, 0.7, 0.01) == 20.0


def test_interpolation_first_cell():
    assert interpolate(TABLE, 0.2, 0.002) == pytest.approx(2.5, rel=1e-12)


def test_interpolation_last_interval():
    assert interpolate(TABLE, 0.5, 0.007) == pytest.approx((5.0 + 11.0 + 9.0 + 20.0) / 4, rel=1e-12)


def test_extrapolation_beyond_last_point():
    # x = 2 and y = 1.5 in the last cell
    assert interpolate(TABLE, 1.1, 0.013) == pytest.approx(2.5 - 9.0 - 16.5 + 60.0, rel=1e-12)


def test_extrapolation_below_first_point():
    assert interpolate(TABLE, 0.0, 0.0) == pytest.approx(-1.0 / 6.0, rel=1e-12)


# ABSOLUTE FLOOR
def test_error_041_ps_inserts():
    evaluate = Recorder(slew_bump(0.00041))
    index_1, index_2, tables = refine(evaluate, SLEWS, LOADS)
    assert index_1 == sorted(SLEWS + [0.5 * (SLEWS[3] + SLEWS[4])])
    assert index_2 == LOADS
    assert evaluate.grids[0] == (13, 13)
    assert all(grid == (1, 1) for grid in evaluate.grids[1:])
    assert tables["cell_fall"].shape == (8, 7)


def test_point_limit_reached_exactly():
    index_1, _, _ = refine(Recorder(slew_bump(0.00041)), SLEWS, LOADS, max_points=8)
    assert len(index_1) == 8
    with pytest.raises(RefineError, match="with 7 x 7 points, and meeting it needs more than 7"):
        refine(Recorder(slew_bump(0.00041)), SLEWS, LOADS, max_points=7)


def test_error_039_ps_keeps_grid():
    index_1, index_2, tables = refine(Recorder(slew_bump(0.00039)), SLEWS, LOADS)
    assert index_1 == SLEWS and index_2 == LOADS
    assert tables["cell_fall"][3, 2] == pytest.approx(0.01, rel=1e-12)


# RELATIVE RULE
def relative_bump(fraction, middle=0.2):
    height = fraction * middle
    return slew_bump(height, base=middle - height)


def test_error_101_percent_inserts():
    index_1, _, _ = refine(Recorder(relative_bump(0.0101)), SLEWS, LOADS)
    assert len(index_1) == 8


def test_error_099_percent_keeps_grid():
    index_1, _, _ = refine(Recorder(relative_bump(0.0099)), SLEWS, LOADS)
    assert index_1 == SLEWS


# CELL CENTRE AXIS
def _first_insertions(monkeypatch, function):
    """Dense positions that the first pass inserts into the slew and load axes."""
    from impel.liberty import grid

    found = []
    original = grid.failures

    def recording(*arguments, **keywords):
        result = original(*arguments, **keywords)
        found.append((set(result[0]), set(result[1])))
        return result

    monkeypatch.setattr(grid, "failures", recording)
    refine(Recorder(function), SLEWS, LOADS)
    return found[0]


def centre_bump(centre, slew_edge, load_edge):
    def function(s, l):
        slew_tent = tent(s, SLEWS[3], SLEWS[4])
        load_tent = tent(l, LOADS[3], LOADS[4])
        return 0.01 + centre * slew_tent * load_tent + slew_edge * slew_tent + load_edge * load_tent
    return function


def test_centre_goes_to_slew_axis(monkeypatch):
    first = _first_insertions(monkeypatch, centre_bump(0.0005, 0.0003, 0.0))
    assert first == ({7}, set())


def test_centre_goes_to_load_axis(monkeypatch):
    first = _first_insertions(monkeypatch, centre_bump(0.0005, 0.0, 0.0003))
    assert first == (set(), {7})


def test_centre_tie_goes_to_slew_axis(monkeypatch):
    first = _first_insertions(monkeypatch, centre_bump(0.0005, 0.0, 0.0))
    assert first == ({7}, set())


# ZERO CROSSING
def crossing(s, l):
    start, end = SLEWS[5], SLEWS[6]
    curvature = 0.01
    low = -0.0026 - 0.5 * LOADS[0]
    slope = (0.0030 - (-0.0026) - curvature * (end - start) ** 2) / (end - start)
    return curvature * (s - start) ** 2 + slope * (s - start) + low + 0.5 * l


def test_zero_crossing_converges():
    assert crossing(SLEWS[5], LOADS[0]) == pytest.approx(-0.0026, abs=1e-12)
    assert crossing(SLEWS[6], LOADS[0]) == pytest.approx(0.0030, abs=1e-12)
    index_1, index_2, tables = refine(Recorder(crossing), SLEWS, LOADS)
    assert len(index_1) > len(SLEWS) and len(index_1) <= 15
    assert meets_rule(index_1, index_2, crossing)
    assert np.allclose(tables["cell_fall"], crossing(np.array(index_1)[:, None], np.array(index_2)[None, :]), rtol=0, atol=1e-15)


def test_zero_crossing_without_floor_fails():
    with pytest.raises(RefineError):
        refine(Recorder(crossing), SLEWS, LOADS, abs_ns=0.0)


# NO CONVERGENCE
def test_step_raises_at_15_points():
    step = lambda s, l: 0.01 * (s > 0.1) + 0.0 * l
    with pytest.raises(RefineError, match=r"cell_fall misses .* with 15 x 7 points") as caught:
        refine(Recorder(step), SLEWS, LOADS)
    assert caught.value.table == "cell_fall"
    assert caught.value.error == pytest.approx(0.005, rel=1e-9)
    assert 0.053 < caught.value.slew < 0.123


@pytest.mark.parametrize("heights", [(0.02, 0.01), (0.01, 0.02)])
def test_error_names_worst_table(heights):
    def evaluate(slews, loads):
        step = (np.asarray(slews)[:, None] > 0.1) + 0.0 * np.asarray(loads)[None, :]
        return {"cell_fall": heights[0] * step, "cell_rise": heights[1] * step}

    with pytest.raises(RefineError) as caught:
        refine(evaluate, SLEWS, LOADS)
    assert caught.value.table == ("cell_fall" if heights[0] > heights[1] else "cell_rise")
    assert caught.value.error == pytest.approx(0.01, rel=1e-9)


def test_non_finite_evaluation_fails():
    with pytest.raises(ValueError, match="not finite"):
        refine(Recorder(lambda s, l: np.where(s > 1.0, np.nan, 0.01) + 0.0 * l), SLEWS, LOADS)


def test_wrong_shape_fails():
    with pytest.raises(ValueError, match="shape"):
        refine(lambda slews, loads: {"cell_fall": np.zeros((2, 2))}, SLEWS, LOADS)


def test_capped_refinement_keeps_the_worst_and_reports():
    from impel.liberty.grid import refine_capped

    def evaluate(slews, loads):
        values = np.where(np.asarray(slews)[:, None] > 0.7, 0.5, 0.0) + 0.0 * np.asarray(loads)[None, :]
        return {"cell_fall": values}

    slews, loads, tables, miss = refine_capped(evaluate, SLEWS, LOADS, max_points=15)
    assert len(slews) == 15 and len(loads) == 7
    assert tables["cell_fall"].shape == (15, 7)
    assert miss is not None and miss.table == "cell_fall"
    assert 0.65 <= miss.slew <= 1.5


def test_capped_refinement_without_miss():
    from impel.liberty.grid import refine_capped

    def evaluate(slews, loads):
        return {"cell_rise": 0.1 + 0.2 * np.asarray(slews)[:, None] + 3.0 * np.asarray(loads)[None, :]}

    slews, loads, tables, miss = refine_capped(evaluate, SLEWS, LOADS)
    assert miss is None and len(slews) == len(SLEWS)


# ESTIMATE OF THE LATER PASSES
class PairRecorder(Recorder):
    """Records grid calls and point calls apart."""

    def __init__(self, function):
        super().__init__(function)
        self.points = []

    def pairs(self, slews, loads):
        self.points.append(len(slews))
        return {"cell_fall": self.function(np.asarray(slews), np.asarray(loads))}


def test_midpoint_weights_are_exact_for_a_cubic():
    from impel.liberty.grid import midpoint_weights

    axis = np.array(SLEWS)
    cubic = lambda s: 0.3 - 2.0 * s + 1.5 * s ** 2 - 0.7 * s ** 3
    middles = 0.5 * (axis[:-1] + axis[1:])
    assert np.allclose(midpoint_weights(axis) @ cubic(axis), cubic(middles), rtol=0, atol=1e-12)
    assert np.allclose(midpoint_weights(axis[:3]) @ (axis[:3] ** 2), middles[:2] ** 2, rtol=0, atol=1e-15)
    assert np.allclose(midpoint_weights(axis[:2]), [[0.5, 0.5]])


def test_estimated_failure_is_evaluated_and_kept_out_when_it_passes():
    evaluate = PairRecorder(slew_bump(0.004))
    index_1, index_2, _ = refine(evaluate, SLEWS, LOADS, pairs=evaluate.pairs)
    assert evaluate.grids == [(13, 13)]
    assert sum(evaluate.points) > 0
    assert index_1 == sorted(SLEWS + [0.5 * (SLEWS[3] + SLEWS[4])]) and index_2 == LOADS


def test_point_calls_without_a_pair_evaluation_go_one_by_one():
    evaluate = Recorder(slew_bump(0.004))
    index_1, _, _ = refine(evaluate, SLEWS, LOADS)
    assert evaluate.grids[0] == (13, 13) and len(evaluate.grids) > 1
    assert all(grid == (1, 1) for grid in evaluate.grids[1:])
    assert len(index_1) == 8


def test_at_the_cap_only_the_worst_few_are_evaluated():
    from impel.liberty.grid import CONFIRMED_AT_CAP, refine_capped

    evaluate = PairRecorder(lambda s, l: np.where(s > 0.7, 0.5, 0.0) + 0.0 * l)
    slews, loads, tables, miss = refine_capped(evaluate, SLEWS, LOADS, pairs=evaluate.pairs)
    assert len(slews) == 15 and miss is not None
    assert 0 < evaluate.points[-1] <= 5 * CONFIRMED_AT_CAP
    assert miss.error == pytest.approx(0.25, rel=1e-9)


@pytest.mark.parametrize("answer", [
    lambda slews, loads: {"cell_fall": np.zeros(len(slews) + 1)},
    lambda slews, loads: {"cell_fall": np.full(len(slews), np.nan)},
    lambda slews, loads: {"cell_rise": np.zeros(len(slews))},
])
def test_garbled_point_evaluation_fails(answer):
    evaluate = Recorder(slew_bump(0.004))
    with pytest.raises(ValueError):
        refine(evaluate, SLEWS, LOADS, pairs=answer)


def test_written_tables_hold_only_evaluated_values():
    evaluate = PairRecorder(slew_bump(0.01))
    index_1, index_2, tables = refine(evaluate, SLEWS, LOADS, pairs=evaluate.pairs)
    exact = slew_bump(0.01)(np.array(index_1)[:, None], np.array(index_2)[None, :])
    assert np.array_equal(tables["cell_fall"], exact)


# A failure that the cubic through the grid cannot see stays in the table: a narrow bump at a
# midpoint of an interval that the first pass split, or a single change of slope.
def _narrow_bumps(s, l):
    low, high = SLEWS[3], SLEWS[4]
    first = 0.5 * (low + high)
    second = 0.5 * (low + first)
    width = 0.25 * (first - low)
    return 0.01 + 0.002 * tent(s, first - width, first + width) + 0.002 * tent(s, second - width, second + width) + 0.0 * l


def _kink(s, l):
    return 0.02 + 0.5 * l + 0.05 * np.maximum(0.0, s - 0.9)


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="listed miss: the later refinement passes judge the interpolation rule on a cubic estimate, "
                          "which misses a bump or a change of slope narrower than the grid's spacing")
@pytest.mark.parametrize("function", [_narrow_bumps, _kink], ids=["narrow-bumps", "kink"])
def test_estimate_finds_a_feature_between_the_new_points(function):
    index_1, index_2, _ = refine(PairRecorder(function), SLEWS, LOADS)
    assert meets_rule(index_1, index_2, function)
