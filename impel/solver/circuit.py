from dataclasses import dataclass, field

import numpy as np

from impel.solver.terminals import channel_current, terminal_matrix

INPUT = "in"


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
                weights = np.array([self._coefficients(name)[0] for name in names])
                inputs = np.array([self._coefficients(name)[1] for name in names])
                self._weights.append((names, weights, inputs))
        return self._weights

    def capacitance(self, state, vin, load):
        """Mass matrix and input coupling of the reduced nodes, projected from every transistor's terminals."""
        points, count = state.shape
        matrix = np.zeros((points, count, count))
        coupling = np.zeros((points, count))
        for physical, (names, weights, inputs) in zip(self.physicals, self._terminal_weights()):
            voltages = [self.voltage(name, state, vin) for name in names]
            terminals = terminal_matrix(physical.instance, *voltages) * physical.scale
            matrix += weights.T @ terminals @ weights
            coupling += (weights.T @ (terminals @ inputs)[..., None])[..., 0]
        load_weights, _ = self._coefficients(self.load_node)
        matrix += load[:, None, None] * np.outer(load_weights, load_weights)[None, :, :]
        return matrix, coupling
