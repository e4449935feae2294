import math
import re
from dataclasses import dataclass, field
from datetime import datetime, timezone
from pathlib import Path

from impel import kit as kits
from impel import ngspice
from impel.char import library_folder
from impel.cell.network import analyse
from impel.files import write_json
from impel.liberty.shipped import LibertyError
from impel.ngspice import BUILD
from impel.pending import leak_reason, leak_rows, read_pending
from impel.solver.leakage import cell_leakage, full_states, input_states, when_string
from impel.verify import operating
from impel.solver.leakage import KIND_NAMES
from impel.verify.operating import GMINS, LeakageCell
from impel.verify.spice import cell_subckt, load_fit, read_cell
from impel.verify.transient import cell_netlist

RELATIVE = 0.05  # of ngspice
FLOOR = 1e-12  # W
NODE_BOUND = 0.010  # V
GMIN_RELATIVE = 0.01  # the second .op against the reference
GMIN_FLOOR = 0.01e-12  # W
ROW_STATE_DIGITS = 0.005e-12  # W, half the last digit of a leak row's state figure
ROW_NODE_DIGITS = 0.05e-3  # V, half the last digit of its node figure
TERM = re.compile(r"^(!?)([A-Za-z_]\w*)$")


class LeakageError(Exception):
    pass


# LIBERTY
@dataclass
class LibertyLeakage:
    path: Path
    unit: str  # leakage_power_unit as written
    states: dict  # state key (input values in cell order) -> W
    whens: dict  # state key -> when as written
    cell_power: float  # W, cell_leakage_power


def power_scale(header, path):
    """W per leakage_power_unit, refused as impel char refuses it where Liberty does not allow the unit."""
    try:
        return header.leakage_scale
    except LibertyError as error:
        raise LeakageError(f"{path}: {error}") from None


def parse_state(when, inputs, where):
    """The full input state that a when names, refused unless it sets every input exactly once."""
    state = {}
    for term in when.split("&"):
        match = TERM.match(term.strip())
        if not match:
            raise LeakageError(f"{where}: when '{when}' is not a product of inputs")
        name = match.group(2)
        if name not in inputs:
            raise LeakageError(f"{where}: when '{when}' names {name}, which is not an input ({' '.join(inputs)})")
        if name in state:
            raise LeakageError(f"{where}: when '{when}' names {name} twice")
        state[name] = 0 if match.group(1) else 1
    unset = [pin for pin in inputs if pin not in state]
    if unset:
        raise LeakageError(f"{where}: when '{when}' leaves {' '.join(unset)} unset, so it is not a full input state")
    return state


def state_key(state, inputs):
    return tuple(state[pin] for pin in inputs)


def read_liberty_leakage(path, cell_name, inputs):
    header, cell = read_cell(Path(path), cell_name)
    scale = power_scale(header, path)
    where = f"{path}: {cell_name} leakage_power"
    if not cell.leakage:
        raise LeakageError(f"{path}: {cell_name} has no leakage_power group")
    states, whens = {}, {}
    for group in cell.leakage:
        key = state_key(parse_state(group.when, inputs, where), inputs)
        if key in whens:
            raise LeakageError(f"{where}: when '{group.when}' names the same state as when '{whens[key]}'")
        if not math.isfinite(group.value):
            raise LeakageError(f"{where} when '{group.when}': value {group.value} is not finite")
        states[key], whens[key] = group.value * scale, group.when
    missing = [when_string(inputs, state) for state in full_states(inputs) if state_key(state, inputs) not in states]
    if missing:
        raise LeakageError(f"{path}: {cell_name} has no leakage_power group when {', '.join(missing)}")
    if cell.cell_leakage_power is None or not math.isfinite(cell.cell_leakage_power):
        raise LeakageError(f"{path}: {cell_name} has no cell_leakage_power")
    return LibertyLeakage(Path(path), header.leakage_power_unit.text, states, whens, cell.cell_leakage_power * scale)


# JUDGEMENT
@dataclass(frozen=True)
class Figure:
    model: float  # the Liberty value, or the model's node voltage
    reference: float  # ngspice
    limit: float

    @property
    def error(self):
        return self.model - self.reference

    @property
    def passed(self):
        return abs(self.error) <= self.limit

    @property
    def ratio(self):
        return abs(self.error) / self.limit

    @property
    def percent(self):
        return None if self.reference == 0.0 else 100.0 * self.error / abs(self.reference)


def power_figure(model, reference):
    return Figure(model, reference, max(RELATIVE * abs(reference), FLOOR))


def node_figure(model, reference):
    return Figure(model, reference, NODE_BOUND)


@dataclass
class NodeCheck:
    node: str
    when: str
    figure: Figure  # V


@dataclass
class StateCheck:
    state: dict
    when: str
    figure: Figure  # W, Liberty against the reference .op
    ngspice: dict  # gmin -> W
    model: object  # solver.leakage.StateLeakage
    point: object  # operating.OperatingPoint at the reference gmin
    shares: dict  # kind -> W, from ngspice
    nodes: list  # NodeCheck of every internal node
    ports: dict  # port among the solved nodes -> (model V, ngspice V), reported only


def worst(items):
    """The item with the largest error over its limit, the first of equals; None for none."""
    if not items:
        return None
    return items[max(range(len(items)), key=lambda index: items[index].figure.ratio)]


def accept_reference(cell_name, by_state, whens):
    """Fails naming every state whose .op power moves by more than the acceptance from one gmin to the other."""
    reference, second = GMINS
    moved = []
    for key, found in by_state.items():
        first, other = found[reference].power, found[second].power
        if abs(other - first) > max(GMIN_RELATIVE * abs(first), GMIN_FLOOR):
            moved.append(f"when {whens[key]} {first * 1e12:.4f} pW at gmin {reference:g} and {other * 1e12:.4f} pW at "
                         f"gmin {second:g}")
    if moved:
        raise LeakageError(f"{cell_name}: ngspice .op is not accepted as the reference, as its power moves by more than "
                           f"{GMIN_RELATIVE * 100:g} % or {GMIN_FLOOR * 1e12:g} pW, whichever is larger: " + "; ".join(moved))


def judge_cell(cell, ports, liberty, points, model_states):
    """StateCheck of every full input state and the cell_leakage_power figure, after the reference is accepted.

    cell is the analysed cell, ports its port names, points the OperatingPoint of every state at every gmin in GMINS,
    and model_states the StateLeakage of every state."""
    inputs = cell.inputs
    states = full_states(inputs)
    whens = {state_key(state, inputs): when_string(inputs, state) for state in states}
    by_state = {key: {} for key in whens}
    for point in points:
        key = state_key(point.state, inputs)
        if key not in by_state or point.gmin not in GMINS:
            raise LeakageError(f"{point.path}: a .op of {cell.name} when {point.when} at gmin {point.gmin:g}, "
                               "which the check never asked for")
        if point.gmin in by_state[key]:
            raise LeakageError(f"{point.path}: a second .op of {cell.name} when {point.when} at gmin {point.gmin:g}")
        by_state[key][point.gmin] = point
    for key, found in by_state.items():
        for gmin in GMINS:
            if gmin not in found:
                raise LeakageError(f"{cell.name} when {whens[key]}: no ngspice .op at gmin {gmin:g}")
    models = {state_key(state.state, inputs): state for state in model_states}
    for key, when in whens.items():
        if key not in models:
            raise LeakageError(f"{cell.name} when {when}: the leakage balance gave no state")
    accept_reference(cell.name, by_state, whens)

    checks = []
    for key, when in whens.items():
        point, model = by_state[key][GMINS[0]], models[key]
        measured = {node for node in point.nodes if node not in ports}
        solved = {node for node in model.nodes if node not in ports}
        if measured != solved:
            raise LeakageError(f"{cell.name} when {when}: ngspice gives the internal nodes {' '.join(sorted(measured))}, "
                               f"the leakage balance {' '.join(sorted(solved))}")
        nodes = [NodeCheck(node, when, node_figure(model.nodes[node], point.nodes[node])) for node in sorted(measured)]
        outputs = {node: (model.nodes[node], point.nodes[node]) for node in sorted(point.nodes) if node in ports}
        checks.append(StateCheck(dict(point.state), when, power_figure(liberty.states[key], point.power),
                                 {gmin: by_state[key][gmin].power for gmin in GMINS}, model, point,
                                 operating.shares(point, cell.subckt.transistors), nodes, outputs))
    mean = sum(check.figure.reference for check in checks) / len(checks)
    return checks, power_figure(liberty.cell_power, mean)


def check_row(row, cell, internal, pending):
    """Refuses a leak row whose states or node the cell does not have."""
    where = f"{pending}: {row.key}"
    parse_state(row.state_when, cell.inputs, where)
    if row.node is None:
        if internal:
            raise LeakageError(f"{where} records no internal node, while {cell.name} has {' '.join(internal)}")
        return
    if row.node not in internal:
        raise LeakageError(f"{where} names node {row.node}, which is not an internal node of {cell.name} "
                           f"({' '.join(internal) or 'it has none'})")
    parse_state(row.node_when, cell.inputs, where)


# RESULT
@dataclass
class LeakageResult:
    cell: str
    corner: str
    vdd: float
    liberty: LibertyLeakage
    states: list  # StateCheck
    cell_power: Figure  # cell_leakage_power against the mean of the ngspice states
    fit: str
    row: object = None  # pending.LeakRow of the cell
    sessions: list = field(default_factory=list)

    @property
    def nodes(self):
        return [node for state in self.states for node in state.nodes]

    @property
    def worst_state(self):
        return worst(self.states)

    @property
    def worst_node(self):
        return worst(self.nodes)

    @property
    def figures(self):
        return [state.figure for state in self.states] + [self.cell_power] + [node.figure for node in self.nodes]

    @property
    def misses(self):
        return sum(not figure.passed for figure in self.figures)

    def beyond_row(self):
        """Every miss that is worse than the figures the cell's leak row records."""
        if self.row is None:
            return []
        found = []
        allowed = self.row.state_error * 1e-12 + ROW_STATE_DIGITS
        for label, figure in [(f"when {state.when}", state.figure) for state in self.states] + \
                             [("cell_leakage_power", self.cell_power)]:
            if not figure.passed and abs(figure.error) > allowed:
                found.append(f"{label} misses by {abs(figure.error) * 1e12:.2f} pW, more than the "
                             f"{self.row.state_error:.2f} pW its leak row records")
        for node in self.nodes:
            if node.figure.passed:
                continue
            if self.row.node_error is None:
                found.append(f"node {node.node} when {node.when} misses by {abs(node.figure.error) * 1e3:.1f} mV and its "
                             "leak row records no node")
            elif abs(node.figure.error) > self.row.node_error * 1e-3 + ROW_NODE_DIGITS:
                found.append(f"node {node.node} when {node.when} misses by {abs(node.figure.error) * 1e3:.1f} mV, more "
                             f"than the {self.row.node_error:.1f} mV its leak row records")
        return found

    @property
    def status(self):
        if self.row is None:
            return "FAIL" if self.misses else "PASS"
        return "FAIL" if self.beyond_row() else "LEFT OUT"

    @property
    def passed(self):
        return self.status != "FAIL"

    @property
    def cpu_seconds(self):
        return sum(session["cpu_seconds"] for session in self.sessions)

    def row_reason(self):
        """The figures of this run as a leak row records them."""
        state, node = self.worst_state, self.worst_node
        percent = state.figure.percent or 0.0
        if node is None:
            return leak_reason(state.figure.error * 1e12, percent, state.when)
        return leak_reason(state.figure.error * 1e12, percent, state.when, node.node, node.figure.error * 1e3, node.when)


# CELL
def verify_leakage(cell, corner="tt_025C_1v80", lib_dir="build/lib", fit_dir="build/fit", pending=None,
                   kit_name="sky130A", variant="plain"):
    kit = kits.kit(kit_name)
    cell_name = kit.full_name(cell)
    settings = kit.corner(corner)
    subckt = cell_subckt(kit, cell_name, variant)
    analysed = analyse(subckt)
    liberty = read_liberty_leakage(library_folder(lib_dir, corner, variant) / f"{cell_name}.lib", cell_name, analysed.inputs)
    row = None
    if pending is not None:
        row = leak_rows(read_pending(pending), pending, variant).get(cell_name)
    fit = load_fit(fit_dir, corner, subckt, variant)
    model_states = cell_leakage(analysed, fit, settings.vdd)
    ports = set(subckt.ports)
    if row is not None:
        internal = sorted({node for state in model_states for node in state.nodes if node not in ports})
        check_row(row, analysed, internal, pending)

    netlist = cell_netlist(cell_name, variant, kit_name).text
    found, sessions = operating.measure([LeakageCell(analysed, netlist, input_states(analysed))], corner, kit_name)
    if len(found) != 1:
        raise LeakageError(f"ngspice gave {len(found)} cells of .op results for {cell_name}")
    states, cell_power = judge_cell(analysed, ports, liberty, found[0], model_states)
    return LeakageResult(cell_name, corner, settings.vdd, liberty, states, cell_power, str(fit.path), row, sessions)


# TEXT
def pw(value):
    return f"{value * 1e12:.4f} pW"


def power_text(figure, reference_name="ngspice"):
    percent = "" if figure.percent is None else f" ({figure.percent:+.1f} %)"
    return (f"Liberty {pw(figure.model)}, {reference_name} {pw(figure.reference)}, error {figure.error * 1e12:+.4f} pW"
            f"{percent} against {pw(figure.limit)}")


def node_text(figure):
    return (f"model {figure.model * 1e3:.1f} mV, ngspice {figure.reference * 1e3:.1f} mV, error "
            f"{figure.error * 1e3:+.1f} mV against {figure.limit * 1e3:.1f} mV")


def render_text(result):
    cell = result.cell
    gmin, second = GMINS
    lines = [f"impel verify {cell} --leakage: {result.corner}, {len(result.states)} states, ngspice .op at gmin "
             f"{gmin:g} and again at {second:g}, {len(result.sessions)} ngspice session, "
             f"{result.cpu_seconds:.1f} s of ngspice CPU",
             f"Liberty: {result.liberty.path} (leakage_power_unit {result.liberty.unit})",
             f"bound: {RELATIVE * 100:g} % of ngspice or {FLOOR * 1e12:g} pW, whichever is larger, for each state and "
             f"cell_leakage_power; {NODE_BOUND * 1e3:g} mV from the leakage balance for every internal node", ""]
    covered = result.row is not None and result.status == "LEFT OUT"
    word = "LEFT OUT" if covered else "FAIL"
    for state in result.states:
        if not state.figure.passed:
            lines.append(f"{word} {cell} leakage when {state.when}: {power_text(state.figure)}")
    if not result.cell_power.passed:
        lines.append(f"{word} {cell} cell_leakage_power: {power_text(result.cell_power, 'mean of ngspice')}")
    for node in result.nodes:
        if not node.figure.passed:
            lines.append(f"{word} {cell} node {node.node} when {node.when}: {node_text(node.figure)}")

    state, node = result.worst_state, result.worst_node
    lines.append(f"worst state when {state.when}: {power_text(state.figure)}")
    if node is None:
        lines.append("worst node: none, the cell has no internal node")
    else:
        lines.append(f"worst node {node.node} when {node.when}: {node_text(node.figure)}")
    lines.append(f"cell_leakage_power: {power_text(result.cell_power, 'mean of ngspice')}")

    count = result.misses
    misses = f"{count} item misses its bound" if count == 1 else f"{count} items miss their bound"
    if result.status == "PASS":
        lines.append(f"PASS {cell} leakage: {len(result.states)} states and {len(result.nodes)} node voltages")
    elif result.status == "LEFT OUT":
        misses = misses if count else "every item meets its bound, so the row can go"
        lines.append(f"LEFT OUT {cell} leakage: {misses}, within the figures of its leak row")
    else:
        reasons = result.beyond_row()
        text = "; ".join(reasons) if reasons else misses
        lines.append(f"FAIL {cell} leakage: {text}")
        lines.append(f"a leak row with these figures: leak:{cell} {result.row_reason()}")
    return "\n".join(lines)


# JSON
def gmin_key(gmin):
    return f"{gmin:g}"


def state_entry(state):
    figure = state.figure
    return {
        "when": state.when,
        "state": state.state,
        "liberty_pw": figure.model * 1e12,
        "ngspice_pw": figure.reference * 1e12,
        "ngspice_gmin_pw": {gmin_key(gmin): power * 1e12 for gmin, power in state.ngspice.items()},
        "error_pw": figure.error * 1e12,
        "error_pct": figure.percent,
        "bound_pw": figure.limit * 1e12,
        "pass": figure.passed,
        "model_pw": state.model.power * 1e12,
        "ngspice_supplies_pa": {rail: current * 1e12 for rail, current in state.point.supplies.items()},
        "model_supplies_pa": {rail: current * 1e12 for rail, current in state.model.supplies.items()},
        "ngspice_shares_pw": {kind: state.shares[kind] * 1e12 for kind in KIND_NAMES},
        "model_shares_pw": {kind: state.model.shares[kind] * 1e12 for kind in KIND_NAMES},
        "nodes": [{"node": node.node, "port": False, "model_v": node.figure.model, "ngspice_v": node.figure.reference,
                   "error_mv": node.figure.error * 1e3, "bound_mv": node.figure.limit * 1e3, "pass": node.figure.passed}
                  for node in state.nodes]
                 + [{"node": name, "port": True, "model_v": model, "ngspice_v": measured,
                     "error_mv": (model - measured) * 1e3, "bound_mv": None, "pass": None}
                    for name, (model, measured) in state.ports.items()],
        "ngspice_file": str(state.point.path),
    }


def document(result):
    state, node = result.worst_state, result.worst_node
    return {
        "cell": result.cell,
        "corner": result.corner,
        "liberty": str(result.liberty.path),
        "leakage_power_unit": result.liberty.unit,
        "fit": result.fit,
        "date": datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC"),
        "ngspice": ngspice.version(),
        "vdd": result.vdd,
        "gmins": list(GMINS),
        "bound": {"relative": RELATIVE, "floor_pw": FLOOR * 1e12, "node_mv": NODE_BOUND * 1e3,
                  "gmin_relative": GMIN_RELATIVE, "gmin_floor_pw": GMIN_FLOOR * 1e12},
        "sessions": result.sessions,
        "cpu_seconds": result.cpu_seconds,
        "status": result.status,
        "passed": result.passed,
        "row": None if result.row is None else {"key": result.row.key, "reason": result.row.reason},
        "reasons": result.beyond_row(),
        "cell_leakage_power": {"liberty_pw": result.cell_power.model * 1e12,
                               "ngspice_pw": result.cell_power.reference * 1e12,
                               "model_pw": sum(item.model.power for item in result.states) / len(result.states) * 1e12,
                               "error_pw": result.cell_power.error * 1e12, "error_pct": result.cell_power.percent,
                               "bound_pw": result.cell_power.limit * 1e12, "pass": result.cell_power.passed},
        "worst_state": {"when": state.when, "error_pw": state.figure.error * 1e12, "error_pct": state.figure.percent,
                        "bound_pw": state.figure.limit * 1e12, "liberty_pw": state.figure.model * 1e12,
                        "ngspice_pw": state.figure.reference * 1e12},
        "worst_node": None if node is None else {
            "node": node.node, "when": node.when, "error_mv": node.figure.error * 1e3,
            "model_mv": node.figure.model * 1e3, "ngspice_mv": node.figure.reference * 1e3,
            "bound_mv": node.figure.limit * 1e3},
        "states": [state_entry(item) for item in result.states],
    }


def main(args):
    """0 when every figure passes or stays within the cell's leak row, 1 on a miss; a stop before a verdict raises."""
    pending = Path(args.pending) if args.pending else None
    result = verify_leakage(args.cell, corner=args.corner, lib_dir=args.lib_dir, fit_dir=args.fit, pending=pending,
                            kit_name=args.pdk, variant=args.netlist)
    print(render_text(result))
    target = Path(args.json) if args.json else BUILD / "verify" / library_folder("", args.corner, args.netlist) / f"{result.cell}.leakage.json"
    write_json(target, document(result))
    print(f"wrote {target}")
    return 0 if result.passed else 1
