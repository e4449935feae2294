import argparse
import hashlib
import json
import resource
import sys
import time
from dataclasses import dataclass
from datetime import datetime, timezone
from pathlib import Path

import numpy as np

from impel import kit as kits
from impel import ngspice
from impel.cell.netlist import read_kit_cell
from impel.cell.network import analyse
from impel.char import fit_path
from impel.device import model as device_model
from impel.files import write_atomic
from impel.liberty.shipped import read_cell_grids, read_header
from impel.solver.closed import ClosedFormError
from impel.solver.closedarc import ClosedValue, closed_values, tinref_slew
from impel.solver.evaluate import integrated_points
from impel.solver.reduce import build_arc
from impel.verify import transient
from impel.verify.judge import FLOOR, RELATIVE, judge, worst
from impel.verify.points import PointError, zero_slews
from impel.verify.spice import input_edge as edge_of_input
from impel.verify.transient import measure_arc, shipped_thresholds

SWEEP_SLEWS = 20
TINREF_SIDE = 0.02  # closed-form points 2 % either side of Tinref
VARIANT = "plain"

# output edge per arc; the side inputs come from the cell's own vectors
ARCS = (
    ("inv_8", "A", "fall"),
    ("inv_8", "A", "rise"),
    ("nand4_1", "D", "fall"),
    ("nand4_1", "A", "fall"),
    ("nand4_1", "B", "fall"),
    ("nand4_1", "C", "fall"),
    ("nand4_1", "A", "rise"),
    ("nand4_1", "B", "rise"),
    ("nand4_1", "C", "rise"),
    ("nand4_1", "D", "rise"),
)
EVALUATIONS = ("closed", "integrated")
FIGURES = ("delay", "transition")


class FirstCellsError(Exception):
    pass


# POINTS
@dataclass
class Point:
    kind: str  # sweep, zero, tinref-, tinref+
    slew: float  # ns
    load: float  # pF
    reference: object  # transient.Measurement
    integrated: tuple  # delay ns, transition ns
    closed: ClosedValue

    def judgement(self, evaluation, figure):
        reference = getattr(self.reference, figure, None) if self.reference is not None else None
        if evaluation == "integrated":
            model = self.integrated[FIGURES.index(figure)]
        else:
            model = getattr(self.closed, figure)
        return judge(model, reference)


def sweep_points(slews, loads):
    low, high = min(slews), max(slews)
    return [(float(slew), float(load)) for load in (min(loads), max(loads)) for slew in np.geomspace(low, high, SWEEP_SLEWS)]


def zero_crossings(slews, delays):
    """Slews where the delay of a sweep changes sign, interpolated linearly in log slew."""
    try:
        return zero_slews(slews, delays, log=True)
    except PointError as error:
        raise FirstCellsError(f"the sweep: {error}") from None


# ARCS
@dataclass
class ArcResult:
    cell: str
    pin: str
    side: dict
    when: str
    output: str
    input_edge: str
    output_edge: str
    position: str
    points: list
    notes: list

    @property
    def label(self):
        short = self.cell.split("__")[-1]
        condition = f" when {self.when}" if self.when else ""
        return f"{short} {self.pin}{condition}, {self.output} {self.output_edge}"

    def summary(self, evaluation):
        figures = {}
        for figure in FIGURES:
            judgements = [point.judgement(evaluation, figure) for point in self.points]
            index = worst(judgements)
            entry = {
                "points": len(judgements),
                "misses": sum(not judgement.passed for judgement in judgements),
                "no_value": sum(judgement.model is None for judgement in judgements),
                "worst": None,
            }
            if index is not None:
                point, judgement = self.points[index], judgements[index]
                entry["worst"] = {
                    "error_ps": judgement.error * 1e3,
                    "error_pct": judgement.percent,
                    "bound_ps": judgement.limit * 1e3,
                    "model_ps": judgement.model * 1e3,
                    "ngspice_ps": judgement.reference * 1e3,
                    "slew_ps": point.slew * 1e3,
                    "load_ff": point.load * 1e3,
                    "kind": point.kind,
                }
            entry["passed"] = entry["misses"] == 0
            figures[figure] = entry
        figures["passed"] = all(figures[figure]["passed"] for figure in FIGURES)
        return figures


def measured(cell, pin, side, input_edge, output_edge, points, corner, thresholds, kit_name, tag, cache=True):
    results = measure_arc(cell, pin, side, input_edge, points, corner=corner, variant=VARIANT, thresholds=thresholds,
                          tag=tag, sessions=1, output_edge=output_edge, cache=cache, kit_name=kit_name)
    if len(results) != len(points) or any(result is None for result in results):
        raise FirstCellsError(f"{cell} {pin} {output_edge}: ngspice gave {len(results)} results for {len(points)} points")
    return results


def measure_first_arc(subckt, fit, header, thresholds, corner, kit_name, pin, output_edge, vector, grids):
    input_edge = edge_of_input(vector.sense, output_edge)
    short = subckt.name.split("__")[-1]
    tag = f"firstcells-{short}-{pin}-{output_edge}"
    slews, loads = grids["index_1"], grids["index_2"]

    # SWEEP AT THE END LOADS
    sweep = sweep_points(slews, loads)
    references = measured(subckt.name, pin, vector.side, input_edge, output_edge, sweep, corner, thresholds, kit_name,
                          f"{tag}-sweep")
    kinds = ["sweep"] * len(sweep)
    cell = analyse(subckt)
    arc = build_arc(cell, fit, pin, vector.side, output_edge, kits.parse_corner(corner).vdd)

    # ZERO CROSSING AND TINREF
    extra, notes = [], []
    for load in (min(loads), max(loads)):
        chosen = [index for index, point in enumerate(sweep) if point[1] == load]
        crossings = zero_crossings([sweep[index][0] for index in chosen], [references[index].delay for index in chosen])
        if not crossings:
            notes.append(f"The ngspice delay does not cross zero between {min(slews) * 1e3:.0f} and "
                         f"{max(slews) * 1e3:.0f} ps at {load * 1e3:.2f} fF.")
        extra += [("zero", slew, load) for slew in crossings]
        try:
            tinref = tinref_slew(arc, fit, header, input_edge, load)
        except ClosedFormError as error:
            notes.append(f"At {load * 1e3:.2f} fF the closed forms give no Tinref ({error}).")
            continue
        sides = [("tinref-", tinref * (1.0 - TINREF_SIDE)), ("tinref+", tinref * (1.0 + TINREF_SIDE))]
        if all(min(slews) <= slew <= max(slews) for _, slew in sides):
            extra += [(kind, slew, load) for kind, slew in sides]
        else:
            notes.append(f"At {load * 1e3:.2f} fF Tinref is reached at {tinref * 1e3:.2f} ps of input slew, outside the "
                         "grid slews, so no point was added for it.")
    if extra:
        points = [(slew, load) for _, slew, load in extra]
        references += measured(subckt.name, pin, vector.side, input_edge, output_edge, points, corner, thresholds,
                               kit_name, f"{tag}-extra")
        sweep += points
        kinds += [kind for kind, _, _ in extra]

    # BOTH EVALUATIONS
    slew_values = np.array([point[0] for point in sweep])
    load_values = np.array([point[1] for point in sweep])
    delay, transition = integrated_points(arc, header, slew_values, load_values)
    closed_found = closed_values(arc, fit, header, slew_values, load_values)
    points = [Point(kind, slew, load, reference, (float(delay[index]), float(transition[index])), closed_found[index])
              for index, (kind, (slew, load), reference) in enumerate(zip(kinds, sweep, references))]
    points.sort(key=lambda point: (point.load, point.slew))
    for point in points:
        point.judgement("integrated", "delay")  # a missing reference fails here, before any report
    return ArcResult(subckt.name, pin, dict(vector.side), vector.when, cell.output, input_edge, output_edge, arc.position,
                     points, notes)


# CPU TIME
def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def grid_cpu(subckt, fit, header, thresholds, corner, kit_name, pin, output_edge, vector, grids):
    """Process CPU of reduction and integrated evaluation on the shipped grid, and ngspice CPU of the same points."""
    vdd = kits.parse_corner(corner).vdd
    points = [(float(slew), float(load)) for slew in grids["index_1"] for load in grids["index_2"]]
    slews = np.array([point[0] for point in points])
    loads = np.array([point[1] for point in points])

    start = time.process_time()
    arc = build_arc(analyse(subckt), fit, pin, vector.side, output_edge, vdd)
    integrated_points(arc, header, slews, loads)
    model_seconds = time.process_time() - start

    start = children_cpu()
    short = subckt.name.split("__")[-1]
    measured(subckt.name, pin, vector.side, edge_of_input(vector.sense, output_edge), output_edge, points, corner,
             thresholds, kit_name, f"firstcells-{short}-{pin}-{output_edge}-grid", cache=False)
    ngspice_seconds = children_cpu() - start
    return {"points": len(points), "sessions": 1, "model_seconds": model_seconds, "ngspice_seconds": ngspice_seconds}


# FIT
def fit_identity(path):
    path = Path(path)
    try:
        data = path.read_bytes()
        stamp = datetime.fromtimestamp(path.stat().st_mtime, timezone.utc)
    except OSError as error:
        raise FirstCellsError(f"no device fit at {path} ({error.strerror}); run impel fit first") from None
    return {"path": path.as_posix(), "sha256": hashlib.sha256(data).hexdigest(),
            "modified": stamp.strftime("%Y-%m-%d %H:%M:%S UTC")}


def load_fit(fit_dir, corner, subckts):
    """The fit and its identity, read so that both come from the same file content."""
    path = fit_path(fit_dir, corner, VARIANT)
    identity = fit_identity(path)
    fit = device_model.load(path)
    if fit_identity(path)["sha256"] != identity["sha256"]:
        raise FirstCellsError(f"{path} changed while it was read; run again once impel fit has finished")
    if fit.corner != corner or fit.variant != VARIANT:
        raise FirstCellsError(f"{path} was fitted for {fit.corner} {fit.variant}, not {corner} {VARIANT}")
    for subckt in subckts:
        if fit.cell_digests.get(subckt.name) != subckt.digest:
            raise FirstCellsError(f"{path} was not fitted for the kit's {subckt.name}; run impel fit with that cell")
    identity.update(netlist_digest=fit.netlist_digest, cells=list(fit.cells))
    return fit, identity


# REPORT
def fixed(value, digits, sign=""):
    text = f"{value:{sign}.{digits}f}"
    return text.replace("-", "", 1).replace("+", "", 1) if float(text) == 0.0 else text


def ps(value):
    return "no value" if value is None else fixed(value * 1e3, 2)


def percent(judgement):
    if judgement.model is None:
        return "miss"
    text = "n/a" if judgement.percent is None else fixed(judgement.percent, 1)
    return text if judgement.passed else f"{text} miss"


def point_table(result, figure):
    name = "Delay" if figure == "delay" else "Slew (transition)"
    lines = [
        f"{name} (ps), error as model minus ngspice:",
        "",
        "| input slew (ps) | load (fF) | point | ngspice | closed | error | error (%) | integrated | error | error (%) |",
        "|---:|---:|---|---:|---:|---:|---:|---:|---:|---:|",
    ]
    for point in result.points:
        closed_judgement = point.judgement("closed", figure)
        integrated_judgement = point.judgement("integrated", figure)
        kind = point.kind if not point.closed.domain else f"{point.kind}, {point.closed.domain}"
        lines.append(
            f"| {point.slew * 1e3:.2f} | {point.load * 1e3:.2f} | {kind} | {ps(closed_judgement.reference)} "
            f"| {ps(closed_judgement.model)} | {ps(closed_judgement.error)} | {percent(closed_judgement)} "
            f"| {ps(integrated_judgement.model)} | {ps(integrated_judgement.error)} | {percent(integrated_judgement)} |")
    return lines


def worst_text(entry):
    worst_point = entry["worst"]
    if worst_point is None:
        return ["no value", "-", f"{entry['misses']} of {entry['points']}"]
    error = f"{fixed(worst_point['error_ps'], 2, '+')} ps"
    if worst_point["error_pct"] is not None:
        error += f" ({fixed(worst_point['error_pct'], 1, '+')} %)"
    return [error, f"{worst_point['slew_ps']:.2f} ps, {worst_point['load_ff']:.2f} fF", f"{entry['misses']} of {entry['points']}"]


def summary_table(results, summaries):
    lines = [
        "| arc | evaluation | worst delay error | at | delay misses | worst slew error | at | slew misses | result |",
        "|---|---|---:|---|---:|---:|---|---:|---|",
    ]
    for result in results:
        for evaluation in EVALUATIONS:
            entry = summaries[result.label][evaluation]
            cells = [result.label, evaluation, *worst_text(entry["delay"]), *worst_text(entry["transition"]),
                     "pass" if entry["passed"] else "miss"]
            lines.append("| " + " | ".join(cells) + " |")
    return lines


def miss_sentences(results, summaries, evaluation):
    sentences = []
    for result in results:
        entry = summaries[result.label][evaluation]
        if entry["passed"]:
            continue
        parts = []
        for figure in FIGURES:
            figure_entry = entry[figure]
            if figure_entry["misses"] == 0:
                continue
            worst_point = figure_entry["worst"]
            name = "delay" if figure == "delay" else "slew"
            text = f"the {name} at {figure_entry['misses']} of {figure_entry['points']} points"
            if figure_entry["no_value"]:
                text += f" ({figure_entry['no_value']} without a value)"
            if worst_point is not None:
                text += (f", worst {fixed(worst_point['error_ps'], 2, '+')} ps where {worst_point['bound_ps']:.2f} ps "
                         f"is allowed ({worst_point['slew_ps']:.2f} ps, {worst_point['load_ff']:.2f} fF)")
            parts.append(text)
        sentences.append(f"- {result.label} misses {', and '.join(parts)}.")
    return sentences


def closed_gaps(result):
    reasons = {}
    for point in result.points:
        if point.closed.delay is None:
            reasons.setdefault(point.closed.message, []).append(point)
    return [f"The closed forms give no value at {len(points)} points, from {min(p.slew for p in points) * 1e3:.2f} to "
            f"{max(p.slew for p in points) * 1e3:.2f} ps: {message}."
            for message, points in reasons.items()]


def render_report(document, results, summaries):
    fit = document["fit"]
    settings = document["reference"]
    lines = [
        "# First cells against ngspice",
        "",
        f"Made by `{document['command']}` on {document['date']}.",
        "",
        "We compare both evaluations of the charge balance with ngspice transients on the kit's plain netlists at "
        f"{document['corner']}. The closed forms are the paper's equations 18 to 23 (\"Delay Model for Static CMOS "
        "Complex Gates\", Section III), and the integrated evaluation is the one the Liberty tables are written from. "
        f"A point passes when |model - ngspice| is at most {RELATIVE * 100:.0f} % of |ngspice| or "
        f"{FLOOR * 1e3:.0f} ps, whichever is larger, for the delay and the transition separately.",
        "",
        "## Setup",
        "",
        "| item | value |",
        "|---|---|",
        f"| device fit | {fit['path']}, sha256 {fit['sha256'][:16]}, written {fit['modified']} |",
        f"| fit netlists | {fit['netlist_digest'][:16]} ({', '.join(fit['cells'])}) |",
        f"| simulator | {settings['ngspice']}, options `{settings['options']}` |",
        f"| time step | Tin/{settings['divisions']} while the input moves |",
        f"| input | linear ramp, Tin = slew x {settings['derate']:g} / {settings['slew_fraction']:g} |",
        f"| delay thresholds | input {settings['input']} %, output {settings['output']} % |",
        f"| slew thresholds | {settings['lower']} % and {settings['upper']} % |",
        "",
        f"Each arc is measured at {SWEEP_SLEWS} slews spread in log scale over the shipped grid's slews, at its smallest "
        "and largest load. Where the ngspice delay changes sign in that sweep, the crossing slew (interpolated in log "
        f"slew) is measured as well, and so are the slews {TINREF_SIDE * 100:.0f} % either side of the closed forms' "
        "Tinref. The point column names the kind of point and the closed-form domain used there. ngspice results are "
        "reused from the deck-hash cache where a deck is unchanged.",
        "",
    ]

    # PER ARC
    for result in results:
        lines += [f"## {result.label}", "",
                  f"Input {result.pin} {result.input_edge}, {result.position} position in the conducting stack.", ""]
        for figure in FIGURES:
            lines += point_table(result, figure) + [""]
        notes = result.notes + closed_gaps(result)
        if notes:
            lines += [" ".join(notes), ""]

    # SUMMARY
    lines += ["## Summary", "",
              "The worst point of each arc is the one with the largest error relative to its bound.", ""]
    lines += summary_table(results, summaries) + [""]
    for evaluation in ("integrated", "closed"):
        sentences = miss_sentences(results, summaries, evaluation)
        if sentences:
            lines += [f"Misses of the {evaluation} evaluation:", ""] + sentences + [""]
        else:
            lines += [f"Every arc meets the bound with the {evaluation} evaluation at every point measured.", ""]

    # CPU
    cpu = document["cpu"]
    lines += [
        "## CPU time",
        "",
        "Both figures were taken in the same run on the shipped 7 x 7 grid of each arc. The model column is the process "
        "CPU time of the stack reduction and the integrated evaluation. The ngspice column is the CPU time of its "
        "transients, run without the cache, one session per arc, each session loading the kit's models once.",
        "",
        "| arc | points | model (s) | ngspice (s) | ngspice / model |",
        "|---|---:|---:|---:|---:|",
    ]
    for label, entry in cpu["arcs"].items():
        lines.append(f"| {label} | {entry['points']} | {entry['model_seconds']:.2f} | {entry['ngspice_seconds']:.2f} "
                     f"| {entry['ngspice_seconds'] / entry['model_seconds']:.1f} |")
    lines.append(f"| all | {cpu['points']} | {cpu['model_seconds']:.2f} | {cpu['ngspice_seconds']:.2f} "
                 f"| {cpu['ngspice_seconds'] / cpu['model_seconds']:.1f} |")
    lines.append("")
    return "\n".join(lines)


def json_entry(result, summaries):
    return {
        "cell": result.cell,
        "pin": result.pin,
        "side": result.side,
        "when": result.when,
        "input_edge": result.input_edge,
        "output_edge": result.output_edge,
        "position": result.position,
        "integrated": summaries[result.label]["integrated"],
        "closed": summaries[result.label]["closed"],
        "points": [{
            "kind": point.kind,
            "slew_ps": point.slew * 1e3,
            "load_ff": point.load * 1e3,
            "ngspice_delay_ps": point.reference.delay * 1e3,
            "ngspice_transition_ps": point.reference.transition * 1e3,
            "integrated_delay_ps": point.integrated[0] * 1e3,
            "integrated_transition_ps": point.integrated[1] * 1e3,
            "closed_delay_ps": None if point.closed.delay is None else point.closed.delay * 1e3,
            "closed_transition_ps": None if point.closed.transition is None else point.closed.transition * 1e3,
            "closed_domain": point.closed.domain,
            "closed_message": point.closed.message,
        } for point in result.points],
    }


# MAIN
def both(rise, fall):
    return f"{rise:g}" if rise == fall else f"{rise:g} (rise), {fall:g} (fall)"


def first_cells(corner, fit_dir, kit_name="sky130A"):
    kit = kits.kit(kit_name)
    subckts = {name: read_kit_cell(name, kit_name) for name in dict.fromkeys(cell for cell, _, _ in ARCS)}
    fit, identity = load_fit(fit_dir, corner, subckts.values())
    liberty = kit.liberty(corner)
    header = read_header(liberty)
    thresholds = shipped_thresholds(corner, kit_name)

    # ARC POINTS
    jobs = []
    for name, pin, output_edge in ARCS:
        subckt = subckts[name]
        grids = read_cell_grids(liberty, subckt.name)
        for vector in analyse(subckt).vectors(pin):
            jobs.append((subckt, pin, output_edge, vector, grids))
    results = [measure_first_arc(subckt, fit, header, thresholds, corner, kit_name, pin, output_edge, vector, grids)
               for subckt, pin, output_edge, vector, grids in jobs]

    # CPU ON THE GRID
    cpu = {}
    for (subckt, pin, output_edge, vector, grids), result in zip(jobs, results):
        cpu[result.label] = grid_cpu(subckt, fit, header, thresholds, corner, kit_name, pin, output_edge, vector, grids)

    document = {
        "corner": corner,
        "fit": identity,
        "bound": {"relative": RELATIVE, "floor_ps": FLOOR * 1e3},
        "reference": {
            "ngspice": ngspice.version(),
            "options": transient.OPTIONS,
            "divisions": transient.DIVISIONS,
            "derate": thresholds.derate,
            "slew_fraction": header.slew_fraction(),
            "input": both(thresholds.input_rise, thresholds.input_fall),
            "output": both(thresholds.output_rise, thresholds.output_fall),
            "lower": both(thresholds.lower_rise, thresholds.lower_fall),
            "upper": both(thresholds.upper_rise, thresholds.upper_fall),
        },
        "cpu": {
            "arcs": cpu,
            "points": sum(entry["points"] for entry in cpu.values()),
            "model_seconds": sum(entry["model_seconds"] for entry in cpu.values()),
            "ngspice_seconds": sum(entry["ngspice_seconds"] for entry in cpu.values()),
        },
    }
    return document, results


def build_parser():
    parser = argparse.ArgumentParser(prog="python -m impel.verify.firstcells",
                                     description="inv_8 and nand4_1 arcs of both evaluations against ngspice")
    parser.add_argument("--corner", default="tt_025C_1v80")
    parser.add_argument("-o", "--output", default="reports/first-cells.md")
    parser.add_argument("--fit", default="build/fit")
    parser.add_argument("--json", default=str(ngspice.BUILD / "verify" / "first-cells.json"))
    parser.add_argument("--pdk", default="sky130A")
    return parser


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    args = build_parser().parse_args(argv)
    try:
        document, results = first_cells(args.corner, args.fit, args.pdk)
        document["command"] = " ".join(["python -m impel.verify.firstcells", *argv])
        document["date"] = datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
        summaries = {result.label: {evaluation: result.summary(evaluation) for evaluation in EVALUATIONS}
                     for result in results}
        document["arcs"] = [json_entry(result, summaries) for result in results]
        report = render_report(document, results, summaries)
        text = json.dumps(document, indent=1) + "\n"
    except Exception as error:  # names what failed and writes nothing
        print(f"impel firstcells: {type(error).__name__}: {error}", file=sys.stderr)
        return 1
    write_atomic(args.json, text)
    write_atomic(args.output, report)
    print(f"impel firstcells: wrote {args.output} and {args.json}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
