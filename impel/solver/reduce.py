from dataclasses import dataclass

import numpy as np

from impel.cell.network import Leaf, Series
from impel.device.capmatrix import swapped
from impel.solver.circuit import INPUT, Element, Junction, Physical, Projection, ReducedCircuit, SolverError, Wire
from impel.solver.leakage import balance, cell_nodes
from impel.solver.stack import MergedStack, parallel_width, series_width

OPPOSITE = {"fall": "rise", "rise": "fall"}


@dataclass
class Arc:
    cell: str
    pin: str
    side: dict
    edge: str  # output edge
    position: str
    vdd: float
    circuit: ReducedCircuit
    initial: np.ndarray  # reduced node voltages before the input moves
    dc: dict  # every node of the cell before the input moves
    vin_start: float
    vin_end: float
    conducting: object  # ConductingPath of the conducting network
    parasitic: object  # ConductingPath of the parasitic network
    groups: dict  # element or merged part name -> (device, width, leaves)


def element_width(element):
    """Equivalent width of an on part by equations 10 and 11."""
    if isinstance(element, Leaf):
        return element.width
    widths = [element_width(child) for child in element.children]
    if isinstance(element, Series):
        return series_width(widths)
    return parallel_width(widths)


def _leaves(element):
    if isinstance(element, Leaf):
        return [element]
    return [leaf for child in element.children for leaf in _leaves(child)]


def _law(fit, leaves):
    models = {(device.model, device.l) for leaf in leaves for device in leaf.devices}
    if len(models) != 1:
        raise SolverError(f"merged devices mix models or lengths: {sorted(models)}")
    first = leaves[0].devices[0]
    return fit.device(first.model, first.w, first.l)


def _rails(cell, vdd):
    return {cell.power: vdd, cell.ground: 0.0, "VPB": vdd, "VNB": 0.0}


class _Builder:
    def __init__(self, cell, fit, vdd, pin, side):
        self.cell = cell
        self.fit = fit
        self.vdd = vdd
        self.pin = pin
        self.side = side
        self.nodes = [cell.output]
        self.elements = []
        self.projections = {}
        self.groups = {}
        self.rails = _rails(cell, vdd)

    def add_path(self, path, label):
        polarity = path.elements[path.switching].polarity
        on_gate = self.cell.power if polarity == "n" else self.cell.ground
        body = "VNB" if polarity == "n" else "VPB"
        rail = self.cell.ground if polarity == "n" else self.cell.power
        switching = path.elements[path.switching]
        above = path.elements[: path.switching]
        below = path.elements[path.switching + 1 :]
        top = self.cell.output
        if above:
            top = switching.top
            self._node(top)
            self._chain(f"{label}_above", above, path.nodes[: path.switching - 1], self.cell.output, top, on_gate, body)
            self._alias(path.nodes[path.switching - 1])
        bottom = rail
        if below:
            bottom = switching.bottom
            self._node(bottom)
            self._chain(f"{label}_below", below, path.nodes[path.switching + 1 :], bottom, rail, on_gate, body)
            self._alias(path.nodes[path.switching])
        device = _law(self.fit, [switching])
        self.elements.append(Element(device, switching.width, top, INPUT, bottom, body, f"{label}_switching"))
        self.groups[f"{label}_switching"] = (device, switching.width, [switching])

    def _alias(self, group):
        for node in group[1:]:
            self.projections[node] = Projection(0.0, {group[0]: 1.0})

    def _node(self, name):
        if name not in self.nodes:
            self.nodes.append(name)

    def _merged(self, parts):
        """Device, equation 10 width and leaves of parts in series."""
        width = series_width([element_width(part) for part in parts])
        leaves = [leaf for part in parts for leaf in _leaves(part)]
        device = _law(self.fit, leaves)
        if len(parts) > 1:
            device = MergedStack(device, len(parts), self.vdd)
        return device, width, leaves

    def _chain(self, name, parts, junctions, top, bottom, gate, body):
        """Parts in series from top to bottom, recorded under name as one element of equation 10 width.

        The part nearest the output is solved on its own and its lower node is a reduced node. A junction
        placed by the stack's DC balance moves at once with the stack's ends, while the real one must first
        gain or lose its charge through devices that the body effect holds near threshold, so the device
        above it would conduct too early.
        """
        if len(parts) > 1:
            self.groups[name] = self._merged(parts)
            node = junctions[0][0]
            self._node(node)
            self._group(f"{name}_top", parts[:1], [], top, node, gate, body)
            self._alias(junctions[0])
            parts, junctions, top, name = parts[1:], junctions[1:], node, f"{name}_rest"
        self._group(name, parts, junctions, top, bottom, gate, body)

    def _group(self, name, parts, junctions, top, bottom, gate, body):
        device, width, leaves = self._merged(parts)
        self.elements.append(Element(device, width, top, gate, bottom, body, name))
        self.groups[name] = (device, width, leaves)

        # junctions inside the merged group, placed by the stack's current balance
        for index, group in enumerate(junctions):
            for node in group:
                self.projections[node] = Junction(device, index, top, bottom, self.rails[body])


def build_arc(cell, fit, pin, side, edge, vdd):
    """The reduced circuit of one arc: the merged conducting and parasitic paths and every device's capacitance."""
    conducting = cell.conducting_path(pin, side, edge)
    parasitic = cell.conducting_path(pin, side, OPPOSITE[edge])
    builder = _Builder(cell, fit, vdd, pin, side)
    builder.add_path(conducting, "conducting")
    builder.add_path(parasitic, "parasitic")

    rails = _rails(cell, vdd)
    for name, value in side.items():
        rails[name] = vdd * value
    polarity = conducting.elements[conducting.switching].polarity
    vin_start, vin_end = (0.0, vdd) if polarity == "n" else (vdd, 0.0)

    # INITIAL STATE
    dc = initial_state(cell, fit, rails, pin, side, vin_start, vdd)

    # NODES OFF THE TWO PATHS
    reduced = set(builder.nodes)
    for node in cell_nodes(cell, rails):
        if node in reduced or node in builder.projections or node in rails or node == pin:
            continue
        anchor, passes = _anchor(cell, node, rails, side, pin, reduced)
        if anchor in reduced:
            _side_node(builder, cell, fit, passes, reduced)
        elif anchor in rails:
            builder.projections[node] = Projection(rails[anchor])
        else:
            builder.projections[node] = Projection(dc[node])

    physicals = _physicals(cell, fit, pin)
    circuit = ReducedCircuit(builder.nodes, rails, builder.elements, physicals, builder.projections, cell.output, cell.output,
                             wires(cell, pin))
    initial = np.array([dc[node] for node in builder.nodes])
    return Arc(cell.name, pin, dict(side), edge, conducting.position, vdd, circuit, initial, dc,
               vin_start, vin_end, conducting, parasitic, builder.groups)


def _physicals(cell, fit, pin):
    """One capacitance entry per signature and terminal nodes; equal fingers share an entry with a scale."""
    merged = {}
    for device in cell.subckt.transistors:
        # a finger drawn the other way round is the same device with its areas exchanged
        key = (device.signature, device.drain, device.gate, device.source, device.bulk)
        if device.source < device.drain:
            key = (swapped(device.signature), device.source, device.gate, device.drain, device.bulk)
        if key in merged:
            merged[key].scale += 1.0
            continue
        merged[key] = Physical(fit.instance(device.signature), _name(device.drain, pin), _name(device.gate, pin),
                               _name(device.source, pin), device.bulk, 1.0, device.name)
    return list(merged.values())


def wires(cell, pin=None):
    """The netlist's capacitors that can carry charge, two distinct nodes and a non-zero value, with pin as the input."""
    return [Wire(_name(capacitor.node_a, pin), _name(capacitor.node_b, pin), capacitor.farads)
            for capacitor in cell.subckt.capacitors
            if capacitor.farads != 0.0 and capacitor.node_a != capacitor.node_b]


def _name(node, pin):
    return INPUT if node == pin else node


def _anchor(cell, node, rails, side, pin, reduced):
    """The reduced node or rail that a node is joined to through on devices, else None, and those devices."""
    seen = {node}
    frontier = [(node, [])]
    while frontier:
        current, path = frontier.pop()
        for device in cell.subckt.transistors:
            if current not in (device.drain, device.source) or device.gate == pin:
                continue
            value = side.get(device.gate)
            on = value is not None and bool(value) == (device.polarity == "n")
            if not on:
                continue
            other = device.source if device.drain == current else device.drain
            if other in reduced or other in (cell.power, cell.ground):
                return other, path + [device]
            if other not in seen:
                seen.add(other)
                frontier.append((other, path + [device]))
    return None, []


def _side_node(builder, cell, fit, passes, reduced):
    """A node joined to a reduced node through on devices, solved as a reduced node itself.

    An nfet passes a high level only to about a threshold below its gate and a pfet a low one to about
    a threshold above, and the pass devices delay the node's charge, so the node moves by the pass
    devices' own currents rather than with the node it hangs on.
    """
    for device in passes:
        for name in (device.drain, device.source):
            if name not in builder.rails and name not in builder.nodes:
                builder.nodes.append(name)
                reduced.add(name)
    for device in passes:
        pair = {device.drain, device.source}
        width = sum(other.w for other in cell.subckt.transistors
                    if {other.drain, other.source} == pair and other.gate == device.gate)
        law = fit.device(device.model, device.w, device.l)
        builder.elements.append(Element(law, width, device.drain, device.gate, device.source, device.bulk,
                                        f"side_{device.name}"))


def initial_state(cell, fit, rails, pin, side, vin, vdd, start=None):
    """Every node of the cell at DC with the input at its starting value, from a start state if one is given.

    The nodes come from the same balance as the cell's leakage, with channel, GIDL and junction currents.
    """
    fixed = dict(rails)
    fixed[pin] = vin
    output_high = cell.evaluate({**side, pin: int(vin > vdd / 2)})
    return balance(cell, fit, fixed, output_high, vdd, start)
