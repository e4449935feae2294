import json
from pathlib import Path

import numpy as np
import pytest

from impel import kit as kits
from impel.cell.netlist import read_spice
from impel.cell.network import analyse
from impel.liberty.shipped import read_header
from impel.solver import integrated, stack
from impel.solver.capacitance import pin_capacitance
from impel.solver.circuit import Element, ReducedCircuit
from impel.solver.evaluate import integrated_points
from impel.solver.offstack import solve_dc
from impel.solver.reduce import _rails, build_arc, initial_state
from test_solver import Saturating

CASES = Path(__file__).parent / "cases"
REFERENCE = json.loads((CASES / "integrated_reference.json").read_text())
CORNER = "tt_025C_1v80"


def _cell(name):
    return analyse(read_spice(kits.kit("sky130A").spice, name))


def _allowed(value):
    """The most a table value may move against the reference evaluation: 0.2 ps or 0.2 %, whichever is larger."""
    return max(0.2e-3, 0.002 * abs(value))


# AGAINST THE REFERENCE EVALUATION
@pytest.mark.ngspice
@pytest.mark.parametrize("record", REFERENCE["points"], ids=lambda record: f"{record['pin']}-{record['edge']}-{record['position']}-{record['slew_ns']}")
def test_evaluation_holds_the_reference_at_every_position(fitted, record):
    cell = _cell(record["cell"])
    arc = build_arc(cell, fitted, record["pin"], cell.vectors(record["pin"])[0].side, record["edge"], 1.8)
    assert arc.position == record["position"]
    header = read_header(kits.kit("sky130A").liberty(CORNER))
    delay, transition = integrated_points(arc, header, [record["slew_ns"]], [record["load_pf"]])
    assert abs(delay[0] - record["delay_ns"]) <= _allowed(record["delay_ns"])
    assert abs(transition[0] - record["transition_ns"]) <= _allowed(record["transition_ns"])


def test_reference_covers_every_position():
    assert {record["position"] for record in REFERENCE["points"]} == {"top", "intermediate", "bottom"}
    assert {record["edge"] for record in REFERENCE["points"]} == {"rise", "fall"}


def test_allowance_takes_the_larger_figure():
    assert _allowed(0.05) == pytest.approx(0.2e-3)
    assert _allowed(0.5) == pytest.approx(1.0e-3)
    assert _allowed(-0.5) == pytest.approx(1.0e-3)


# BATCHED CIRCUIT EVALUATION
@pytest.mark.ngspice
@pytest.mark.parametrize("name", ["sky130_fd_sc_hd__inv_8", "sky130_fd_sc_hd__nand4_1"])
def test_batched_evaluation_equals_element_by_element(fitted, name):
    cell = _cell(name)
    rng = np.random.default_rng(3)
    for pin in cell.inputs:
        for edge in ("fall", "rise"):
            circuit = build_arc(cell, fitted, pin, cell.vectors(pin)[0].side, edge, 1.8).circuit
            assert set(circuit._plans()) == {"currents", "capacitance"}
            state = rng.uniform(-0.1, 1.9, (40, len(circuit.nodes)))
            vin = rng.uniform(0.0, 1.8, 40)
            load = rng.uniform(0.0, 1e-13, 40)
            batched = circuit.currents(state, vin)
            each = circuit.currents_each(state, vin)
            assert np.allclose(batched, each, rtol=1e-12, atol=1e-18)
            mass, coupling = circuit.capacitance(state, vin, load)
            mass_each, coupling_each = circuit.capacitance_each(state, vin, load)
            assert np.allclose(mass, mass_each, rtol=1e-12, atol=1e-24)
            assert np.allclose(coupling, coupling_each, rtol=1e-12, atol=1e-24)


# ACCEPTANCE RULE
def _inverter():
    element = Element(Saturating(), 1.0, "Y", "in", "VGND", "VNB")
    return ReducedCircuit(["Y"], {"VGND": 0.0, "VNB": 0.0}, [element], [], {}, "Y", "Y")


ARGUMENTS = (np.array([[1.8]]), np.array([100e-12]), np.array([5e-15]), 0.0, 1.8, [1.44, 0.9, 0.36], True)


@pytest.mark.parametrize("size, expected", [(1.01e-4, True), (0.99e-4, False), (-1.01e-4, True)])
def test_residual_just_past_the_limit_is_unsettled(size, expected):
    correction = np.array([[0.0, size]])
    assert bool(integrated.unsettled(correction)[0]) is expected


def test_default_rule_settles_without_halving():
    result = integrated.integrate(_inverter(), *ARGUMENTS)
    assert result.halvings == 0


def test_failed_step_is_halved(monkeypatch):
    reference = integrated.integrate(_inverter(), *ARGUMENTS).times[0, 1]
    monkeypatch.setattr(integrated, "NEWTON_ITERATIONS", 1)
    monkeypatch.setattr(integrated, "RESIDUAL_LIMIT", 1e-6)
    result = integrated.integrate(_inverter(), *ARGUMENTS)
    assert result.halvings > 0
    assert result.times[0, 1] == pytest.approx(reference, abs=0.05e-12)


def _never_settled(correction):
    return np.ones(len(correction), dtype=bool)


def test_step_failing_after_the_last_halving_is_an_error(monkeypatch):
    monkeypatch.setattr(integrated, "unsettled", _never_settled)
    with pytest.raises(integrated.StepError, match="after 8 halvings") as caught:
        integrated.integrate(_inverter(), *ARGUMENTS)
    assert caught.value.points.tolist() == [0]


@pytest.mark.ngspice
def test_error_names_the_point(fitted, monkeypatch):
    cell = _cell("sky130_fd_sc_hd__inv_8")
    arc = build_arc(cell, fitted, "A", {}, "fall", 1.8)
    header = read_header(kits.kit("sky130A").liberty(CORNER))
    monkeypatch.setattr(integrated, "unsettled", _never_settled)
    with pytest.raises(integrated.StepError, match=r"sky130_fd_sc_hd__inv_8 A fall: .* \(slew 0\.3 ns and load 0\.002 pF\)"):
        integrated_points(arc, header, [0.3], [0.002])


# SETUP SOLVES
@pytest.mark.ngspice
def test_stack_factor_matches_one_balance_by_hand(fitted):
    device = fitted.device("sky130_fd_pr__nfet_01v8", 0.65, 0.15)
    drains, bodies, table, junctions = stack.stack_factor(device, 3, 1.8)
    di, bi = 10, 2
    drain, body = drains[di], bodies[bi]
    channels = [(device, 1.0, a, "gate", b, "bulk") for a, b in (("top", "n0"), ("n0", "n1"), ("n1", "bottom"))]
    nodes = solve_dc(channels, {"top": body + drain, "bottom": body, "gate": 1.8, "bulk": 0.0},
                     {"n0": body + 2 * drain / 3, "n1": body + drain / 3})
    assert junctions[di, bi, 0] == pytest.approx((nodes["n0"] - body) / drain, abs=1e-7)
    assert junctions[di, bi, 1] == pytest.approx((nodes["n1"] - body) / drain, abs=1e-7)
    stacked = device.current(1.8 - body, nodes["n1"] - body, body, w=1.0)
    single = device.current(1.8 - body, drain, body, w=1.0) / 3
    assert table[di, bi] == pytest.approx(float(stacked / single), rel=1e-6)


@pytest.mark.ngspice
def test_continued_transfer_point_equals_a_fresh_solve(fitted):
    cell = _cell("sky130_fd_sc_hd__nand4_1")
    side = cell.vectors("B")[0].side
    rails = _rails(cell, 1.8)
    rails.update({name: 1.8 * value for name, value in side.items()})
    before = initial_state(cell, fitted, rails, "B", side, 0.85, 1.8)
    fresh = initial_state(cell, fitted, rails, "B", side, 0.90, 1.8)
    continued = initial_state(cell, fitted, rails, "B", side, 0.90, 1.8, before)
    assert all(abs(fresh[node] - continued[node]) < 1e-8 for node in fresh)
    rise, fall = pin_capacitance(cell, fitted, "B", side, 1.8)
    assert rise == fall and 1.0e-15 < rise < 4.0e-15


# NEGATIVE DIFFERENTIAL CONDUCTANCE
class Bumpy:
    """A channel whose current rises in a narrow band of Vds near 0.95 V, so it falls again above it."""

    polarity = "n"

    def current(self, vgs, vds, vsb, w=1.0):
        vgs = np.asarray(vgs, dtype=float)
        vds = np.asarray(vds, dtype=float)
        on = 0.05 * np.log1p(np.exp((vgs - 0.4) / 0.05))
        return 1e-4 * w * on * np.tanh(vds / 0.3) * (1.0 + 10.0 * np.exp(-((vds - 0.95) / 0.003) ** 2))


def test_falling_current_gives_no_spurious_root():
    from scipy.integrate import solve_ivp

    tin, load = 20e-12, 20e-15
    device = Bumpy()
    circuit = ReducedCircuit(["Y"], {"VGND": 0.0, "VNB": 0.0}, [Element(device, 1.0, "Y", "in", "VGND", "VNB")],
                             [], {}, "Y", "Y")
    result = integrated.integrate(circuit, np.array([[1.8]]), np.array([tin]), np.array([load]), 0.0, 1.8,
                                  [1.44, 0.9, 0.36], True)

    # a second simulation of the same node, by scipy's LSODA at a tight tolerance
    def rate(time, voltage):
        vin = 1.8 * min(max(time / tin, 0.0), 1.0)
        return [-float(device.current(vin, voltage[0], 0.0)) / load]

    def crossing(time, voltage):
        return voltage[0] - 0.9

    reference = solve_ivp(rate, (0.0, 1e-9), [1.8], method="LSODA", rtol=1e-10, atol=1e-12, events=crossing,
                          max_step=tin / 200)
    assert result.halvings > 0
    assert result.times[0, 1] == pytest.approx(reference.t_events[0][0], abs=0.5e-12)


def _always_folded(matrix):
    return np.zeros(len(matrix))


def test_stage_matrix_without_positive_determinant_after_the_last_halving_is_an_error(monkeypatch):
    monkeypatch.setattr(integrated.np.linalg, "det", _always_folded)
    with pytest.raises(integrated.StepError, match="no positive determinant, after 8 halvings"):
        integrated.integrate(_inverter(), *ARGUMENTS)


# NODES BEHIND PASS DEVICES
@pytest.mark.ngspice
def test_side_nodes_are_solved_with_their_pass_devices(fitted):
    cell = _cell("sky130_fd_sc_hd__o311ai_1")
    # with A1 off and A2, A3 on, a_138_297 hangs on Y through A2 and A3, and a_222_297 through A3
    arc = build_arc(cell, fitted, "C1", dict(A1=1, A2=0, A3=0, B1=1), "rise", 1.8)
    circuit = arc.circuit
    assert {"a_138_297", "a_222_297"} <= set(circuit.nodes)
    side = {element.name: element for element in circuit.elements if element.name.startswith("side_")}
    assert sorted((element.gate, element.width) for element in side.values()) == [("A2", 1.0), ("A3", 1.0)]
    assert arc.initial[circuit.nodes.index("a_138_297")] == pytest.approx(arc.dc["a_138_297"])


SIDE_DECK = """* a221oi_1 with A1 falling, B1 on and B2 off, so node a_204_47 hangs on Y behind B1
.lib "{models}" tt
.temp 25
.options method=trap reltol=1e-5 abstol=1e-13 vntol=1e-7 gmin=1e-18
{netlist}
Vdd vdd 0 1.8
VA1 a1 0 pwl(0 1.8 16.667p 0)
VA2 a2 0 1.8
VB1 b1 0 1.8
VB2 b2 0 0
VC1 c1 0 0
X1 a1 a2 b1 b2 c1 0 0 vdd vdd out sky130_fd_sc_hd__a221oi_1
Cload out 0 0.5f
.control
tran 0.05p 400p
meas tran side_half find v(x1.a_204_47#) when v(out)=0.9 rise=1
meas tran side_upper find v(x1.a_204_47#) when v(out)=1.44 rise=1
print side_half side_upper
.endc
.end
"""


@pytest.mark.ngspice
def test_side_node_against_an_ngspice_waveform(fitted):
    from impel import ngspice
    from impel.verify.transient import cell_netlist

    cell = _cell("sky130_fd_sc_hd__a221oi_1")
    arc = build_arc(cell, fitted, "A1", dict(A2=1, B1=1, B2=0, C1=0), "rise", 1.8)
    node = arc.circuit.nodes.index("a_204_47")
    result = integrated.integrate(arc.circuit, arc.initial[None, :], np.array([10e-12 / 0.6]), np.array([0.5e-15]),
                                  arc.vin_start, arc.vin_end, [0.36, 0.9, 1.44], False)
    model_half, model_upper = result.states[0, 1, node], result.states[0, 2, node]

    deck = SIDE_DECK.format(models=kits.kit("sky130A").models, netlist=cell_netlist("sky130_fd_sc_hd__a221oi_1").text)
    measured = ngspice.run(deck, "side-node-a221oi_1", expect=("side_half", "side_upper")).values
    # read off the waveform: the node lags Y at the 50 % crossing and stops near a threshold below
    # the rail, where a node that swung with Y would stand at 1.44 V at the 80 % crossing
    assert 0.6 < measured["side_half"] < 0.9 and 0.8 < measured["side_upper"] < 1.2
    assert model_half == pytest.approx(measured["side_half"], abs=0.08)
    assert model_upper == pytest.approx(measured["side_upper"], abs=0.08)



# BOTTOM AND INTERMEDIATE POSITIONS
RAMP_DECK = """* {cell} with {pin} ramping in {slew} ps and every other input held
.lib "{models}" tt
.temp 25
.options method=trap reltol=1e-5 abstol=1e-13 vntol=1e-7 gmin=1e-18
{netlist}
Vdd vdd 0 1.8
{sources}
X1 {ports} 0 0 vdd vdd out {cell}
Cload out 0 0.5f
.control
tran {step}p {stop}p 0 {step}p
meas tran tin when v({ramp})=0.9 {input_edge}=1
meas tran tout when v(out)=0.9 {output_edge}=1
meas tran node find v(x1.{node}#) when v(out)={level} {output_edge}=1
print tin tout node
.endc
.end
"""


def _ramp(cell_name, pin, side, input_edge, slew_ps, node, level):
    """ngspice delay in s and one internal node's voltage at an output level, for one ramp into 0.5 fF."""
    from impel import ngspice
    from impel.verify.transient import cell_netlist

    tin = slew_ps / 0.6
    start, end = (0.0, 1.8) if input_edge == "rise" else (1.8, 0.0)
    sources = [f"V{name} {name.lower()} 0 {1.8 * value}" for name, value in side.items()]
    sources.append(f"V{pin} {pin.lower()} 0 pwl(0 {start} {tin:.4f}p {end})")
    deck = RAMP_DECK.format(cell=cell_name, pin=pin, slew=slew_ps, models=kits.kit("sky130A").models,
                            netlist=cell_netlist(cell_name).text, sources="\n".join(sources),
                            ports=" ".join(name.lower() for name in _cell(cell_name).inputs), step=tin / 400,
                            stop=tin + 1000, ramp=pin.lower(), node=node, level=level, input_edge=input_edge,
                            output_edge="fall" if input_edge == "rise" else "rise")
    values = ngspice.run(deck, f"ramp-{cell_name.removeprefix('sky130_fd_sc_hd__')}-{pin}-{slew_ps}",
                         expect=("tin", "tout", "node")).values
    return values["tout"] - values["tin"], values["node"]


def _model(arc, slew_ps, node, level):
    """Delay in s at the output's 50 % crossing, and one node's voltage where the output passes level."""
    tin = slew_ps * 1e-12 / 0.6
    result = integrated.integrate(arc.circuit, arc.initial[None, :], np.array([tin]), np.array([0.5e-15]),
                                  arc.vin_start, arc.vin_end, [level, 0.9], arc.edge == "fall")
    return result.times[0, 1] - tin / 2, result.states[0, 0, arc.circuit.nodes.index(node)]


@pytest.mark.ngspice
def test_merged_groups_keep_the_device_nearest_the_output_apart(fitted):
    cell = _cell("sky130_fd_sc_hd__nand4_1")
    arc = build_arc(cell, fitted, "D", dict(A=1, B=1, C=1), "fall", 1.8)
    elements = {element.name: element for element in arc.circuit.elements}
    top, rest = elements["conducting_above_top"], elements["conducting_above_rest"]
    assert (top.drain, top.source, top.width) == ("Y", "a_277_47", 0.65)
    # B and C stay one element of equation 10 width with their stack factor
    assert (rest.drain, rest.source, rest.width) == ("a_277_47", "a_109_47", pytest.approx(0.325))
    assert isinstance(rest.device, stack.MergedStack) and rest.device.count == 2
    assert "a_193_47" in arc.circuit.projections and "a_193_47" not in arc.circuit.nodes
    assert arc.groups["conducting_above"][1] == pytest.approx(0.65 / 3)  # the closed forms' view

    # below the switch: with A switching, B is solved apart and C and D stay merged
    arc = build_arc(cell, fitted, "A", dict(B=1, C=1, D=1), "fall", 1.8)
    elements = {element.name: element for element in arc.circuit.elements}
    assert elements["conducting_below_top"].source == "a_193_47"
    assert "a_193_47" in arc.circuit.nodes and isinstance(elements["conducting_below_rest"].device, stack.MergedStack)


@pytest.mark.ngspice
@pytest.mark.parametrize("slew_ps", [10.0, 1500.0])
def test_bottom_of_nand4_1_against_ngspice_at_the_smallest_load(fitted, slew_ps):
    side = dict(A=1, B=1, C=1)
    arc = build_arc(_cell("sky130_fd_sc_hd__nand4_1"), fitted, "D", side, "fall", 1.8)
    assert arc.position == "bottom" and "a_277_47" in arc.circuit.nodes
    delay, source = _model(arc, slew_ps, "a_277_47", 1.71)
    measured, measured_source = _ramp("sky130_fd_sc_hd__nand4_1", "D", side, "rise", slew_ps, "a_277_47", 1.71)
    # read off the waveform: when the output leaves 95 % the top device's source has fallen from
    # about 1.5 V to 0.56 V at 10 ps and to 0.86 V at 1.5 ns, and the model's solved node follows it
    assert abs(delay - measured) <= max(0.10 * measured, 2e-12)
    assert source == pytest.approx(measured_source, abs=0.03)


@pytest.mark.ngspice
def test_intermediate_arc_of_a2111oi_2_against_an_ngspice_waveform(fitted):
    side = dict(A1=0, A2=0, C1=0, D1=0)
    arc = build_arc(_cell("sky130_fd_sc_hd__a2111oi_2"), fitted, "B1", side, "rise", 1.8)
    assert arc.position == "intermediate"
    delay, source = _model(arc, 10.0, "a_115_297", 0.9)
    measured, measured_source = _ramp("sky130_fd_sc_hd__a2111oi_2", "B1", side, "fall", 10.0, "a_115_297", 0.9)
    # read off the waveform: D1's source starts near 0.29 V and stands at 1.36 V at the output's 50 % crossing
    assert abs(delay - measured) <= max(0.10 * measured, 2e-12)
    assert source == pytest.approx(measured_source, abs=0.03)
