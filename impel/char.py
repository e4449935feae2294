import hashlib
import json
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from impel import kit as kits
from impel import ngspice
from impel.files import write_json
from impel.cell.netlist import read_spice
from impel.cell.network import analyse
from impel.device import model as device_model
from impel.liberty import grid
from impel.liberty.shipped import read_cell_grids, read_header, read_lef_area
from impel.liberty.writer import CellModel, InputPin, OutputPin, Table, TimingGroup, write_cell_library
from impel.solver.capacitance import pin_capacitance
from impel.solver.evaluate import integrated_points
from impel.solver.reduce import build_arc

EDGES = ("rise", "fall")


class CharError(Exception):
    pass


def netlist_digest(subckts):
    # by name, so a reordered cell list or a repeated cell keeps its fit
    texts = {subckt.name: subckt.text for subckt in subckts}
    return hashlib.sha256("".join(texts[name] for name in sorted(texts)).encode()).hexdigest()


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
    stacked = np.stack([np.asarray(table, dtype=float) for table in tables])
    if stacked.ndim != 3:
        raise CharError("vector tables must be two-dimensional and of one shape")
    return stacked.max(axis=0)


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
    cell = analyse(read_spice(kit.spice, job.cell))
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


def run_char(cells, out_dir, corner, variant, pdk, fit_dir, only=None):
    kit = kits.kit(pdk)
    kit.corner(corner)
    names = list(dict.fromkeys(kit.full_name(cell) for cell in kits.read_cell_list(cells)))
    if variant != "plain":
        raise CharError(f"netlist variant {variant} is not built yet; only plain is")
    subckts = [read_spice(kit.spice, name) for name in names]
    load_fit(fit_dir, corner, variant, subckts)
    header = read_header(kit.liberty(corner))
    chosen = names
    if only:
        chosen = [kit.full_name(name) for name in only]
        unknown = sorted(set(chosen) - set(names))
        if unknown:
            raise CharError(f"{', '.join(unknown)} not in {cells}, so not in the fit")

    # ONE WORKER PER INPUT
    cells_by_name = {subckt.name: analyse(subckt) for subckt in subckts}
    path = str(fit_path(fit_dir, corner, variant))
    jobs = [PinJob(name, pin, corner, variant, pdk, path) for name in chosen for pin in cells_by_name[name].inputs]
    results = ngspice.run_many(characterise_pin, jobs)

    folder = Path(out_dir) / corner
    folder.mkdir(parents=True, exist_ok=True)
    report = {}
    for name in chosen:
        cell = cells_by_name[name]
        timing, inputs, summary = [], [], {}
        for job, groups, pin, pin_summary in results:
            if job.cell != name:
                continue
            timing.extend(groups)
            inputs.append(pin)
            summary[job.pin] = pin_summary
            if "grid_miss" in pin_summary:
                print(f"impel char: {name} {job.pin}: {pin_summary['grid_miss']['text']}")
        output = OutputPin(cell.output, cell.function, timing, None)
        model = CellModel(name, read_lef_area(kit.lef, name), inputs, output)
        target = folder / f"{name}.lib"
        write_cell_library(target, header, model, f"impel_{name}__{corner}")
        report[name] = summary
        print(f"impel char: wrote {target}")
    # cells of the list that this run left alone keep their summaries
    summary_path = folder / "char.json"
    kept = {}
    if summary_path.is_file():
        try:
            kept = json.loads(summary_path.read_text())
        except json.JSONDecodeError:
            kept = {}
    merged = {name: value for name, value in kept.items() if name in names and name not in report}
    merged.update(report)
    write_json(summary_path, dict(sorted(merged.items())))
