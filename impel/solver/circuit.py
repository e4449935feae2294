from dataclasses import dataclass, field

import numpy as np

from impel.device import laws
from impel.device.model import Device
from impel.solver.terminals import SWAP, channel_current, instance_polarity, oriented, terminal_matrix

INPUT = "in"
PROBE = 1e-4  # V, step for the slopes of a junction's placement


class SolverError(Exception):
    pass


@dataclass
class Element:
    """A channel between two nodes; merged stacks are one element of equivalent width."""

    device: object
    width: float
    drain: str
    gate: str
    source: str
    bulk: str
    name: str = ""


@dataclass
class Physical:
    """A real transistor whose capacitances load the reduced nodes."""

    instance: object
    drain: str
    gate: str
    source: str
    bulk: str
    scale: float = 1.0
    name: str = ""


@dataclass
class Wire:
    """A linear capacitor of the extracted wiring between two nodes."""

    node_a: str
    node_b: str
    farads: float


@dataclass
class Projection:
    """A node voltage as constant + sum of weights times reduced nodes + weight times the input."""

    constant: float = 0.0
    weights: dict = field(default_factory=dict)
    input: float = 0.0


@dataclass
class Junction:
    """A node inside a merged stack, placed by the stack's own current balance between the stack's ends."""

    stack: object  # MergedStack
    index: int  # counted from the top
    top: str
    bottom: str
    body: float  # V, the bulk rail of the stack

    def value(self, top, bottom):
        span = top - bottom
        return bottom + span * self.stack.junction(self.index, np.abs(span), np.abs(bottom - self.body))


@dataclass
class ReducedCircuit:
    nodes: list
    rails: dict
    elements: list
    physicals: list
    projections: dict
    load_node: str
    output: str
    wires: list = field(default_factory=list)

    # NODE VOLTAGES
    def voltage(self, name, state, vin):
        if name == INPUT:
            return vin
        if name in self.rails:
            return np.full_like(vin, self.rails[name])
        if name in self.projections:
            projection = self.projections[name]
            if isinstance(projection, Junction):
                return projection.value(self.voltage(projection.top, state, vin), self.voltage(projection.bottom, state, vin))
            value = projection.constant + projection.input * vin
            for node, weight in projection.weights.items():
                value = value + weight * state[:, self.nodes.index(node)]
            return value
        return state[:, self.nodes.index(name)]

    def _coefficients(self, name):
        count = len(self.nodes)
        vector = np.zeros(count)
        if name == INPUT:
            return vector, 1.0
        if name in self.rails:
            return vector, 0.0
        if name in self.projections:
            projection = self.projections[name]
            if isinstance(projection, Junction):
                raise SolverError(f"junction {name} has no fixed weights; its slopes depend on the state")
            for node, weight in projection.weights.items():
                vector[self.nodes.index(node)] += weight
            return vector, projection.input
        vector[self.nodes.index(name)] = 1.0
        return vector, 0.0

    # CURRENTS INTO THE REDUCED NODES
    def currents(self, state, vin, elements=None):
        if elements is None:
            plan = self._plans().get("currents")
            if plan is not None:
                return plan.currents(self, state, vin)
        return self.currents_each(state, vin, elements)

    def currents_each(self, state, vin, elements=None):
        """Currents element by element, for any device object with a current method."""
        total = np.zeros_like(state)
        for element in self.elements if elements is None else elements:
            vd = self.voltage(element.drain, state, vin)
            vg = self.voltage(element.gate, state, vin)
            vs = self.voltage(element.source, state, vin)
            vb = self.voltage(element.bulk, state, vin)
            flow = channel_current(element.device, element.width, vd, vg, vs, vb)
            if element.drain in self.nodes:
                total[:, self.nodes.index(element.drain)] -= flow
            if element.source in self.nodes:
                total[:, self.nodes.index(element.source)] += flow
        return total

    # CAPACITANCE MATRIX
    def _terminal_weights(self):
        if getattr(self, "_weights", None) is None:
            self._weights = []
            for physical in self.physicals:
                names = (physical.drain, physical.gate, physical.source, physical.bulk)
                moving = any(isinstance(self.projections.get(name), Junction) for name in names)
                weights = inputs = None
                if not moving:
                    weights = np.array([self._coefficients(name)[0] for name in names])
                    inputs = np.array([self._coefficients(name)[1] for name in names])
                self._weights.append((names, weights, inputs))
        return self._weights

    def _moving_weights(self, names, state, vin, placements=None):
        """Per-point weights of terminals, with a junction's weights as the slopes of its placement."""
        points, count = state.shape
        weights = np.zeros((points, len(names), count))
        inputs = np.zeros((points, len(names)))
        placements = _Placements() if placements is None else placements
        for row, name in enumerate(names):
            projection = self.projections.get(name)
            if not isinstance(projection, Junction):
                vector, input_weight = self._coefficients(name)
                weights[:, row, :] = vector
                inputs[:, row] = input_weight
                continue
            if name not in placements.junctions:
                placements.junctions[name] = self._placement(projection, state, vin, placements.stacks)
            for end, slope in zip((projection.top, projection.bottom), placements.junctions[name][1:]):
                vector, input_weight = self._coefficients(end)
                weights[:, row, :] += slope[:, None] * vector[None, :]
                inputs[:, row] += slope * input_weight
        return weights, inputs

    def _placement(self, projection, state, vin, lookups=None):
        """A junction's voltage and its slopes against the voltages of the stack's two ends.

        The slopes are differences over PROBE. Every junction of a stack is read in one lookup,
        which is kept in lookups for the stack's other junctions.
        """
        top = self.voltage(projection.top, state, vin)
        bottom = self.voltage(projection.bottom, state, vin)
        span = top - bottom
        key = (id(projection.stack), projection.top, projection.bottom)
        if lookups is None or key not in lookups:
            spans = np.concatenate([span, span + PROBE, span - PROBE])
            bodies = np.concatenate([bottom, bottom, bottom + PROBE]) - projection.body
            fractions = projection.stack.every_junction(np.abs(spans), np.abs(bodies))
            if lookups is None:
                lookups = {}
            lookups[key] = fractions
        base, raised, lowered = np.split(lookups[key][:, projection.index], 3)
        value = bottom + span * base
        upper = (bottom + (span + PROBE) * raised - value) / PROBE
        lower = (bottom + PROBE + (span - PROBE) * lowered - value) / PROBE
        return value, upper, lower

    def capacitance(self, state, vin, load):
        """Mass matrix and input coupling of the reduced nodes, projected from every transistor's terminals."""
        plan = self._plans().get("capacitance")
        if plan is None:
            return self.capacitance_each(state, vin, load)
        matrix, coupling = plan.capacitance(self, state, vin)
        return self._add_wires_and_load(matrix, coupling, state, vin, load)

    def capacitance_each(self, state, vin, load):
        points, count = state.shape
        matrix = np.zeros((points, count, count))
        coupling = np.zeros((points, count))
        for physical, (names, weights, inputs) in zip(self.physicals, self._terminal_weights()):
            voltages = [self.voltage(name, state, vin) for name in names]
            terminals = terminal_matrix(physical.instance, *voltages) * physical.scale
            if weights is None:
                moving, moving_inputs = self._moving_weights(names, state, vin)
                matrix += np.swapaxes(moving, 1, 2) @ terminals @ moving
                coupling += (np.swapaxes(moving, 1, 2) @ (terminals @ moving_inputs[..., None]))[..., 0]
                continue
            matrix += weights.T @ terminals @ weights
            coupling += (weights.T @ (terminals @ inputs)[..., None])[..., 0]
        return self._add_wires_and_load(matrix, coupling, state, vin, load)

    def _add_wires_and_load(self, matrix, coupling, state, vin, load):
        if self.wires:
            wire_matrix, wire_coupling = self.wire_capacitance(state, vin)
            matrix += wire_matrix
            coupling += wire_coupling
        load_weights, _ = self._coefficients(self.load_node)
        matrix += load[:, None, None] * np.outer(load_weights, load_weights)[None, :, :]
        return matrix, coupling

    # WIRING
    def _wire_constants(self):
        """Summed matrix and coupling of the wires between fixed-weight nodes, and the wires on junctions."""
        if getattr(self, "_wire_cache", None) is None:
            count = len(self.nodes)
            matrix = np.zeros((count, count))
            coupling = np.zeros(count)
            moving = []
            for wire in self.wires:
                if any(isinstance(self.projections.get(name), Junction) for name in (wire.node_a, wire.node_b)):
                    moving.append(wire)
                    continue
                weights_a, input_a = self._coefficients(wire.node_a)
                weights_b, input_b = self._coefficients(wire.node_b)
                difference = weights_a - weights_b
                matrix += wire.farads * np.outer(difference, difference)
                coupling += wire.farads * difference * (input_a - input_b)
            self._wire_cache = (matrix, coupling, moving)
        return self._wire_cache

    def wire_capacitance(self, state, vin):
        """Mass matrix and input coupling of the wiring capacitors alone."""
        matrix, coupling, moving = self._wire_constants()
        points = state.shape[0]
        matrix = np.repeat(matrix[None, :, :], points, axis=0)
        coupling = np.repeat(coupling[None, :], points, axis=0)
        placements = _Placements()
        for wire in moving:
            weights, inputs = self._moving_weights((wire.node_a, wire.node_b), state, vin, placements)
            difference = weights[:, 0, :] - weights[:, 1, :]
            input_difference = inputs[:, 0] - inputs[:, 1]
            matrix += wire.farads * difference[:, :, None] * difference[:, None, :]
            coupling += wire.farads * difference * input_difference[:, None]
        return matrix, coupling

    # BATCHED EVALUATION
    def _plans(self):
        if getattr(self, "_plan_cache", None) is None:
            self._plan_cache = {}
            if self.elements and all(isinstance(_base(element.device), Device) for element in self.elements):
                self._plan_cache["currents"] = _CurrentPlan(self)
            if self.physicals and _shared_axes([physical.instance for physical in self.physicals]):
                self._plan_cache["capacitance"] = _CapacitancePlan(self)
        return self._plan_cache

    def _linear_map(self, names):
        """Constant, state weights and input weight of every named node, and the junctions among them."""
        constant = np.zeros(len(names))
        weights = np.zeros((len(names), len(self.nodes)))
        inputs = np.zeros(len(names))
        junctions = []
        for row, name in enumerate(names):
            if isinstance(self.projections.get(name), Junction):
                junctions.append((row, self.projections[name]))
                continue
            weights[row], inputs[row] = self._coefficients(name)
            if name in self.rails:
                constant[row] = self.rails[name]
            elif name in self.projections:
                constant[row] = self.projections[name].constant
        return constant, weights, inputs, junctions

    def _junction_names(self):
        if getattr(self, "_names_of_junctions", None) is None:
            self._names_of_junctions = {id(projection): name for name, projection in self.projections.items()
                                        if isinstance(projection, Junction)}
        return self._names_of_junctions

    def _terminal_voltages(self, mapping, state, vin, placements=None):
        constant, weights, inputs, junctions = mapping
        voltages = constant[:, None] + weights @ state.T + inputs[:, None] * vin[None, :]
        values = {}
        for row, junction in junctions:
            if id(junction) not in values:
                if placements is not None:
                    name = self._junction_names()[id(junction)]
                    if name not in placements.junctions:
                        placements.junctions[name] = self._placement(junction, state, vin, placements.stacks)
                    values[id(junction)] = placements.junctions[name][0]
                else:
                    values[id(junction)] = junction.value(self.voltage(junction.top, state, vin),
                                                          self.voltage(junction.bottom, state, vin))
            voltages[row] = values[id(junction)]
        return voltages


class _Placements:
    """Junction voltages and slopes at one state, by junction name, with each stack read once."""

    def __init__(self):
        self.junctions = {}
        self.stacks = {}


def _base(device):
    """The device law under a merged stack, which carries its stack factor on top of it."""
    return device.device if hasattr(device, "factor") else device


def _shared_axes(instances):
    tables = [getattr(instance, "terminal_matrix", None) for instance in instances]
    tables += [getattr(instance, "reverse_matrix", None) or getattr(instance, "terminal_matrix", None) for instance in instances]
    if any(table is None for table in tables):
        return False
    first = tables[0]
    return all(np.array_equal(table.vgs, first.vgs) and np.array_equal(table.vds, first.vds)
               and np.array_equal(table.vsb, first.vsb) for table in tables)


class _CurrentPlan:
    """Every element of a circuit in one call of the joined law, with per-row device parameters."""

    def __init__(self, circuit):
        elements = circuit.elements
        devices = [_base(element.device) for element in elements]
        self.ut = devices[0].ut
        if any(device.ut != self.ut for device in devices):
            raise SolverError("the devices of one circuit were fitted at different temperatures")
        self.params = {name: np.array([[device.params[name]] for device in devices]) for name in devices[0].params}
        self.sign = np.array([[1.0 if device.polarity == "n" else -1.0] for device in devices])
        self.widths = np.array([[element.width] for element in elements])
        self.stacks = [(row, element.device) for row, element in enumerate(elements) if element.device is not devices[row]]
        names = [name for element in elements for name in (element.drain, element.gate, element.source, element.bulk)]
        self.mapping = circuit._linear_map(names)
        self.incidence = np.zeros((len(elements), len(circuit.nodes)))
        for row, element in enumerate(elements):
            if element.drain in circuit.nodes:
                self.incidence[row, circuit.nodes.index(element.drain)] -= 1.0
            if element.source in circuit.nodes:
                self.incidence[row, circuit.nodes.index(element.source)] += 1.0

    def currents(self, circuit, state, vin):
        voltages = circuit._terminal_voltages(self.mapping, state, vin)
        vd, vg, vs, vb = np.moveaxis(voltages.reshape(len(self.widths), 4, -1), 1, 0)
        forward, vgs, vds, vsb = oriented(self.sign, vd, vg, vs, vb)
        with np.errstate(divide="ignore", invalid="ignore"):
            magnitude = np.exp(laws.log_joined(self.params, vgs, vds, vsb, self.widths, self.ut))
        for row, stack in self.stacks:
            magnitude[row] *= stack.factor(vds[row], vsb[row])
        flow = np.where(forward, self.sign * magnitude, -self.sign * magnitude)
        return flow.T @ self.incidence


class _CapacitancePlan:
    """Terminal matrices of every transistor from one gather in a table stacked over the instance signatures."""

    def __init__(self, circuit):
        physicals = circuit.physicals
        tables = []

        def row_of(table):
            if not any(table is known for known in tables):
                tables.append(table)
            return next(index for index, known in enumerate(tables) if known is table)

        self.rows = []
        self.reverse_rows = []
        for physical in physicals:
            forward = physical.instance.terminal_matrix
            self.rows.append(row_of(forward))
            self.reverse_rows.append(row_of(getattr(physical.instance, "reverse_matrix", None) or forward))
        first = tables[0]
        self.axes = (first.vgs, first.vds, first.vsb)
        shape = first.values.shape[:3]
        self.strides = (shape[1] * shape[2], shape[2], 1)
        self.block = int(np.prod(shape))
        self.values = np.concatenate([table.values.reshape(-1, 16) for table in tables])
        self.offsets = np.array([g * self.strides[0] + d * self.strides[1] + b
                                 for g in (0, 1) for d in (0, 1) for b in (0, 1)])
        self.rows = np.array(self.rows)[:, None]
        self.reverse_rows = np.array(self.reverse_rows)[:, None]
        self.sign = np.array([[1.0 if instance_polarity(physical.instance) == "n" else -1.0] for physical in physicals])
        self.scale = np.array([physical.scale for physical in physicals])[:, None, None, None]
        names = [name for physical in physicals for name in (physical.drain, physical.gate, physical.source, physical.bulk)]
        self.mapping = circuit._linear_map(names)
        self.moving = [index for index, physical in enumerate(physicals)
                       if any(isinstance(circuit.projections.get(name), Junction)
                              for name in (physical.drain, physical.gate, physical.source, physical.bulk))]
        self.fixed = [index for index in range(len(physicals)) if index not in self.moving]
        _, weights, inputs, _ = self.mapping
        self.weights = weights.reshape(len(physicals), 4, -1)[self.fixed]
        self.inputs = inputs.reshape(len(physicals), 4)[self.fixed]
        self.transposed = np.swapaxes(self.weights, 1, 2)

    def matrices(self, circuit, state, vin, placements=None):
        voltages = circuit._terminal_voltages(self.mapping, state, vin, placements)
        vd, vg, vs, vb = np.moveaxis(voltages.reshape(len(self.sign), 4, -1), 1, 0)
        forward, vgs, vds, vsb = oriented(self.sign, vd, vg, vs, vb)

        # trilinear, held at the edges of the grid; a device conducting backwards reads its exchanged twin's table
        base = np.where(forward, self.rows, self.reverse_rows) * self.block
        fractions = []
        for axis, value, stride in zip(self.axes, (vgs, vds, vsb), self.strides):
            clipped = np.minimum(np.maximum(value, axis[0]), axis[-1])
            index = np.minimum(np.maximum(np.searchsorted(axis, clipped) - 1, 0), len(axis) - 2)
            fractions.append((clipped - axis[index]) / (axis[index + 1] - axis[index]))
            base = base + index * stride
        gate, drain, body = fractions
        corners = []
        for g_weight in (1.0 - gate, gate):
            for d_weight in (1.0 - drain, drain):
                for b_weight in (1.0 - body, body):
                    corners.append(g_weight * d_weight * b_weight)
        gathered = self.values[base[..., None] + self.offsets]
        matrix = (np.stack(corners, axis=-1)[..., None, :] @ gathered)[..., 0, :].reshape(vgs.shape + (4, 4))
        exchanged = matrix[..., SWAP, :][..., :, SWAP]
        return np.where(forward[..., None, None], matrix, exchanged) * self.scale

    def capacitance(self, circuit, state, vin):
        placements = _Placements()
        terminals = self.matrices(circuit, state, vin, placements)
        fixed = terminals[self.fixed]
        projected = fixed @ self.weights[:, None, :, :]
        matrix = (self.transposed[:, None, :, :] @ projected).sum(axis=0)
        coupling = (self.transposed[:, None, :, :] @ (fixed @ self.inputs[:, None, :, None])).sum(axis=0)[..., 0]
        for index in self.moving:
            physical = circuit.physicals[index]
            names = (physical.drain, physical.gate, physical.source, physical.bulk)
            moving, moving_inputs = circuit._moving_weights(names, state, vin, placements)
            block = terminals[index]
            matrix += np.swapaxes(moving, 1, 2) @ block @ moving
            coupling += (np.swapaxes(moving, 1, 2) @ (block @ moving_inputs[..., None]))[..., 0]
        return matrix, coupling
