from dataclasses import dataclass, field

import numpy as np

from impel.solver.terminals import channel_current, terminal_matrix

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

    def _moving_weights(self, names, state, vin):
        """Per-point weights of terminals, with a junction's weights as the slopes of its placement."""
        points, count = state.shape
        weights = np.zeros((points, len(names), count))
        inputs = np.zeros((points, len(names)))
        for row, name in enumerate(names):
            projection = self.projections.get(name)
            if not isinstance(projection, Junction):
                vector, input_weight = self._coefficients(name)
                weights[:, row, :] = vector
                inputs[:, row] = input_weight
                continue
            top = self.voltage(projection.top, state, vin)
            bottom = self.voltage(projection.bottom, state, vin)
            base = projection.value(top, bottom)
            for end, shifted in ((projection.top, projection.value(top + PROBE, bottom)),
                                 (projection.bottom, projection.value(top, bottom + PROBE))):
                slope = (shifted - base) / PROBE
                vector, input_weight = self._coefficients(end)
                weights[:, row, :] += slope[:, None] * vector[None, :]
                inputs[:, row] += slope * input_weight
        return weights, inputs

    def capacitance(self, state, vin, load):
        """Mass matrix and input coupling of the reduced nodes, projected from every transistor's terminals."""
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
        load_weights, _ = self._coefficients(self.load_node)
        matrix += load[:, None, None] * np.outer(load_weights, load_weights)[None, :, :]
        return matrix, coupling
