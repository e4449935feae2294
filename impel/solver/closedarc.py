from dataclasses import dataclass

import numpy as np

from impel.solver import closed
from impel.solver.evaluate import NS, PF, Thresholds, full_swing_time
from impel.solver.offstack import solve_dc
from impel.solver.stack import MergedStack, series_width
from impel.solver.terminals import terminal_matrix


def _law(device):
    return device.device if isinstance(device, MergedStack) else device


def _group(arc, name):
    entry = arc.groups.get(name)
    if entry is None:
        return None, 0.0
    device, width, _ = entry
    return _law(device), width


def closed_inputs(arc, fit):
    """The closed forms' view of an arc, in the falling-output orientation of the paper."""
    mirror = arc.edge == "rise"
    vdd = arc.vdd

    def oriented(voltage):
        return vdd - voltage if mirror else voltage

    switching, w_switching = _group(arc, "conducting_switching")
    above, w_above = _group(arc, "conducting_above")
    below, w_below = _group(arc, "conducting_below")
    parasitic, _ = _group(arc, "parasitic_switching")
    widths = [arc.groups[name][1] for name in ("parasitic_above", "parasitic_switching", "parasitic_below") if name in arc.groups]
    w_parasitic = series_width(widths)

    # OUTPUT CAPACITANCE AND COUPLING
    circuit = arc.circuit
    output = circuit.nodes.index(circuit.output)
    start = arc.initial[None, :]
    mass, coupling = circuit.capacitance(start, np.array([arc.vin_start]), np.array([0.0]))
    c_out = float(mass[0, output, output])
    c_m = float(max(-coupling[0, output], 0.0))

    # NODES BETWEEN THE OUTPUT AND THE SWITCHING DRAIN
    internal = []
    conducting = arc.conducting
    if conducting.switching > 0:
        half = _half_swing(arc, fit)
        for index in range(conducting.switching):
            group = conducting.nodes[index]
            node = group[0]
            capacitance = sum(node_capacitance(arc, name) for name in group)
            internal.append((capacitance, oriented(arc.dc[node]), oriented(half[node])))

    # with no stack the top device's source is the rail and no node starts below Vdd
    source = vdd
    if len(conducting.elements) > 1:
        source = oriented(arc.dc[conducting.nodes[0][0]])
    return closed.ClosedInputs(vdd, arc.position, switching, w_switching, above, w_above, below, w_below,
                               parasitic, w_parasitic, c_out, c_m, internal, source)


def node_capacitance(arc, node):
    """Self capacitance of one node: the diagonal terminal entries of every transistor on it, at the start."""
    total = 0.0
    vin = np.array([arc.vin_start])
    state = arc.initial[None, :]
    circuit = arc.circuit
    for physical in circuit.physicals:
        names = (physical.drain, physical.gate, physical.source, physical.bulk)
        if node not in names:
            continue
        voltages = [circuit.voltage(name, state, vin) for name in names]
        matrix = terminal_matrix(physical.instance, *voltages)[0] * physical.scale
        total += sum(float(matrix[index, index]) for index, name in enumerate(names) if name == node)
    total += sum(wire.farads for wire in circuit.wires if node in (wire.node_a, wire.node_b))
    return total


def _half_swing(arc, fit):
    """Node voltages of the conducting path with the input fully switched and the output at half the supply."""
    circuit = arc.circuit
    fixed = dict(circuit.rails)
    fixed["in"] = arc.vin_end
    fixed[circuit.output] = arc.vdd / 2.0
    channels = [(element.device, element.width, element.drain, element.gate, element.source, element.bulk)
                for element in circuit.elements if element.name.startswith("conducting")]
    guess = {node: arc.vdd / 4.0 for node in circuit.nodes if node != circuit.output}
    nodes = solve_dc(channels, fixed, guess)
    result = dict(nodes)
    state = np.array([[result.get(node, fixed.get(node, 0.0)) for node in circuit.nodes]])
    for name in circuit.projections:
        result[name] = float(circuit.voltage(name, state, np.array([arc.vin_end]))[0])
    return result


def closed_points(arc, fit, header, slews_ns, loads_pf):
    """Closed-form delay and transition in ns at the given points."""
    input_edge = "rise" if arc.vin_end > arc.vin_start else "fall"
    thresholds = Thresholds.from_header(header, arc.edge)
    tin = full_swing_time(header, slews_ns, input_edge)
    loads = np.asarray(loads_pf, dtype=float) * PF
    inputs = closed_inputs(arc, fit)
    lower, upper = thresholds.lower, thresholds.upper
    if arc.edge == "rise":
        lower, upper = 1.0 - upper, 1.0 - lower
    result = closed.evaluate(inputs, tin, loads, lower, upper)
    return result.delay / NS, result.transition / thresholds.derate / NS, result


# REPORTED VALUES
@dataclass
class ClosedValue:
    delay: float | None  # ns
    transition: float | None  # ns
    domain: str
    message: str


def closed_values(arc, fit, header, slews, loads):
    """Closed-form values point by point where the vector call fails, with the reason for each gap."""
    slews = np.asarray(slews, dtype=float)
    loads = np.asarray(loads, dtype=float)
    try:
        delay, transition, result = closed_points(arc, fit, header, slews, loads)
        return [ClosedValue(float(delay[index]), float(transition[index]), str(result.domain[index]), "")
                for index in range(len(slews))]
    except closed.ClosedFormError:
        pass

    values = []
    for slew, load in zip(slews, loads):
        try:
            delay, transition, result = closed_points(arc, fit, header, np.array([slew]), np.array([load]))
            values.append(ClosedValue(float(delay[0]), float(transition[0]), str(result.domain[0]), ""))
        except closed.ClosedFormError as error:
            values.append(ClosedValue(None, None, "", str(error)))
    return values


def tinref_slew(arc, fit, header, input_edge, load):
    """Input slew in ns whose full swing is the closed forms' Tinref at one load (pF)."""
    tin = float(closed.tinref(closed_inputs(arc, fit), np.array([load * 1e-12]))[0])
    return tin / 1e-9 / header.full_swing_time(1.0, input_edge)
