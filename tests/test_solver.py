import numpy as np
import pytest

from impel.solver import integrated, stack
from impel.solver.circuit import Element, ReducedCircuit, SolverError
from impel.solver.offstack import solve_dc


class Resistive:
    """A channel that conducts G * Vds whatever its gate, so the output decays as an RC."""

    polarity = "n"

    def __init__(self, conductance):
        self.conductance = conductance

    def current(self, vgs, vds, vsb, w=None):
        return self.conductance * (1.0 if w is None else w) * np.asarray(vds, dtype=float)


class Saturating:
    """Velocity-saturated toy law: linear below 0.3 V of Vds, nearly flat above, with a smooth turn-on."""

    polarity = "n"

    def current(self, vgs, vds, vsb, w=1.0):
        vds = np.asarray(vds, dtype=float)
        overdrive = 0.05 * np.log1p(np.exp((np.asarray(vgs, dtype=float) - 0.4) / 0.05))
        return 1e-4 * w * overdrive * np.tanh(vds / 0.3) * (1.0 + 0.05 * vds)


def _rc(conductance=1e-4):
    return ReducedCircuit(["Y"], {"VGND": 0.0, "VNB": 0.0}, [Element(Resistive(conductance), 1.0, "Y", "in", "VGND", "VNB")],
                          [], {}, "Y", "Y")


# INTEGRATED BALANCE AGAINST A HAND CALCULATION
def test_rc_discharge_matches_hand_calculation():
    load = 100e-15
    resistance = 1.0 / 1e-4
    tin = np.array([10e-12])
    result = integrated.integrate(_rc(), np.array([[1.8]]), tin, np.array([load]), 0.0, 1.8, [1.44, 0.9, 0.36], True)
    upper, middle, lower = result.times[0]
    assert middle == pytest.approx(resistance * load * np.log(2.0), rel=1e-3)
    assert lower - upper == pytest.approx(resistance * load * np.log(4.0), rel=1e-3)


def test_integration_runs_out_of_steps():
    with pytest.raises(SolverError, match="did not pass every level"):
        integrated.integrate(_rc(1e-9), np.array([[1.8]]), np.array([10e-12]), np.array([100e-15]), 0.0, 1.8,
                             [1.44, 0.9, 0.36], True, max_steps=50)


# MERGING
def test_series_and_parallel_widths():
    assert stack.series_width([0.65, 0.65, 0.65]) == pytest.approx(0.65 / 3)
    assert stack.series_width([1.0, 0.5]) == pytest.approx(1.0 / 3.0)
    assert stack.series_width([1.0, 0.0]) == 0.0
    assert stack.parallel_width([0.65, 1.3]) == pytest.approx(1.95)


def test_stack_factor_gives_the_chain_current():
    device = Saturating()
    merged = stack.MergedStack(device, 3, 1.8)
    drain = float(merged.drain_axis[12])
    fixed = {"top": drain, "bottom": 0.0, "gate": 1.8, "bulk": 0.0}
    channels = [(device, 1.0, a, "gate", b, "bulk") for a, b in (("top", "n0"), ("n0", "n1"), ("n1", "bottom"))]
    nodes = solve_dc(channels, fixed, {"n0": drain * 2 / 3, "n1": drain / 3})
    chain = float(device.current(1.8, nodes["n1"], 0.0, w=1.0))
    assert float(merged.current(1.8, drain, 0.0, w=1.0 / 3.0)) == pytest.approx(chain, rel=1e-6)
    assert merged.factor(np.array(drain), np.array(0.0)) > 1.2


def test_stack_factor_interpolation_off_grid():
    merged = object.__new__(stack.MergedStack)
    merged.drain_axis = np.array([0.0, 0.9, 1.8])
    merged.body_axis = np.array([0.0, 0.6, 1.2])
    merged.table = np.array([[1.0, 2.0, 3.0], [4.0, 5.5, 7.0], [8.0, 9.5, 12.0]])
    # last interval of both axes: drain 1.35, body 0.9 -> halfway in each
    expected = 0.25 * (5.5 + 7.0 + 9.5 + 12.0)
    assert float(merged.factor(np.array(1.35), np.array(0.9))) == pytest.approx(expected)
    # first interval, off the middle: drain 0.3, body 0.15
    expected = (2 / 3) * (0.75 * 1.0 + 0.25 * 2.0) + (1 / 3) * (0.75 * 4.0 + 0.25 * 5.5)
    assert float(merged.factor(np.array(0.3), np.array(0.15))) == pytest.approx(expected)


def test_single_device_has_no_factor():
    merged = stack.MergedStack(Saturating(), 1, 1.8)
    assert np.all(merged.table == 1.0)


# CURRENT BALANCE
def test_balance_of_two_equal_resistors_is_the_midpoint():
    device = Resistive(1e-4)
    channels = [(device, 1.0, "top", "gate", "middle", "bulk"), (device, 1.0, "middle", "gate", "bottom", "bulk")]
    nodes = solve_dc(channels, {"top": 1.8, "bottom": 0.0, "gate": 1.8, "bulk": 0.0}, {"middle": 0.2})
    assert nodes["middle"] == pytest.approx(0.9, abs=1e-6)


def test_balance_without_a_starting_voltage_fails():
    device = Resistive(1e-4)
    with pytest.raises(SolverError, match="no starting voltage"):
        solve_dc([(device, 1.0, "top", "gate", "middle", "bulk")], {"top": 1.8, "gate": 1.8, "bulk": 0.0}, {})


# JUNCTIONS OF A MERGED STACK
@pytest.mark.parametrize("top, bottom", [(1.44, 0.65), (1.80, 0.0)])
def test_junctions_follow_the_current_balance(top, bottom):
    from impel.solver.circuit import Junction

    device = Saturating()
    merged = stack.MergedStack(device, 3, 1.8)
    fixed = {"top": top, "bottom": bottom, "gate": 1.8, "bulk": 0.0}
    channels = [(device, 1.0, a, "gate", b, "bulk") for a, b in (("top", "n0"), ("n0", "n1"), ("n1", "bottom"))]
    nodes = solve_dc(channels, fixed, {"n0": (2 * top + bottom) / 3, "n1": (top + 2 * bottom) / 3})
    for index, name in enumerate(("n0", "n1")):
        placed = Junction(merged, index, "Y", "a", 0.0).value(np.array([top]), np.array([bottom]))[0]
        assert placed == pytest.approx(nodes[name], abs=0.01)


# STEP RULE
def _stacked():
    device = Saturating()
    elements = [Element(device, 1.0, "Y", "VPWR", "a", "VNB"), Element(device, 1.0, "a", "in", "VGND", "VNB")]
    circuit = ReducedCircuit(["Y", "a"], {"VPWR": 1.8, "VGND": 0.0, "VNB": 0.0}, elements, [], {}, "Y", "Y")
    return circuit


class Fixed:
    """A constant capacitance on each terminal to the bulk."""

    polarity = "n"

    def matrix(self, vgs, vds, vsb):
        shape = np.shape(vgs)
        matrix = np.zeros(shape + (4, 4))
        for terminal in (0, 2):
            matrix[..., terminal, terminal] += 1e-15
            matrix[..., terminal, 3] -= 1e-15
            matrix[..., 3, terminal] -= 1e-15
            matrix[..., 3, 3] += 1e-15
        return matrix


def test_halving_the_step_moves_the_delay_little(monkeypatch):
    from impel.solver.circuit import Physical

    circuit = _stacked()
    circuit.physicals = [Physical(Fixed(), "a", "in", "VGND", "VNB")]
    tin = np.array([2.5e-9])
    arguments = (np.array([[1.8, 1.2]]), tin, np.array([0.5e-15]), 0.0, 1.8, [1.44, 0.9, 0.36], True)
    coarse = integrated.integrate(circuit, *arguments).times[0, 1]
    monkeypatch.setattr(integrated, "STEP_VOLTAGE", integrated.STEP_VOLTAGE / 2)
    monkeypatch.setattr(integrated, "RAMP_STEPS", integrated.RAMP_STEPS * 2)
    fine = integrated.integrate(circuit, *arguments).times[0, 1]
    assert abs(fine - coarse) < 0.1e-12
