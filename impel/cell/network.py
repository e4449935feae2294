import itertools
import re
from dataclasses import dataclass, field
from typing import NamedTuple

from impel.cell.netlist import Transistor, normalise_node


class NetworkError(Exception):
    pass


EDGES = ("fall", "rise")
SENSES = ("negative_unate", "positive_unate", "non_unate")
_DUALITY_LIMIT = 16  # inputs; the check walks the whole truth table


# TREE
# Every element runs from top (output side) to bottom (rail side). Folding merges
# equal parallel branches, so a junction can stand for several netlist nodes: each
# entry of Series.nodes is a tuple of those names, the kept (representative) name
# first, and top and bottom always give the representative.
@dataclass
class Leaf:
    pin: str
    polarity: str
    width: float  # um, summed over folded fingers
    length: float  # um
    model: str
    devices: list
    top: str
    bottom: str


@dataclass
class Series:
    children: list  # output side first
    top: str
    bottom: str
    nodes: list  # junction i lies between children i and i + 1


@dataclass
class Parallel:
    children: list
    top: str
    bottom: str


def leaves(element):
    if isinstance(element, Leaf):
        return [element]
    return [leaf for child in element.children for leaf in leaves(child)]


def conducts(element, values):
    if isinstance(element, Leaf):
        return _on(element, values)
    if isinstance(element, Series):
        return all(conducts(child, values) for child in element.children)
    return any(conducts(child, values) for child in element.children)


def _on(leaf, values):
    return bool(values[leaf.pin]) == (leaf.polarity == "n")


def _on_part(element, values):
    if isinstance(element, Leaf):
        return element if _on(element, values) else None
    parts = [_on_part(child, values) for child in element.children]
    if isinstance(element, Series):
        if any(part is None for part in parts):
            return None
        return Series(parts, element.top, element.bottom, element.nodes)
    parts = [part for part in parts if part is not None]
    if not parts:
        return None
    if len(parts) == 1:
        return parts[0]
    return Parallel(parts, element.top, element.bottom)


def _chain(element):
    if isinstance(element, Series):
        return [part for child in element.children for part in _chain(child)]
    return [element]


# REDUCTION
@dataclass
class _Edge:
    kind: str
    a: str
    b: str
    children: list = field(default_factory=list)  # series: ordered from a to b
    nodes: list = field(default_factory=list)
    device: Transistor = None


def _reduce(cell, devices, top, bottom, label):
    edges = []
    for device in devices:
        if device.drain == device.source:
            raise NetworkError(f"{cell}: {label} device {device.name} has drain and source both on node {device.drain}")
        edges.append(_Edge("leaf", device.drain, device.source, device=device))

    changed = True
    while changed:
        changed = False

        # PARALLEL
        groups = {}
        for edge in edges:
            groups.setdefault(frozenset((edge.a, edge.b)), []).append(edge)
        edges = []
        for group in groups.values():
            if len(group) > 1:
                edges.append(_Edge("parallel", group[0].a, group[0].b, children=group))
                changed = True
            else:
                edges.append(group[0])

        # SERIES
        attached = {}
        for edge in edges:
            attached.setdefault(edge.a, []).append(edge)
            attached.setdefault(edge.b, []).append(edge)
        for node, pair in attached.items():
            if node in (top, bottom) or len(pair) != 2:
                continue
            first, second = pair
            start = first.a if first.b == node else first.b
            end = second.b if second.a == node else second.a
            edges = [edge for edge in edges if edge is not first and edge is not second]
            edges.append(_Edge("series", start, end, children=[first, second], nodes=[node]))
            changed = True
            break

    if len(edges) == 1 and {edges[0].a, edges[0].b} == {top, bottom}:
        return _orient(edges[0], top)

    # FAILURES
    attached = {}
    for edge in edges:
        attached.setdefault(edge.a, []).append(edge)
        attached.setdefault(edge.b, []).append(edge)
    for rail in (top, bottom):
        if rail not in attached:
            raise NetworkError(f"{cell}: no {label} path reaches node {rail}")
    loose = [node for node, pair in attached.items() if node not in (top, bottom) and len(pair) == 1]
    if loose:
        raise NetworkError(f"{cell}: {label} node {', '.join(loose)} ends at a single device")
    stuck = [node for node in attached if node not in (top, bottom)]
    raise NetworkError(f"{cell}: {label} is not series-parallel between {top} and {bottom} at nodes {', '.join(stuck)}")


def _orient(edge, top):
    bottom = edge.b if edge.a == top else edge.a
    if edge.kind == "leaf":
        device = edge.device
        return Leaf(device.gate, device.polarity, device.w, device.l, device.model, [device], top, bottom)
    if edge.kind == "parallel":
        return Parallel([_orient(child, top) for child in edge.children], top, bottom)
    junctions = [edge.a] + edge.nodes + [edge.b]
    children = list(edge.children)
    if edge.a != top:
        junctions.reverse()
        children.reverse()
    parts = [_orient(child, junctions[index]) for index, child in enumerate(children)]
    return Series(parts, top, bottom, [(node,) for node in junctions[1:-1]])


# FOLDING
# Fingers fold whatever their widths. A compound branch folds only into one with
# the same pins and structure and widths in the same ratios, so both carry the
# same node voltages and the summed widths are exact.
def _normalise(element, ranks):
    if isinstance(element, Leaf):
        return element
    children = [_normalise(child, ranks) for child in element.children]

    if isinstance(element, Series):
        flat, nodes = [], []
        for index, child in enumerate(children):
            if index:
                nodes.append(element.nodes[index - 1])
            if isinstance(child, Series):
                flat.extend(child.children)
                nodes.extend(child.nodes)
            else:
                flat.append(child)
        return Series(flat, element.top, element.bottom, nodes)

    flat = []
    for child in children:
        flat.extend(child.children if isinstance(child, Parallel) else [child])
    folded = {}
    for child in flat:
        key = _fold_key(child)
        folded[key] = _merge(folded[key], child) if key in folded else child
    total = sum(leaf.width for leaf in leaves(element))
    branches = sorted(folded.values(), key=lambda child: (_rank(child, ranks), repr(_shape(child, total))))
    if len(branches) == 1:
        return branches[0]
    return Parallel(branches, element.top, element.bottom)


def _fold_key(element):
    if isinstance(element, Leaf):
        return ("finger", element.pin, element.polarity, element.model, _round(element.length))
    total = sum(leaf.width for leaf in leaves(element))
    return ("branch", _shape(element, total))


def _shape(element, scale=1.0):
    if isinstance(element, Leaf):
        return ("leaf", element.pin, element.polarity, element.model, _round(element.length), _round(element.width / scale))
    shapes = tuple(_shape(child, scale) for child in element.children)
    if isinstance(element, Series):
        return ("series",) + shapes
    return ("parallel",) + tuple(sorted(shapes, key=repr))


def _merge(first, second):
    if isinstance(first, Leaf):
        width = _round(first.width + second.width)
        return Leaf(first.pin, first.polarity, width, first.length, first.model, first.devices + second.devices, first.top, first.bottom)
    children = [_merge(one, other) for one, other in zip(first.children, second.children)]
    if isinstance(first, Series):
        nodes = [one + other for one, other in zip(first.nodes, second.nodes)]
        return Series(children, first.top, first.bottom, nodes)
    return Parallel(children, first.top, first.bottom)


def _rank(element, ranks):
    return min(ranks[leaf.pin] for leaf in leaves(element))


def _round(value):
    return float(f"{value:.9g}")


# FUNCTION
def _expression(element, ranks):
    if isinstance(element, Leaf):
        return element.pin
    operator = "&" if isinstance(element, Series) else "|"
    texts = []
    for child in sorted(element.children, key=lambda child: _rank(child, ranks)):
        text = _expression(child, ranks)
        if text not in texts:
            texts.append(text)
    if len(texts) == 1:
        return texts[0]
    return operator.join(text if re.fullmatch(r"\w+", text) else f"({text})" for text in texts)


def combine_senses(senses):
    senses = set(senses)
    if not senses:
        raise NetworkError("no arc to take a timing sense from")
    unknown = senses - set(SENSES)
    if unknown:
        raise NetworkError(f"unknown timing sense {', '.join(sorted(unknown))}")
    return senses.pop() if len(senses) == 1 else "non_unate"


# CELL
@dataclass
class Vector:
    pin: str
    side: dict
    when: str  # Liberty
    sdf_cond: str
    sense: str


@dataclass
class ConductingPath:
    pin: str
    edge: str  # output edge
    side: dict
    elements: list  # on parts from output to rail
    nodes: list  # junction i lies between elements i and i + 1
    switching: int  # index of the switching leaf in elements

    @property
    def position(self):
        if self.switching == 0:
            return "top"
        if self.switching == len(self.elements) - 1:
            return "bottom"
        return "intermediate"


class Contact(NamedTuple):
    device: Transistor
    terminals: tuple


@dataclass
class Cell:
    name: str
    subckt: object
    inputs: list
    output: str
    power: str
    ground: str
    pulldown: object
    pullup: object
    function: str = ""

    def evaluate(self, assignment):
        values = self._values(assignment, self.inputs)
        return not conducts(self.pulldown, values)

    def vectors(self, pin):
        self._check_pin(pin)
        others = [name for name in self.inputs if name != pin]
        found = []
        for values in itertools.product((0, 1), repeat=len(others)):
            side = dict(zip(others, values))
            low = self.evaluate({**side, pin: 0})
            high = self.evaluate({**side, pin: 1})
            if low == high:
                continue
            when = "&".join(name if value else f"!{name}" for name, value in side.items())
            sdf_cond = " && ".join(f"{name} == 1'b{value}" for name, value in side.items())
            sense = "positive_unate" if high else "negative_unate"
            found.append(Vector(pin, side, when, sdf_cond, sense))
        return found

    def timing_sense(self, pin):
        vectors = self.vectors(pin)
        if not vectors:
            raise NetworkError(f"{self.name}: input {pin} never switches the output {self.output}")
        return combine_senses(vector.sense for vector in vectors)

    def conducting_path(self, pin, side, edge):
        self._check_pin(pin)
        network, label = self._network(edge)
        others = [name for name in self.inputs if name != pin]
        values = self._values(side, others)
        polarity = "n" if network is self.pulldown else "p"
        described = f"{self.name}: {label} through {pin} with {_describe(values)}"

        if conducts(network, {**values, pin: int(polarity == "p")}):
            raise NetworkError(f"{described}: conducts with {pin} off, so {pin} does not switch {self.output}")
        reduced = _on_part(network, {**values, pin: int(polarity == "n")})
        if reduced is None:
            raise NetworkError(f"{described}: no path conducts")

        elements = _chain(reduced)
        holding = [index for index, element in enumerate(elements) if any(leaf.pin == pin for leaf in leaves(element))]
        if len(holding) != 1 or not isinstance(elements[holding[0]], Leaf):
            raise NetworkError(f"{described}: {pin} is not one leaf on the path")
        nodes = [self.merged_nodes(element.bottom) for element in elements[:-1]]
        return ConductingPath(pin, edge, dict(values), elements, nodes, holding[0])

    def position(self, pin, side, edge):
        return self.conducting_path(pin, side, edge).position

    def internal_nodes(self, network):
        tree, rail = self._tree(network)
        nodes = []
        for leaf in leaves(tree):
            for device in leaf.devices:
                for node in (device.drain, device.source):
                    if node not in (self.output, rail) and node not in nodes:
                        nodes.append(node)
        return nodes

    def devices_on_node(self, node):
        node = normalise_node(node)
        contacts = []
        for device in self.subckt.transistors:
            terminals = tuple(terminal for terminal, name in device.terminals.items() if name == node)
            if terminals:
                contacts.append(Contact(device, terminals))
        if not contacts and node not in self.subckt.ports:
            raise NetworkError(f"{self.name}: no node {node}")
        return contacts

    def merged_nodes(self, node):
        for tree in (self.pulldown, self.pullup):
            for group in _junctions(tree):
                if node in group:
                    return group
        return (node,)

    # CHECKS
    def _check_pin(self, pin):
        if pin not in self.inputs:
            raise NetworkError(f"{self.name}: {pin} is not an input (inputs {', '.join(self.inputs)})")

    def _values(self, assignment, names):
        missing = [name for name in names if name not in assignment]
        extra = [name for name in assignment if name not in names]
        if missing or extra:
            problems = []
            if missing:
                problems.append(f"lacks {', '.join(missing)}")
            if extra:
                problems.append(f"has no use for {', '.join(extra)}")
            raise NetworkError(f"{self.name}: assignment {assignment} {' and '.join(problems)}")
        values = {}
        for name in names:
            value = assignment[name]
            if value not in (0, 1):
                raise NetworkError(f"{self.name}: input {name} is {value!r}, not 0 or 1")
            values[name] = int(value)
        return values

    def _network(self, edge):
        if edge == "fall":
            return self.pulldown, "pull-down"
        if edge == "rise":
            return self.pullup, "pull-up"
        raise NetworkError(f"{self.name}: output edge {edge!r} is not one of {', '.join(EDGES)}")

    def _tree(self, network):
        if network == "pulldown" or network is self.pulldown:
            return self.pulldown, self.ground
        if network == "pullup" or network is self.pullup:
            return self.pullup, self.power
        raise NetworkError(f"{self.name}: {network!r} is neither 'pulldown' nor 'pullup'")


def _junctions(tree):
    if isinstance(tree, Leaf):
        return []
    groups = list(tree.nodes) if isinstance(tree, Series) else []
    for child in tree.children:
        groups.extend(_junctions(child))
    return groups


def _describe(values):
    return " ".join(f"{name}={value}" for name, value in values.items()) or "no side inputs"


# ANALYSIS
def analyse(subckt, power="VPWR", ground="VGND"):
    name = subckt.name
    power, ground = normalise_node(power), normalise_node(ground)
    for rail in (power, ground):
        if rail not in subckt.ports:
            raise NetworkError(f"{name}: supply {rail} is not a port ({', '.join(subckt.ports)})")
    if not subckt.transistors:
        raise NetworkError(f"{name}: no transistor")
    supplies = {power, ground}

    channel, gates, bulks = set(), set(), set()
    for device in subckt.transistors:
        channel.update((device.drain, device.source))
        gates.add(device.gate)
        bulks.add(device.bulk)

    # STAGES
    outputs = [port for port in subckt.ports if port in channel and port not in supplies]
    if not outputs:
        raise NetworkError(f"{name}: no port is driven")
    if len(outputs) > 1:
        raise NetworkError(f"{name}: drives {len(outputs)} outputs ({', '.join(outputs)}); only single-output cells are handled")
    output = outputs[0]

    stages = _stages(name, subckt.transistors, supplies)
    if len(stages) > 1:
        listed = "; ".join(", ".join(stage) for stage in stages)
        raise NetworkError(f"{name}: {len(stages)} channel-connected stages ({listed}); only single-stage cells are handled")

    inputs = [port for port in subckt.ports if port in gates and port not in channel and port not in supplies]
    for gate in sorted(gates - set(inputs)):
        driven = ", ".join(device.name for device in subckt.transistors if device.gate == gate)
        if gate in supplies:
            raise NetworkError(f"{name}: gate of {driven} is tied to {gate}")
        raise NetworkError(f"{name}: node {gate} drives the gate of {driven}, so the cell is multi-stage")
    for port in subckt.ports:
        if port not in channel | gates | bulks:
            raise NetworkError(f"{name}: port {port} connects to nothing")

    # NETWORKS
    nfets = [device for device in subckt.transistors if device.polarity == "n"]
    pfets = [device for device in subckt.transistors if device.polarity == "p"]
    for devices, wrong in ((nfets, power), (pfets, ground)):
        for device in devices:
            if wrong in (device.drain, device.source):
                raise NetworkError(f"{name}: {device.polarity}fet {device.name} connects to {wrong}")
    shared = sorted(
        {node for device in nfets for node in (device.drain, device.source)}
        & {node for device in pfets for node in (device.drain, device.source)}
        - {output}
    )
    if shared:
        raise NetworkError(f"{name}: nodes {', '.join(shared)} join the pull-down and the pull-up")
    if not nfets or not pfets:
        raise NetworkError(f"{name}: needs both nfets and pfets ({len(nfets)} and {len(pfets)})")

    ranks = {pin: index for index, pin in enumerate(subckt.ports)}
    pulldown = _normalise(_reduce(name, nfets, output, ground, "pull-down"), ranks)
    pullup = _normalise(_reduce(name, pfets, output, power, "pull-up"), ranks)

    # DUALITY
    if len(inputs) > _DUALITY_LIMIT:
        raise NetworkError(f"{name}: {len(inputs)} inputs, over the {_DUALITY_LIMIT} that the duality check walks")
    for bits in itertools.product((0, 1), repeat=len(inputs)):
        values = dict(zip(inputs, bits))
        down, up = conducts(pulldown, values), conducts(pullup, values)
        if down != up:
            continue
        state = _describe(values)
        if not down:
            raise NetworkError(f"{name}: pull-up is not the dual of the pull-down, with {state} neither conducts and node {output} floats")
        nodes = []
        for tree in (pulldown, pullup):
            for leaf in leaves(_on_part(tree, values)):
                for node in (leaf.top, leaf.bottom):
                    if node not in nodes:
                        nodes.append(node)
        raise NetworkError(f"{name}: pull-up is not the dual of the pull-down, with {state} both conduct through nodes {', '.join(nodes)}")

    expression = _expression(pulldown, ranks)
    function = f"!{expression}" if re.fullmatch(r"\w+", expression) else f"!({expression})"
    return Cell(name, subckt, inputs, output, power, ground, pulldown, pullup, function)


def _stages(cell, devices, supplies):
    parent = {}

    def find(node):
        while parent.setdefault(node, node) != node:
            node = parent[node]
        return node

    for device in devices:
        ends = [node for node in (device.drain, device.source) if node not in supplies]
        for node in ends:
            find(node)
        if len(ends) == 2:
            parent[find(ends[0])] = find(ends[1])
        if not ends:
            raise NetworkError(f"{cell}: transistor {device.name} joins {device.drain} and {device.source} directly")

    stages = {}
    for node in parent:
        stages.setdefault(find(node), []).append(node)
    return sorted((sorted(nodes) for nodes in stages.values()), key=lambda nodes: nodes[0])
