import math
from dataclasses import dataclass, field, replace
from datetime import datetime, timezone
from pathlib import Path

import numpy as np

from impel import kit as kits
from impel import ngspice
from impel.cell.netlist import NetlistError, read_variant
from impel.cell.network import analyse
from impel.char import fit_path, library_folder
from impel.device import model as device_model
from impel.liberty.merge import named_groups, supplies
from impel.liberty.reader import read_library
from impel.liberty.table import interpolate
from impel.pending import arc_rows, read_pending
from impel.solver.closed import ClosedFormError
from impel.solver.closedarc import ClosedValue, closed_values, tinref_slew
from impel.solver.reduce import build_arc
from impel.verify import transient
from impel.verify.judge import CLASS_BOUND, CLASS_POSITIONS, FLOOR, RELATIVE, judge, relative_bound, worst
from impel.verify.points import DEFAULT_SEED, ArcPoint, corner_points, swept_points, tinref_points, zero_slews
from impel.verify.transient import Measurement, measure_points, stimulus

EVALUATIONS = ("liberty", "closed")  # the written tables (the gate) and the paper's closed forms (reported only)
FIGURES = ("delay", "transition")
EDGES = ("rise", "fall")
DEFAULT_POSITION = "default"  # a pin's group without a condition, judged against the slowest of its vectors
BINS = (-math.inf, -1.0, -0.5, -0.25, 0.0, 0.25, 0.5, 1.0, math.inf)  # signed error over its bound
ROW_DIGITS = 0.005  # ps, half the last digit of a figure on an arc row


class VerifyError(Exception):
    pass


# ARCS OF THE WRITTEN LIBERTY
@dataclass
class Arc:
    pin: str
    when: str
    side: dict
    edge: str  # output edge
    input_edge: str
    sense: str
    position: str
    delay: object  # liberty.table.Table
    transition: object
    vectors: list = field(default_factory=list)  # of a default group: the arcs of the pin's vectors on this edge

    @property
    def label(self):
        if self.vectors:
            return f"{self.pin} {self.edge} default group"
        return f"{self.pin} {self.edge} when {self.when or '-'}"


def parse_when(when, pin):
    side = {}
    for term in filter(None, (part.strip() for part in when.split("&"))):
        name = term.lstrip("!")
        if not name.isidentifier() or term.count("!") > 1:
            raise VerifyError(f"when '{when}' of pin {pin} is not a product of inputs")
        if name in side:
            raise VerifyError(f"when '{when}' of pin {pin} names {name} twice")
        side[name] = 0 if term.startswith("!") else 1
    return side


def input_edge(sense, output_edge):
    if sense == "negative_unate":
        return "rise" if output_edge == "fall" else "fall"
    if sense == "positive_unate":
        return output_edge
    raise VerifyError(f"timing sense {sense} has no single input edge")


def edge_tables(cell, pin, group, edge):
    """Delay and transition tables of one edge of a group, both None where the group has neither."""
    delay = group.tables.get(f"cell_{edge}")
    transition = group.tables.get(f"{edge}_transition")
    if delay is None and transition is None:
        return None, None
    if delay is None or transition is None:
        raise VerifyError(f"{cell.name} {pin} when {group.when or '-'}: {edge} has one of cell_{edge} "
                          f"and {edge}_transition but not both")
    if delay.index_1 != transition.index_1 or delay.index_2 != transition.index_2:
        raise VerifyError(f"{cell.name} {pin} {edge} when {group.when or '-'}: the delay and transition "
                          "tables have different indices")
    return delay, transition


def liberty_arcs(cell, analysed, pins=None):
    """Every conditional arc of the cell's Liberty, or each pin's only group where it has no condition."""
    arcs = []
    inputs = [pin.name for pin in cell.inputs]
    for pin in pins or inputs:
        if pin not in inputs:
            raise VerifyError(f"{cell.name} has no input {pin}; its inputs are {' '.join(inputs)}")
    for pin in pins or inputs:
        groups = [group for group in cell.output.timing if group.related_pin == pin]
        conditional = [group for group in groups if group.when]
        if conditional:
            groups = conditional
        if not groups:
            raise VerifyError(f"{cell.name}: input {pin} has no timing group in the Liberty")
        for group in groups:
            side = parse_when(group.when, pin)
            for edge in EDGES:
                delay, transition = edge_tables(cell, pin, group, edge)
                if delay is None:
                    continue
                position = analysed.conducting_path(pin, side, edge).position
                arcs.append(Arc(pin, group.when, side, edge, input_edge(group.timing_sense, edge), group.timing_sense,
                                position, delay, transition))
    if not arcs:
        raise VerifyError(f"{cell.name} has no delay table to verify")
    return arcs


def same_table(first, second):
    return first.index_1 == second.index_1 and first.index_2 == second.index_2 and first.values == second.values


def default_arcs(cell, arcs, pins=None, edges=EDGES):
    """The default group of every pin with conditions, by edge: the arcs to simulate, and a line for each edge whose
    tables are those of the pin's only vector."""
    simulated = []
    same = []
    for pin in pins or [pin.name for pin in cell.inputs]:
        groups = [group for group in cell.output.timing if group.related_pin == pin]
        if not any(group.when for group in groups):
            continue
        defaults = [group for group in groups if not group.when]
        if len(defaults) != 1:
            raise VerifyError(f"{cell.name}: input {pin} has {len(defaults)} timing groups without a when, not one")
        default = defaults[0]
        for edge in edges:
            vectors = [arc for arc in arcs if arc.pin == pin and arc.edge == edge]
            delay, transition = edge_tables(cell, pin, default, edge)
            if delay is None and vectors:
                raise VerifyError(f"{cell.name} {pin} {edge}: the default group has no {edge} tables, while "
                                  f"{len(vectors)} of its vectors have them")
            if delay is None:
                continue
            if not vectors:
                raise VerifyError(f"{cell.name} {pin} {edge}: the default group has {edge} tables, while no vector has")
            if len(vectors) == 1 and same_table(delay, vectors[0].delay) and same_table(transition, vectors[0].transition):
                same.append(f"SAME {cell.name} {pin} {edge} default group: equal to the group when {vectors[0].when} "
                            "at every entry")
                continue
            edge_in = input_edge(default.timing_sense, edge)
            odd = [arc.when for arc in vectors if arc.input_edge != edge_in]
            if odd:
                raise VerifyError(f"{cell.name} {pin} {edge}: the default group switches on an input {edge_in}, the "
                                  f"group when {odd[0]} does not")
            simulated.append(Arc(pin, "", {}, edge, edge_in, default.timing_sense, DEFAULT_POSITION, delay, transition,
                                 vectors))
    return simulated, same


# POINTS
@dataclass
class VerifyPoint:
    kind: str
    slew: float  # ns
    load: float  # pF
    liberty: tuple  # delay ns, transition ns
    closed: ClosedValue
    reference: object = None  # transient.Measurement
    bounds: dict = None  # of a default group: relative bound by figure, from the vector slowest in ngspice
    slowest: dict = None  # of a default group: when of the vector slowest in ngspice, by figure
    measured: list = None  # of a default group: one Measurement per vector

    def judgement(self, evaluation, figure, relative):
        model = self.liberty[FIGURES.index(figure)] if evaluation == "liberty" else getattr(self.closed, figure)
        if self.bounds is not None:
            relative = self.bounds[figure]
        return judge(model, getattr(self.reference, figure, None), relative)


def slowest_closed(values):
    """The closed forms of a default group: the slowest of its vectors, or no value where one of them has none."""
    if len(values) == 1:
        return values[0]
    figures = {}
    for figure in FIGURES:
        found = [getattr(value, figure) for value in values]
        figures[figure] = None if None in found else max(found)
    domains = "/".join(value.domain for value in values)
    message = "; ".join(value.message for value in values if value.message)
    return ClosedValue(figures["delay"], figures["transition"], domains, message)


def arc_points(cell_name, arc, solved, fit, header, seed):
    """Corners, the jittered sweep, and the zero crossing and Tinref at both end loads, with their Liberty values.

    solved pairs each vector of the arc (the arc itself, or the vectors of a default group) with its solver arc."""
    slews, loads = arc.delay.index_1, arc.delay.index_2
    found = corner_points(slews, loads)
    # keyed without the when, so that the vectors of a pin and its default group share their sweep
    found += swept_points(slews, loads, seed, f"{cell_name}/{arc.pin}/{arc.edge}")
    notes = []
    for column in (0, len(loads) - 1):
        load = loads[column]
        row = [values[column] for values in arc.delay.values]
        crossings = zero_slews(slews, row)
        if not crossings:
            notes.append(f"the Liberty delay does not cross zero at {load * 1e3:.2f} fF")
        found += [ArcPoint("zero", slew, load) for slew in crossings]
        for vector, solver_arc in solved:
            of = f" of the vector when {vector.when}" if arc.vectors else ""
            try:
                tinref = tinref_slew(solver_arc, fit, header, vector.input_edge, load)
            except ClosedFormError as error:
                notes.append(f"the closed forms{of} give no Tinref at {load * 1e3:.2f} fF ({error})")
                continue
            sides = tinref_points(slews, load, tinref)
            if not sides:
                notes.append(f"Tinref{of} at {load * 1e3:.2f} fF is {tinref * 1e3:.2f} ps of slew, outside the grid")
            found += sides

    slew_values = np.array([point.slew for point in found])
    load_values = np.array([point.load for point in found])
    closed_sets = [closed_values(solver_arc, fit, header, slew_values, load_values) for _, solver_arc in solved]
    closed_found = [slowest_closed(values) for values in zip(*closed_sets)]
    points = []
    for point, closed_value in zip(found, closed_found):
        liberty = (interpolate(arc.delay, point.slew, point.load), interpolate(arc.transition, point.slew, point.load))
        points.append(VerifyPoint(point.kind, point.slew, point.load, liberty, closed_value))
    return points, notes


def predicted_end(arc, point, header):
    """Last output crossing in ns from the start of the ramp, from the Liberty delay and transition."""
    full_swing = header.full_swing_time(point.slew, arc.input_edge)
    threshold = getattr(header, f"input_threshold_pct_{arc.input_edge}") / 100.0
    input_time = full_swing * (threshold if arc.input_edge == "rise" else 1.0 - threshold)
    delay, transition = point.liberty
    return max(input_time + delay + abs(transition) * header.slew_derate_from_library, full_swing)


def take_slowest(arc, point, measured):
    """Reference of a default group's point: the largest ngspice delay and, apart from it, the largest transition over
    the vectors, each judged at the bound of the vector it comes from."""
    if len(measured) != len(arc.vectors):
        raise VerifyError(f"{arc.label}: {len(measured)} ngspice values for {len(arc.vectors)} vectors")
    for value in measured:
        numbers = [getattr(value, figure, None) for figure in FIGURES]
        if not all(isinstance(number, (int, float)) and not isinstance(number, bool) and math.isfinite(number)
                   for number in numbers):
            raise VerifyError(f"{arc.label}: ngspice gave no finite delay and transition at slew {point.slew} ns "
                              f"and load {point.load} pF ({getattr(value, 'log', None)})")
    chosen = {figure: max(range(len(measured)), key=lambda index: getattr(measured[index], figure)) for figure in FIGURES}
    delay_from, transition_from = measured[chosen["delay"]], measured[chosen["transition"]]
    point.reference = Measurement(point.slew, point.load, delay_from.delay, transition_from.transition, delay_from.log)
    point.bounds = {figure: relative_bound(arc.vectors[index].position) for figure, index in chosen.items()}
    point.slowest = {figure: arc.vectors[index].when for figure, index in chosen.items()}
    point.measured = list(measured)


# SUMMARY
def histogram(judgements):
    ratios = [judgement.error / judgement.limit for judgement in judgements if judgement.model is not None]
    counts = np.histogram(ratios, bins=BINS)[0] if ratios else np.zeros(len(BINS) - 1, dtype=int)
    return [int(count) for count in counts]


def signoff_worst(points, judgements):
    """The point furthest over signoff's bound of 5 % or 2 ps, which holds the arcs of the class bound too."""
    plain = [judge(item.model, item.reference) for item in judgements]
    index = worst(plain)
    if index is None:
        return None
    point, judgement = points[index], plain[index]
    return {"ratio": judgement.ratio, "error_ps": judgement.error * 1e3, "bound_ps": judgement.limit * 1e3,
            "slew_ps": point.slew * 1e3, "load_ff": point.load * 1e3, "kind": point.kind}


@dataclass
class ArcResult:
    arc: Arc
    points: list
    notes: list
    relative: float  # of a default group, the widest bound of its vectors
    rows: list = field(default_factory=list)  # pending.ArcRow that leave the arc out of the library
    summaries: dict = field(default_factory=dict)

    def summarise(self):
        for evaluation in EVALUATIONS:
            entry = {}
            for figure in FIGURES:
                judgements = [point.judgement(evaluation, figure, self.relative) for point in self.points]
                index = worst(judgements)
                worst_point = None
                if index is not None:
                    point, judgement = self.points[index], judgements[index]
                    worst_point = {"error_ps": judgement.error * 1e3, "error_pct": judgement.percent,
                                   "bound_ps": judgement.limit * 1e3, "model_ps": judgement.model * 1e3,
                                   "ngspice_ps": judgement.reference * 1e3, "slew_ps": point.slew * 1e3,
                                   "load_ff": point.load * 1e3, "kind": point.kind,
                                   "vector": point.slowest[figure] if point.slowest else None}
                entry[figure] = {"points": len(judgements), "misses": sum(not item.passed for item in judgements),
                                 "no_value": sum(item.model is None for item in judgements),
                                 "histogram": histogram(judgements), "worst": worst_point,
                                 "signoff": signoff_worst(self.points, judgements)}
            self.summaries[evaluation] = entry
        return self

    @property
    def passed(self):
        return all(self.summaries["liberty"][figure]["misses"] == 0 for figure in FIGURES)

    def meets_signoff(self):
        """Every point within signoff's own 5 % or 2 ps, which knows no class bound; a default group against the
        vector slowest in ngspice."""
        return all(judge(point.liberty[FIGURES.index(figure)], getattr(point.reference, figure), RELATIVE).passed
                   for point in self.points for figure in FIGURES)

    def within_row(self):
        """For an arc left out of the library: each figure within the error its rows record, or within the bound.

        A default group left out by several rows is held to the largest error that any of them records."""
        failures = []
        whose = "its arc row records" if len(self.rows) == 1 else "its arc rows record"
        for figure in FIGURES:
            entry = self.summaries["liberty"][figure]
            recorded = [row.figures[figure] for row in self.rows if figure in row.figures]
            if not recorded:
                if entry["misses"]:
                    failures.append(f"{figure} misses the bound and {whose} no worst {figure}")
                continue
            allowed = max(recorded, key=abs)
            measured = entry["worst"]["error_ps"]
            if abs(measured) > abs(allowed) + ROW_DIGITS:
                failures.append(f"worst {figure} {measured:+.2f} ps is over the {allowed:+.2f} ps {whose}")
        return failures


# CELL
def load_fit(fit_dir, corner, subckt, variant="plain"):
    path = fit_path(fit_dir, corner, variant)
    if not path.is_file():
        raise VerifyError(f"no device fit at {path}; run impel fit --netlist {variant} first")
    fit = device_model.load(path)
    if fit.corner != corner or fit.variant != variant:
        raise VerifyError(f"{path} was fitted for {fit.corner} {fit.variant}, not {corner} {variant}")
    if fit.cell_digests.get(subckt.name) != subckt.digest:
        raise VerifyError(f"{path} was not fitted for the {variant} netlist of {subckt.name} ({subckt.path}); "
                          f"run impel fit --netlist {variant} with that cell")
    return fit


def cell_subckt(kit, cell_name, variant):
    try:
        return read_variant(kit, cell_name, variant)
    except NetlistError as error:
        raise VerifyError(str(error)) from None


def read_cell(path, cell_name):
    if not path.is_file():
        raise VerifyError(f"no Liberty for {cell_name} at {path}; run impel char first")
    library = read_library(path)
    cells = [cell for cell in library.cells if cell.name == cell_name]
    if len(cells) != 1:
        raise VerifyError(f"{path} holds {len(cells)} cells named {cell_name}")
    return library.header, cells[0]


@dataclass
class CellResult:
    cell: str
    corner: str
    seed: int
    liberty: str
    results: list
    sessions: list  # {"log", "points", "cpu_seconds"}
    same: list = field(default_factory=list)  # a line for each default group edge equal to its only vector
    transients: int = 0  # simulated, each shared by every point that asks for the same stimulus
    variant: str = "plain"

    @property
    def points(self):
        return sum(len(result.points) for result in self.results)

    @property
    def cpu_seconds(self):
        return sum(session["cpu_seconds"] for session in self.sessions)

    def verdicts(self):
        """(status, result, reasons) per arc: PASS, FAIL, or LEFT OUT for an arc within its row's figures that a row
        still needs."""
        stale = stale_rows(self.results)
        found = []
        for result in self.results:
            if not result.rows:
                found.append(("PASS" if result.passed else "FAIL", result, []))
                continue
            failures = result.within_row()
            failures += [f"every point meets {RELATIVE * 100:g} % of |ngspice| or {FLOOR * 1e3:g} ps, so the row "
                         f"{row.key} is stale; remove the row" for row in result.rows if row.key in stale]
            found.append(("FAIL" if failures else "LEFT OUT", result, failures))
        return found

    @property
    def passed(self):
        return all(status != "FAIL" for status, _, _ in self.verdicts())


def stale_rows(results):
    """Keys of the arc rows under which nothing would fail signoff: every arc or default group that the row leaves
    out meets 5 % or 2 ps at every point."""
    left_out = {}
    for result in results:
        for row in result.rows:
            left_out.setdefault(row.key, []).append(result)
    return {key for key, found in left_out.items() if all(result.meets_signoff() for result in found)}


def cell_rows(cell, rows):
    """The arc rows of one cell by (pin, edge, when), and by (pin, edge) the rows whose vector supplies some entry of
    the pin's default group, which the merge leaves out with it."""
    own = {}
    defaults = {}
    for (name, pin, edge, when), row in rows.items():
        if name != cell.name:
            continue
        named, default = named_groups(cell, row)
        own[pin, edge, when] = row
        if default is not None and supplies(named[0], default, edge, row.key):
            defaults.setdefault((pin, edge), []).append(row)
    return own, defaults


def verify_cell(cell, corner="tt_025C_1v80", lib_dir="build/lib", fit_dir="build/fit", seed=DEFAULT_SEED, pins=None,
                pending=None, kit_name="sky130A", variant="plain", progress=None):
    kit = kits.kit(kit_name)
    cell_name = kit.full_name(cell)
    settings = kit.corner(corner)
    subckt = cell_subckt(kit, cell_name, variant)
    path = library_folder(lib_dir, corner, variant) / f"{cell_name}.lib"
    header, liberty_cell = read_cell(path, cell_name)
    own_rows, default_rows = {}, {}
    if pending is not None:
        own_rows, default_rows = cell_rows(liberty_cell, arc_rows(read_pending(pending), pending, variant))
    analysed = analyse(subckt)
    arcs = liberty_arcs(liberty_cell, analysed, pins)
    defaults, same = default_arcs(liberty_cell, arcs, pins)
    fit = load_fit(fit_dir, corner, subckt, variant)

    # POINTS
    # A default group is simulated on every vector of its pin at each of its points.
    solvers = {(arc.pin, arc.when, arc.edge): build_arc(analysed, fit, arc.pin, arc.side, arc.edge, settings.vdd)
               for arc in arcs}
    results = []
    stimuli = []
    for arc in arcs + defaults:
        vectors = arc.vectors or [arc]
        solved = [(vector, solvers[vector.pin, vector.when, vector.edge]) for vector in vectors]
        points, notes = arc_points(cell_name, arc, solved, fit, header, seed)
        if arc.vectors:
            rows = default_rows.get((arc.pin, arc.edge), [])
            relative = max(relative_bound(vector.position) for vector in vectors)
        else:
            key = (arc.pin, arc.edge, arc.when)
            rows = [own_rows[key]] if key in own_rows else []
            relative = relative_bound(arc.position)
        results.append(ArcResult(arc, points, notes, relative, rows))
        stimuli += [stimulus(vector.pin, vector.side, vector.input_edge, point.slew, point.load, vector.edge,
                             predicted_end(vector, point, header)) for point in points for vector in vectors]

    # NGSPICE
    sessions = []
    short = cell_name.removeprefix(kit.prefix)
    distinct, where = shared_stimuli(stimuli)
    measured = measure_points(cell_name, distinct, corner=corner, variant=variant, thresholds=header,
                              tag=f"verify-{short}" if variant == "plain" else f"verify-{short}-{variant}", cache=False, kit_name=kit_name, sessions_cpu=sessions,
                              progress=progress)
    if len(measured) != len(distinct):
        raise VerifyError(f"ngspice gave {len(measured)} results for {len(distinct)} transients of {cell_name}")
    measured = [measured[index] for index in where]
    taken = 0
    for result in results:
        count = len(result.arc.vectors) or 1
        for point in result.points:
            found = measured[taken:taken + count]
            taken += count
            if result.arc.vectors:
                take_slowest(result.arc, point, found)
            else:
                point.reference = found[0]
    return CellResult(cell_name, corner, seed, str(path), [result.summarise() for result in results], sessions, same,
                      len(distinct), variant)


def shared_stimuli(stimuli):
    """One transient for each distinct stimulus, with the latest predicted end of its copies, and for every stimulus
    the index of its transient."""
    distinct, index, where = [], {}, []
    for item in stimuli:
        key = (item.pin, item.side, item.input_edge, item.output_edge, item.slew, item.load)
        if key not in index:
            index[key] = len(distinct)
            distinct.append(item)
        else:
            kept = distinct[index[key]]
            if kept.predicted_end is not None and (item.predicted_end is None or item.predicted_end > kept.predicted_end):
                distinct[index[key]] = replace(kept, predicted_end=item.predicted_end)
        where.append(index[key])
    return distinct, where


# TEXT
def signed(value, digits=2):
    text = f"{value:+.{digits}f}"
    return text[1:] if float(text) == 0.0 else text


def worst_text(entry):
    point = entry["worst"]
    if point is None:
        return f"no value at {entry['no_value']} points"
    percent = "" if point["error_pct"] is None else f" ({signed(point['error_pct'], 1)} %)"
    vector = "" if point.get("vector") is None else f", slowest when {point['vector']}"
    return (f"at slew {point['slew_ps']:.2f} ps and load {point['load_ff']:.2f} fF ({point['kind']}{vector}) "
            f"{signed(point['error_ps'])} ps{percent} where {point['bound_ps']:.2f} ps is allowed")


def signoff_text(entry):
    point = entry["signoff"]
    if point is None:
        return f"no value at {entry['no_value']} points"
    side = "over" if point["ratio"] > 1.0 else "within"
    return (f"worst ratio {point['ratio']:.3f} ({side}) at slew {point['slew_ps']:.2f} ps and load {point['load_ff']:.2f} fF "
            f"({point['kind']}), {signed(point['error_ps'])} ps where {point['bound_ps']:.2f} ps is allowed")


def bin_labels():
    labels = []
    for low, high in zip(BINS[:-1], BINS[1:]):
        if math.isinf(low):
            labels.append(f"< {high:g}")
        elif math.isinf(high):
            labels.append(f"> {low:g}")
        else:
            labels.append(f"{low:g}..{high:g}")
    return labels


def render_text(result):
    lines = [f"impel verify {result.cell} --spice: {result.corner}, {result.variant} netlist, seed {result.seed}, {result.points} points on "
             f"{result.transients} transients in {len(result.sessions)} ngspice sessions, {result.cpu_seconds:.1f} s of ngspice CPU",
             f"Liberty: {result.liberty}",
             f"bound: {RELATIVE * 100:g} % of |ngspice| or {FLOOR * 1e3:g} ps, whichever is larger; "
             f"{CLASS_BOUND * 100:g} % at {' and '.join(CLASS_POSITIONS)} positions", ""]
    labels = bin_labels()
    width = max(len(label) for label in labels) + 1
    for arc_result in result.results:
        arc = arc_result.arc
        if arc.vectors:
            whens = ", ".join(vector.when for vector in arc.vectors)
            lines.append(f"{arc.label} (slowest of when {whens}, input {arc.input_edge}, bound of the vector slowest in "
                         f"ngspice at each point, up to {arc_result.relative * 100:g} % or {FLOOR * 1e3:g} ps), "
                         f"{len(arc_result.points)} points")
        else:
            lines.append(f"{arc.label} ({arc.position}, input {arc.input_edge}, bound {arc_result.relative * 100:g} % "
                         f"or {FLOOR * 1e3:g} ps), {len(arc_result.points)} points")
        lines.append("  error / bound".ljust(43) + "".join(label.rjust(width) for label in labels))
        for evaluation in EVALUATIONS:
            name = "Liberty" if evaluation == "liberty" else "closed forms (reported only)"
            for figure in FIGURES:
                counts = arc_result.summaries[evaluation][figure]["histogram"]
                lines.append(f"  {figure:<11}{name:<30}" + "".join(str(count).rjust(width) for count in counts))
        for evaluation in EVALUATIONS:
            name = "Liberty" if evaluation == "liberty" else "closed forms"
            for figure in FIGURES:
                entry = arc_result.summaries[evaluation][figure]
                lines.append(f"  worst {figure} ({name}): {worst_text(entry)}, {entry['misses']} of {entry['points']} "
                             "points over the bound")
        for figure in FIGURES:
            lines.append(f"  {figure} against signoff's {RELATIVE * 100:g} % or {FLOOR * 1e3:g} ps (Liberty): "
                         f"{signoff_text(arc_result.summaries['liberty'][figure])}")
        for note in arc_result.notes:
            lines.append(f"  note: {note}")
        lines.append("")

    lines += result.same
    for status, arc_result, reasons in result.verdicts():
        arc = arc_result.arc
        figures = "; ".join(f"{figure} {worst_text(arc_result.summaries['liberty'][figure])}" for figure in FIGURES)
        line = f"{status} {result.cell} {arc.label}: {figures}"
        if status == "LEFT OUT":
            line += "; within the figures of its arc " + ("row" if len(arc_result.rows) == 1 else "rows")
        elif reasons:
            line += "; left out, but " + "; ".join(reasons)
        lines.append(line)
    return "\n".join(lines)


# JSON
def document(result):
    return {
        "cell": result.cell,
        "corner": result.corner,
        "netlist": result.variant,
        "seed": result.seed,
        "liberty": result.liberty,
        "date": datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC"),
        "ngspice": ngspice.version(),
        "options": transient.OPTIONS,
        "divisions": transient.DIVISIONS,
        "bound": {"relative": RELATIVE, "floor_ps": FLOOR * 1e3, "class": CLASS_BOUND, "class_positions": list(CLASS_POSITIONS)},
        "points": result.points,
        "transients": result.transients,
        "sessions": result.sessions,
        "cpu_seconds": result.cpu_seconds,
        "passed": result.passed,
        "same": result.same,
        "arcs": [{
            "pin": item.arc.pin,
            "when": item.arc.when,
            "default": bool(item.arc.vectors),
            "vectors": [vector.when for vector in item.arc.vectors],
            "side": None if item.arc.vectors else item.arc.side,
            "edge": item.arc.edge,
            "input_edge": item.arc.input_edge,
            "position": item.arc.position,
            "relative": item.relative,
            "signoff_ratio": {figure: None if item.summaries["liberty"][figure]["signoff"] is None
                              else item.summaries["liberty"][figure]["signoff"]["ratio"] for figure in FIGURES},
            "status": status,
            "rows": [{"key": row.key, "reason": row.reason} for row in item.rows],
            "reasons": reasons,
            "summary": item.summaries,
            "notes": item.notes,
            "points": [{
                "kind": point.kind,
                "slew_ps": point.slew * 1e3,
                "load_ff": point.load * 1e3,
                "ngspice_delay_ps": point.reference.delay * 1e3,
                "ngspice_transition_ps": point.reference.transition * 1e3,
                "liberty_delay_ps": point.liberty[0] * 1e3,
                "liberty_transition_ps": point.liberty[1] * 1e3,
                "closed_delay_ps": None if point.closed.delay is None else point.closed.delay * 1e3,
                "closed_transition_ps": None if point.closed.transition is None else point.closed.transition * 1e3,
                "closed_message": point.closed.message,
                "slowest": point.slowest,
                "vectors_ngspice": None if point.measured is None else [
                    {"when": vector.when, "delay_ps": value.delay * 1e3, "transition_ps": value.transition * 1e3}
                    for vector, value in zip(item.arc.vectors, point.measured)],
            } for point in item.points],
        } for status, item, reasons in result.verdicts()],
    }
