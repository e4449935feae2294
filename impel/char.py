import hashlib
import json
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from impel import kit as kits
from impel import ngspice
from impel.files import write_json
from impel.cell.netlist import NetlistError, read_variant
from impel.cell.network import analyse
from impel.device import model as device_model
from impel.liberty import grid
from impel.liberty.reader import read_library
from impel.liberty.shipped import LibertyError, read_cell_grids, read_header, read_lef_area
from impel.liberty.writer import CellModel, InputPin, Leakage, OutputPin, Table, TimingGroup, write_cell_library
from impel.solver import leakage
from impel.solver.capacitance import pin_capacitance
from impel.solver.circuit import SolverError
from impel.solver.evaluate import integrated_points
from impel.solver.reduce import build_arc

EDGES = ("rise", "fall")


class CharError(Exception):
    pass


def netlist_digest(subckts):
    # by name, so a reordered cell list or a repeated cell keeps its fit
    texts = {subckt.name: subckt.text for subckt in subckts}
    return hashlib.sha256("".join(texts[name] for name in sorted(texts)).encode()).hexdigest()


def library_folder(out_dir, corner, variant):
    return Path(out_dir) / (corner if variant == "plain" else f"{corner}_{variant}")


def fit_path(fit_dir, corner, variant):
    return Path(fit_dir) / corner / variant / "devices.json"


def load_fit(fit_dir, corner, variant, subckts):
    path = fit_path(fit_dir, corner, variant)
    fit = device_model.load(path)
    if fit.variant != variant or fit.corner != corner:
        raise CharError(f"{path} was fitted for {fit.corner} {fit.variant}, not {corner} {variant}; run impel fit for it")
    digest = netlist_digest(subckts)
    if fit.netlist_digest != digest:
        names = ", ".join(subckt.name for subckt in subckts)
        raise CharError(f"{path} was fitted for other netlists than {names} ({variant}); run impel fit --netlist {variant} with these cells")
    return fit


def slowest(tables):
    """Entry-wise slowest of the tables of every vector, for the timing group without a condition."""
    arrays = [np.asarray(table, dtype=float) for table in tables]
    if not arrays:
        raise CharError("no vector tables to take the slowest of")
    shapes = sorted({array.shape for array in arrays})
    if len(shapes) != 1:
        raise CharError(f"vector tables must be of one shape, not {' and '.join(str(shape) for shape in shapes)}")
    if arrays[0].ndim != 2:
        raise CharError(f"vector tables must be two-dimensional, not of shape {shapes[0]}")
    return np.stack(arrays).max(axis=0)


# ONE PIN
class ArcEvaluator:
    """Integrated delay and transition of one arc, each point evaluated once across refinement passes."""

    def __init__(self, arc, header):
        self.arc = arc
        self.header = header
        self.known = {}
        self.cpu = 0.0  # s, of the integrations

    def pairs(self, slews, loads):
        points = list(zip(np.asarray(slews, dtype=float).tolist(), np.asarray(loads, dtype=float).tolist()))
        wanted = [point for point in dict.fromkeys(points) if point not in self.known]
        if wanted:
            batch = np.array(wanted)
            start = time.process_time()
            delay, transition = integrated_points(self.arc, self.header, batch[:, 0], batch[:, 1])
            self.cpu += time.process_time() - start
            for point, pair in zip(wanted, zip(delay, transition)):
                self.known[point] = pair
        values = np.array([self.known[point] for point in points])
        return values[:, 0], values[:, 1]

    def tables(self, slews, loads):
        grid_slews, grid_loads = np.meshgrid(slews, loads, indexing="ij")
        delay, transition = self.pairs(grid_slews.ravel(), grid_loads.ravel())
        shape = (len(slews), len(loads))
        return delay.reshape(shape), transition.reshape(shape)


def pin_tables(cell, fit, header, pin, vdd, index_1, index_2):
    vectors = cell.vectors(pin)
    arcs = {}
    for number, vector in enumerate(vectors):
        for edge in EDGES:
            arcs[number, edge] = build_arc(cell, fit, pin, vector.side, edge, vdd)
    evaluators = {key: ArcEvaluator(arc, header) for key, arc in arcs.items()}

    def collect(method, slews, loads):
        tables = {}
        for (number, edge), evaluator in evaluators.items():
            delay, transition = getattr(evaluator, method)(slews, loads)
            tables[f"{number}:cell_{edge}"] = delay
            tables[f"{number}:{edge}_transition"] = transition
        return tables

    def evaluate(slews, loads):
        return collect("tables", slews, loads)

    def pairs(slews, loads):
        return collect("pairs", slews, loads)

    index_1, index_2, tables, miss = grid.refine_capped(evaluate, index_1, index_2, pairs=pairs)
    evaluated = {key: (len(evaluator.known), evaluator.cpu) for key, evaluator in evaluators.items()}
    return vectors, arcs, index_1, index_2, tables, miss, evaluated


def timing_groups(cell, pin, vectors, index_1, index_2, tables):
    groups = []
    names = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
    for number, vector in enumerate(vectors):
        values = {name: Table(list(index_1), list(index_2), tables[f"{number}:{name}"].tolist()) for name in names}
        groups.append(TimingGroup(pin, vector.sense, "combinational", vector.when, vector.sdf_cond, values))
    if len(vectors) > 1 or vectors[0].when:
        values = {}
        for name in names:
            worst = slowest([tables[f"{number}:{name}"] for number in range(len(vectors))])
            values[name] = Table(list(index_1), list(index_2), worst.tolist())
        groups.append(TimingGroup(pin, cell.timing_sense(pin), "combinational", "", "", values))
    return groups


# ONE CELL
@dataclass
class PinJob:
    cell: str
    pin: str
    corner: str
    variant: str
    pdk: str
    fit_path: str


def characterise_pin(job):
    """Tables of every vector and edge of one input, run in its own worker process."""
    start = time.process_time()
    kit = kits.kit(job.pdk)
    cell = analyse(read_variant(kit, job.cell, job.variant))
    fit = device_model.load(job.fit_path)
    header = read_header(kit.liberty(job.corner))
    grids = read_cell_grids(kit.liberty(job.corner), job.cell)
    vdd = kits.parse_corner(job.corner).vdd
    vectors, arcs, index_1, index_2, tables, miss, evaluated = pin_tables(cell, fit, header, job.pin, vdd, grids["index_1"], grids["index_2"])
    rise, fall = pin_capacitance(cell, fit, job.pin, vectors[0].side, vdd)
    summary = {"vectors": len(vectors), "slews": len(index_1), "loads": len(index_2),
               "positions": {f"{vector.when or '-'}:{edge}": arcs[number, edge].position
                             for number, vector in enumerate(vectors) for edge in EDGES},
               "evaluated": {f"{vector.when or '-'}:{edge}": evaluated[number, edge][0]
                             for number, vector in enumerate(vectors) for edge in EDGES}}
    if miss is not None:
        summary["grid_miss"] = {"table": miss.table, "slew": miss.slew, "load": miss.load,
                                "error_ps": miss.error * 1e3, "limit_ps": miss.limit * 1e3, "text": str(miss)}
    groups = timing_groups(cell, job.pin, vectors, index_1, index_2, tables)

    # CPU of each arc: its own integrations and an equal share of the pin's setup
    total = time.process_time() - start
    shared = (total - sum(cpu for _, cpu in evaluated.values())) / len(evaluated)
    summary["cpu_seconds"] = total
    summary["arc_cpu_seconds"] = {f"{vector.when or '-'}:{edge}": evaluated[number, edge][1] + shared
                                  for number, vector in enumerate(vectors) for edge in EDGES}
    return job, groups, InputPin(job.pin, (rise + fall) / 2.0 * 1e12, rise * 1e12, fall * 1e12), summary


# LEAKAGE
@dataclass
class LeakageJob:
    cell: str
    corner: str
    variant: str
    pdk: str
    fit_path: str


@dataclass
class CellLeakage:
    cell: str
    states: list  # StateLeakage of every full input state
    cpu_seconds: float


@dataclass
class Failure:
    cell: str
    error: str  # the pin or state whose balance did not converge, and where


def characterise_leakage(job):
    """Leakage of every input state of one cell, run in its own worker process."""
    start = time.process_time()
    kit = kits.kit(job.pdk)
    cell = analyse(read_variant(kit, job.cell, job.variant))
    fit = device_model.load(job.fit_path)
    vdd = kits.parse_corner(job.corner).vdd
    states = leakage.cell_leakage(cell, fit, vdd)
    return CellLeakage(job.cell, states, time.process_time() - start)


def leakage_groups(states, scale):
    """Leakage groups and cell_leakage_power, for scale W per leakage_power_unit."""
    if not states:
        raise CharError("no input state to write leakage for")
    groups = [Leakage(state.when, state.power / scale) for state in states]
    return groups, leakage.mean_power(states) / scale


def leakage_summary(result):
    worst = max(result.states, key=lambda state: state.power)
    return {"states": len(result.states), "mean_pw": leakage.mean_power(result.states) * 1e12,
            "worst_pw": worst.power * 1e12, "worst_state": worst.when, "cpu_seconds": result.cpu_seconds}


def run_job(job):
    """One job of the pool; a balance that does not converge fails the job's cell, and the other cells go on."""
    try:
        if isinstance(job, LeakageJob):
            return characterise_leakage(job)
        return characterise_pin(job)
    except SolverError as error:
        where = "leakage of" if isinstance(job, LeakageJob) else f"pin {job.pin}:"
        return Failure(job.cell, f"{where} {error}")


# CELL LIST
@dataclass
class Setup:
    kit: object
    names: list  # every cell of the list
    chosen: list  # the cells of this run
    cells: dict  # name -> analysed cell
    fit_path: str


def prepare(cells, corner, variant, pdk, fit_dir, only):
    kit = kits.kit(pdk)
    kit.corner(corner)
    names = list(dict.fromkeys(kit.full_name(cell) for cell in kits.read_cell_list(cells)))
    try:
        subckts = [read_variant(kit, name, variant) for name in names]
    except NetlistError as error:
        raise CharError(str(error)) from None
    load_fit(fit_dir, corner, variant, subckts)
    chosen = names
    if only:
        chosen = list(dict.fromkeys(kit.full_name(name) for name in only))
        unknown = sorted(set(chosen) - set(names))
        if unknown:
            raise CharError(f"{', '.join(unknown)} not in {cells}, so not in the fit")
    analysed = {subckt.name: analyse(subckt) for subckt in subckts}
    return Setup(kit, names, chosen, analysed, str(fit_path(fit_dir, corner, variant)))


def read_summaries(path, names):
    """char.json of an earlier run, only the cells still in the list; an unreadable one starts afresh."""
    if not path.is_file():
        return {}
    try:
        kept = json.loads(path.read_text())
    except json.JSONDecodeError:
        return {}
    return {name: value for name, value in kept.items() if name in names} if isinstance(kept, dict) else {}


def failed_cells(results):
    """Every failure of the results, by cell in the order of the results."""
    failures = {}
    for result in results:
        if isinstance(result, Failure):
            failures.setdefault(result.cell, []).append(result.error)
    return failures


def failure_error(failures):
    text = "; ".join(f"{name}: {error}" for name, errors in failures.items() for error in errors)
    return CharError(f"{text}; {'this cell is' if len(failures) == 1 else 'these cells are'} not written")


# ONE RUN
def run_char(cells, out_dir, corner, variant, pdk, fit_dir, only=None):
    setup = prepare(cells, corner, variant, pdk, fit_dir, only)
    kit = setup.kit
    header = read_header(kit.liberty(corner))
    scale = header.leakage_scale

    # ONE WORKER PER INPUT AND ONE PER CELL'S LEAKAGE
    leakage_jobs = [LeakageJob(name, corner, variant, pdk, setup.fit_path) for name in setup.chosen]
    pin_jobs = [PinJob(name, pin, corner, variant, pdk, setup.fit_path) for name in setup.chosen
                for pin in setup.cells[name].inputs]
    labels = [f"{job.cell} leakage" for job in leakage_jobs] + [f"{job.cell} {job.pin}" for job in pin_jobs]
    results = ngspice.run_many(run_job, leakage_jobs + pin_jobs, progress=ngspice.progress_lines("impel char", labels))
    failures = failed_cells(results)
    leakages = {result.cell: result for result in results[:len(leakage_jobs)]}
    pins = [result for result in results[len(leakage_jobs):] if not isinstance(result, Failure)]

    folder = library_folder(out_dir, corner, variant)
    folder.mkdir(parents=True, exist_ok=True)
    report = {}
    for name in setup.chosen:
        cell = setup.cells[name]
        if name in failures:
            continue
        timing, inputs, summary = [], [], {}
        for job, groups, pin, pin_summary in pins:
            if job.cell != name:
                continue
            timing.extend(groups)
            inputs.append(pin)
            summary[job.pin] = pin_summary
            if "grid_miss" in pin_summary:
                print(f"impel char: {name} {job.pin}: {pin_summary['grid_miss']['text']}")
        groups, mean = leakage_groups(leakages[name].states, scale)
        summary["leakage"] = leakage_summary(leakages[name])
        output = OutputPin(cell.output, cell.function, timing, None)
        model = CellModel(name, read_lef_area(kit.lef, name), inputs, output, groups, mean)
        target = folder / f"{name}.lib"
        write_cell_library(target, header, model, f"impel_{name}__{folder.name}")
        report[name] = summary
        print(f"impel char: wrote {target}")

    # cells of the list that this run left alone keep their summaries
    summary_path = folder / "char.json"
    merged = {name: value for name, value in read_summaries(summary_path, setup.names).items() if name not in report}
    merged.update(report)
    write_json(summary_path, dict(sorted(merged.items())))
    if failures:
        raise failure_error(failures)


def run_leakage_only(cells, out_dir, corner, variant, pdk, fit_dir, only=None):
    """Leakage groups and cell_leakage_power of the chosen cells, written into the Liberty files of a full run."""
    setup = prepare(cells, corner, variant, pdk, fit_dir, only)
    folder = library_folder(out_dir, corner, variant)
    libraries, scales = {}, {}
    for name in setup.chosen:
        target = folder / f"{name}.lib"
        try:
            library = read_library(target)
        except (LibertyError, OSError) as error:
            raise CharError(f"{target} cannot be read ({error}); run a full `impel char` for {name} first") from None
        if [model.name for model in library.cells] != [name]:
            raise CharError(f"{target} holds {', '.join(model.name for model in library.cells) or 'no cell'}, "
                            f"not {name} alone; run a full `impel char` for {name} first")
        libraries[name] = library
        scales[name] = library.header.leakage_scale

    jobs = [LeakageJob(name, corner, variant, pdk, setup.fit_path) for name in setup.chosen]
    labels = [f"{job.cell} leakage" for job in jobs]
    results = ngspice.run_many(run_job, jobs, progress=ngspice.progress_lines("impel char", labels))
    failures = failed_cells(results)
    results = {result.cell: result for result in results}

    summaries = read_summaries(folder / "char.json", setup.names)
    for name in setup.chosen:
        if name in failures:
            continue
        library = libraries[name]
        model = library.cells[0]
        model.leakage, model.cell_leakage_power = leakage_groups(results[name].states, scales[name])
        target = folder / f"{name}.lib"
        write_cell_library(target, library.header, model, library.name)
        summaries.setdefault(name, {})["leakage"] = leakage_summary(results[name])
        print(f"impel char: wrote the leakage of {target}")
    write_json(folder / "char.json", dict(sorted(summaries.items())))
    if failures:
        raise failure_error(failures)
