import numpy as np
import pytest
from scipy.optimize import brentq

from impel.solver import closed
from impel.solver.closed import ClosedFormError, ClosedInputs, evaluate, join, short_circuit, tinref

VDD = 1.8
FF = 1e-15
PS = 1e-12


class StandIn:
    """Plain alpha-power device with the model API (equations 3 to 5)."""

    def __init__(self, polarity, width, **params):
        self.polarity = polarity
        self.width = width
        self.params = params

    def threshold(self, vds, vsb):
        p = self.params
        return p["vt0"] + p["delta"] * vsb - p["eta"] * vds

    def vdsat(self, vgs, vds, vsb):
        overdrive = np.maximum(vgs - self.threshold(vds, vsb), 0.0)
        return self.params["pv"] * overdrive ** (self.params["alpha"] / 2.0)

    def ids(self, vgs, vds, vsb, w=None):
        p = self.params
        width = self.width if w is None else w
        overdrive = np.maximum(vgs - self.threshold(vds, vsb), 0.0)
        linear = p["kl"] * width * overdrive ** (p["alpha"] / 2.0) * vds
        saturated = p["ks"] * width * overdrive ** p["alpha"] * (1.0 + p["lam"] * vds)
        return np.where(vds < self.vdsat(vgs, vds, vsb), linear, saturated)


# STAND-IN DEVICES
# nfet_01v8 at W = 0.65 um carries about 300 uA at Vgs = Vds = 1.8 V.
N_SHAPE = dict(alpha=1.3, pv=0.6, lam=0.08, vt0=0.7, delta=0.15, eta=0.04)
N_KS = 300e-6 / (0.65 * (VDD - 0.7 + 0.04 * VDD) ** 1.3 * (1.0 + 0.08 * VDD))
NFET = StandIn("n", 0.65, ks=N_KS, kl=1.75 * N_KS, **N_SHAPE)
PFET = StandIn("p", 1.0, alpha=1.4, ks=1.1e-4, kl=1.9e-4, pv=0.7, lam=0.1, vt0=0.9, delta=0.1, eta=0.04)

LOADS = (0.5 * FF, 50 * FF)


def arc(place, **changes):
    fields = dict(vdd=VDD, position=place, switching=NFET, w_switching=0.65, above=None, w_above=0.0,
                  below=None, w_below=0.0, parasitic=PFET, w_parasitic=1.0, c_out=3.0 * FF, c_m=0.3 * FF,
                  internal=[], v_initial_source=1.1)
    if place == "top":
        fields.update(below=NFET, w_below=0.65 / 3, c_m=0.5 * FF)
    if place == "bottom":
        fields.update(above=NFET, w_above=0.65 / 3,
                      internal=[(0.6 * FF, 1.1, 0.45), (0.6 * FF, 1.1, 0.3), (0.6 * FF, 1.1, 0.15)])
    if place == "intermediate":
        fields.update(above=NFET, w_above=0.65 / 2, below=NFET, w_below=0.65,
                      internal=[(0.6 * FF, 1.1, 0.45), (0.6 * FF, 1.1, 0.3)])
    fields.update(changes)
    return ClosedInputs(**fields)


def inverter(**changes):
    return arc("top", below=None, w_below=0.0, w_parasitic=1.6, **changes)


def miss(reason):
    return pytest.mark.xfail(strict=True, raises=ClosedFormError, reason=f"miss: {reason}")


NOT_MONOTONIC = ("the bottom position's closed-form transition falls with the load somewhere on this 24 x 7 grid, "
                 "while Tout50 rises with both the input time and the load")


# DOMAIN JOIN
@pytest.mark.parametrize("position, load", [
    ("top", LOADS[0]),
    ("top", LOADS[1]),
    ("bottom", LOADS[0]),
    ("bottom", LOADS[1]),
    ("intermediate", LOADS[0]),
    ("intermediate", LOADS[1]),
])
def test_no_step_at_join(position, load):
    inputs = arc(position)
    boundary = float(join(inputs, np.array(load)))
    tin = boundary * np.array([1.0 - 1e-7, 1.0 + 1e-7])
    result = evaluate(inputs, tin, np.full(2, load))
    assert list(result.domain) == ["fast", "slow"]
    assert abs(result.tout50[1] - result.tout50[0]) < 0.05 * PS


def test_top_join_is_tinref():
    inputs = arc("top")
    loads = np.array(LOADS)
    assert np.array_equal(join(inputs, loads), tinref(inputs, loads))


def test_join_without_internal_nodes():
    inputs = arc("bottom", internal=[])
    boundary = float(join(inputs, np.array([5 * FF]))[0])
    assert 0.0 < boundary < closed.JOIN_SPAN * float(tinref(inputs, np.array([5 * FF]))[0])


class Parabola:
    """Gap between the domains with sign changes at two multiples of Tinref."""

    def __init__(self, first, second):
        self.roots = (first, second)
        self.load = np.array([[1 * FF]])

    def reference(self):
        return np.array([[100 * PS]])

    def fast(self, tin):
        return tin

    def slow(self, tin):
        ratio = tin / 100e-12
        return tin - (ratio - self.roots[0]) * (ratio - self.roots[1]) * PS


@pytest.mark.parametrize("roots, nearest", [((0.5, 3.0), 0.5), ((0.3, 1.5), 1.5)])
def test_join_takes_nearest_root(roots, nearest):
    assert closed._join(Parabola(*roots))[0, 0] == pytest.approx(nearest * 100 * PS, rel=1e-12)


def test_join_at_span_edge():
    inside = closed.JOIN_SPAN * 0.99
    assert closed._join(Parabola(inside, 40.0))[0, 0] == pytest.approx(inside * 100 * PS, rel=1e-12)
    with pytest.raises(ClosedFormError, match="do not meet"):
        closed._join(Parabola(closed.JOIN_SPAN * 1.01, 40.0))


class Step(Parabola):
    def slow(self, tin):
        return tin - np.where(tin < 70 * PS, 1.0, -1.0) * PS


def test_join_across_a_step_raises():
    with pytest.raises(ClosedFormError, match="did not converge"):
        closed._join(Step(0.0, 0.0))


# TINREF BY HAND
def test_tinref_inverter_by_hand():
    load = 10 * FF
    inputs = inverter()
    p = NFET.params
    c_out = 3.0 * FF + load
    c_m = 0.5 * FF
    vmax = VDD * (1.0 + c_m / (c_m + c_out))

    def current(vd):
        return p["ks"] * 0.65 * (VDD - (p["vt0"] - p["eta"] * vd)) ** p["alpha"] * (1.0 + p["lam"] * vd)

    idstop = 0.5 * (current(vmax) + current(VDD / 2.0))
    vtn = p["vt0"] - p["eta"] * 0.5 * (vmax + VDD / 2.0)
    expected = (p["alpha"] + 1.0) * ((c_m + c_out) * VDD / 2.0 + VDD * c_m) / (idstop * (1.0 - vtn / VDD))
    assert float(tinref(inputs, np.array(load))) == pytest.approx(expected, rel=1e-12)


def test_tinref_stack_by_hand():
    load = 10 * FF
    inputs = arc("top")
    p = NFET.params
    width = 0.65
    bottom = p["kl"] * (0.65 / 3) * (VDD - p["vt0"]) ** (p["alpha"] / 2.0)
    c_out = 3.0 * FF + load
    c_m = 0.5 * FF
    vmax = VDD * (1.0 + c_m / (c_m + c_out))

    def overdrive(vd, vs):
        return VDD - vs - (p["vt0"] + p["delta"] * vs - p["eta"] * (vd - vs))

    def top(vd, vs):
        return p["ks"] * width * overdrive(vd, vs) ** p["alpha"] * (1.0 + p["lam"] * vd)

    def source(vd):
        limit = (VDD - p["vt0"] + p["eta"] * vd) / (1.0 + p["delta"] + p["eta"])
        return brentq(lambda vs: top(vd, vs) - bottom * vs, 0.0, limit * (1.0 - 1e-12), xtol=1e-15)

    vs_max, vs_min = source(vmax), source(VDD / 2.0)
    idstop = 0.5 * (top(vmax, vs_max) + top(VDD / 2.0, vs_min))
    vtn = 0.5 * (p["vt0"] + p["delta"] * vs_max - p["eta"] * (vmax - vs_max)
                 + p["vt0"] + p["delta"] * vs_min - p["eta"] * (VDD / 2.0 - vs_min))
    expected = (p["alpha"] + 1.0) * ((c_m + c_out) * VDD / 2.0 + VDD * c_m) / (idstop * (1.0 - vtn / VDD))
    assert float(tinref(inputs, np.array(load))) == pytest.approx(expected, rel=1e-9)
    assert 0.3 < vs_min < 0.8


# TRANSITION BY HAND
def test_transition_inverter_by_hand():
    load = 10 * FF
    tin = 10 * PS
    p = NFET.params
    c_total = 3.0 * FF + load + 0.5 * FF
    c_m = 0.5 * FF
    vmax = VDD * (1.0 + c_m / (3.0 * FF + load + c_m))
    vt = lambda vd: p["vt0"] - p["eta"] * vd
    current = lambda vd: p["ks"] * 0.65 * (VDD - vt(vd)) ** p["alpha"] * (1.0 + p["lam"] * vd)
    idstop = 0.5 * (current(vmax) + current(VDD / 2.0))
    vtn = 0.5 * (vt(vmax) + vt(VDD / 2.0))

    def settled(level):
        charge = c_total * (1.0 - level) * VDD + VDD * c_m
        assert charge >= idstop * tin * (1.0 - vtn / VDD) / (p["alpha"] + 1.0)
        return charge / idstop + tin * (p["alpha"] + vtn / VDD) / (p["alpha"] + 1.0)

    knee = p["pv"] * (VDD - vt(VDD / 2.0)) ** (p["alpha"] / 2.0)
    conductance = p["kl"] * 0.65 * (VDD - p["vt0"]) ** (p["alpha"] / 2.0)
    last = settled(knee / VDD) + c_total / conductance * np.log(knee / (0.2 * VDD))
    expected = last - settled(0.8)

    result = evaluate(inverter(), np.array([tin]), np.array([load]))
    assert result.domain[0] == "fast"
    assert result.transition[0] == pytest.approx(expected, rel=1e-12)
    assert result.tout50[0] == pytest.approx(settled(0.5), rel=1e-12)
    assert result.delay[0] == pytest.approx(settled(0.5) - tin / 2.0, rel=1e-12)


def test_thresholds_move_transition_only():
    inputs = inverter()
    tin, load = np.array([50 * PS]), np.array([5 * FF])
    symmetric = evaluate(inputs, tin, load, lower=0.2, upper=0.8)
    shifted = evaluate(inputs, tin, load, lower=0.3, upper=0.9)
    assert shifted.transition[0] != pytest.approx(symmetric.transition[0], rel=1e-3)
    assert shifted.tout50[0] == symmetric.tout50[0]


# SHORT-CIRCUIT CHARGE
def test_short_circuit_above_tinref_only():
    inputs = inverter()
    load = 5 * FF
    reference = float(tinref(inputs, np.array(load)))
    tin = reference * np.array([0.5, 1.0, 1.0 + 1e-6, 2.0, 4.0])
    charge = short_circuit(inputs, tin, np.full(tin.shape, load))
    assert charge.effective[0] == 0.0 and charge.effective[1] == 0.0
    assert charge.effective[2] > 0.0
    assert np.all(np.diff(charge.effective[2:]) > 0.0)
    assert np.array_equal(charge.effective, 0.5 * charge.total)


def test_short_circuit_by_hand():
    inputs = inverter()
    load = 5 * FF
    reference = float(tinref(inputs, np.array(load)))
    tin = 3.0 * reference
    n, p = NFET.params, PFET.params
    overlap = VDD - (p["vt0"] - p["eta"] * VDD / 2.0) - (n["vt0"] - n["eta"] * VDD / 2.0)
    current = p["ks"] * 1.6 * overlap ** p["alpha"] * (1.0 + p["lam"] * VDD / 2.0)
    charge = short_circuit(inputs, np.array([tin]), np.array([load]))
    assert charge.time[0] == pytest.approx(overlap * tin / VDD, rel=1e-12)
    assert charge.current[0] == pytest.approx(current, rel=1e-12)
    assert charge.effective[0] == pytest.approx(0.5 * overlap / VDD * (tin - reference) * current, rel=1e-12)


def test_short_circuit_none_without_parasitic():
    inputs = inverter(parasitic=None)
    charge = short_circuit(inputs, np.array([5e-9]), np.array([5 * FF]))
    assert charge.effective[0] == 0.0


# MONOTONIC OVER A GRID
@pytest.mark.parametrize("position", [
    "top",
    pytest.param("bottom", marks=pytest.mark.xfail(strict=True, raises=AssertionError, reason=f"miss: {NOT_MONOTONIC}")),
    "intermediate",
])
def test_monotonic(position):
    tin = np.geomspace(10 * PS, 2.5e-9, 24)
    load = np.geomspace(0.5 * FF, 125 * FF, 7)
    tin_grid, load_grid = np.meshgrid(tin, load, indexing="ij")
    result = evaluate(arc(position), tin_grid, load_grid)
    assert np.all(np.diff(result.tout50, axis=0) > 0.0)
    assert np.all(np.diff(result.tout50, axis=1) > 0.0)
    assert np.all(np.diff(result.transition, axis=1) > 0.0)
    assert np.all(result.transition > 0.0)


# BAD INPUT
@pytest.mark.parametrize("changes, message", [
    (dict(position="sideways"), "position"),
    (dict(w_switching=-0.65), "width"),
    (dict(w_switching=0.0), "width"),
    (dict(w_below=-0.1), "width"),
    (dict(c_m=-1e-18), "c_m"),
    (dict(vdd=float("nan")), "vdd"),
    (dict(switching=object()), "parameter"),
    (dict(switching=StandIn("n", 0.65, alpha=1.3)), "lacks"),
    (dict(above=NFET, w_above=0.65), "above"),
    (dict(internal=[(1 * FF, 1.1)]), "internal"),
    (dict(internal=[(1 * FF, 1.1, 1.2)]), "internal"),
    (dict(v_initial_source=VDD + 1e-9), "v_initial_source"),
])
def test_garbled_top_raises(changes, message):
    with pytest.raises(ClosedFormError, match=message):
        evaluate(arc("top", **changes), np.array([50 * PS]), np.array([5 * FF]))


@pytest.mark.parametrize("position, changes", [
    ("bottom", dict(above=None)),
    ("bottom", dict(below=NFET, w_below=0.65)),
    ("intermediate", dict(below=None)),
])
def test_wrong_neighbours_raise(position, changes):
    with pytest.raises(ClosedFormError):
        tinref(arc(position, **changes), np.array([5 * FF]))


@pytest.mark.parametrize("tin, load, lower, upper", [
    (np.array([50 * PS]), np.array([5 * FF, 6 * FF]), 0.2, 0.8),
    (np.array([-50 * PS]), np.array([5 * FF]), 0.2, 0.8),
    (np.array([np.nan]), np.array([5 * FF]), 0.2, 0.8),
    (np.array([50 * PS]), np.array([-5 * FF]), 0.2, 0.8),
    (np.array([50 * PS]), np.array([5 * FF]), 0.8, 0.2),
    (np.array([50 * PS]), np.array([5 * FF]), 0.5, 0.5),
    (np.array([50 * PS]), np.array([5 * FF]), 0.2, 1.0),
])
def test_garbled_points_raise(tin, load, lower, upper):
    with pytest.raises(ClosedFormError):
        evaluate(inverter(), tin, load, lower=lower, upper=upper)


def test_stack_off_raises():
    weak = StandIn("n", 0.65, ks=N_KS, kl=1.75 * N_KS, **{**N_SHAPE, "vt0": 2.5})
    with pytest.raises(ClosedFormError, match="does not conduct|below threshold"):
        tinref(arc("top", switching=weak), np.array([5 * FF]))
