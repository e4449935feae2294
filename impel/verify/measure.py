import resource
from pathlib import Path

import numpy as np

from impel import kit as kits
from impel.files import write_json
from impel.liberty.shipped import read_cell_grids
from impel.ngspice import BUILD, workers
from impel.verify import transient
from impel.verify.transient import EDGES, measure_arc, shipped_thresholds


class CrossingError(Exception):
    pass


# CROSSINGS
def crossing(times, values, level, edge, occurrence=1):
    """Time of a crossing of level, interpolated linearly between samples as ngspice's meas does."""
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.ndim != 1 or times.shape != values.shape or len(times) < 2:
        raise CrossingError(f"a waveform needs two or more (time, value) samples, not shapes {times.shape} and {values.shape}")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(values))):
        raise CrossingError("the waveform holds a value that is not finite")
    if np.any(np.diff(times) < 0.0):
        raise CrossingError("the waveform's time does not increase")
    if edge not in EDGES:
        raise CrossingError(f"edge '{edge}' is neither rise nor fall")

    before, after = values[:-1], values[1:]
    if edge == "rise":
        found = np.nonzero((before < level) & (after >= level))[0]
    else:
        found = np.nonzero((before > level) & (after <= level))[0]
    if len(found) < occurrence:
        raise CrossingError(f"the waveform has {len(found)} {edge} crossings of {level} V, not {occurrence}")

    index = found[occurrence - 1]
    span = values[index + 1] - values[index]
    return times[index] + (level - values[index]) * (times[index + 1] - times[index]) / span


# REFERENCE ARCS
FIRST_ARCS = [
    ("sky130_fd_sc_hd__inv_8", "A", {}, "rise"),
    ("sky130_fd_sc_hd__inv_8", "A", {}, "fall"),
    ("sky130_fd_sc_hd__nand4_1", "D", {"A": 1, "B": 1, "C": 1}, "rise"),
    ("sky130_fd_sc_hd__nand4_1", "A", {"B": 1, "C": 1, "D": 1}, "rise"),
]
SWEEP_SLEWS = 20


def shipped_grid(cell, corner="tt_025C_1v80", kit_name="sky130A"):
    grids = read_cell_grids(kits.kit(kit_name).liberty(corner), cell)
    return grids["index_1"], grids["index_2"]


def log_slews(low, high, count):
    return [float(value) for value in np.geomspace(low, high, count)]


def records(arc, measurements, group):
    cell, pin, side, input_edge = arc
    output_edge = "fall" if input_edge == "rise" else "rise"
    return [{
        "cell": cell,
        "pin": pin,
        "side": dict(side),
        "input_edge": input_edge,
        "output_edge": output_edge,
        "slew": measurement.slew,
        "load": measurement.load,
        "delay": measurement.delay,
        "transition": measurement.transition,
        "points": group,
    } for measurement in measurements]


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def arc_tag(arc, group):
    cell, pin, side, input_edge = arc
    return f"{cell.split('__')[-1]}-{pin}-{input_edge}-{group}"


def first_cells(folder=None, corner="tt_025C_1v80", kit_name="sky130A"):
    """Reference delays of the first arcs: a log sweep at both end loads, then the shipped grid, timed."""
    folder = Path(folder or BUILD / "reference")
    thresholds = shipped_thresholds(corner, kit_name)
    grids = [shipped_grid(arc[0], corner, kit_name) for arc in FIRST_ARCS]

    # SWEEP AT THE END LOADS
    found = []
    for arc, (slews, loads) in zip(FIRST_ARCS, grids):
        points = [(slew, load) for load in (min(loads), max(loads)) for slew in log_slews(min(slews), max(slews), SWEEP_SLEWS)]
        measured = measure_arc(*arc, points, corner=corner, thresholds=thresholds, tag=arc_tag(arc, "sweep"), kit_name=kit_name)
        found.extend(records(arc, measured, "sweep"))

    # SHIPPED GRID, TIMED
    start = children_cpu()
    count = 0
    sessions = 0
    for arc, (slews, loads) in zip(FIRST_ARCS, grids):
        points = [(slew, load) for slew in slews for load in loads]
        measured = measure_arc(*arc, points, corner=corner, thresholds=thresholds, tag=arc_tag(arc, "grid"), cache=False,
                               kit_name=kit_name)
        found.extend(records(arc, measured, "grid"))
        count += len(points)
        sessions += len({measurement.log for measurement in measured})
    grid_cpu = children_cpu() - start

    # ONE-POINT SESSION
    start = children_cpu()
    arc = FIRST_ARCS[0]
    slews, loads = grids[0]
    measure_arc(*arc, [(min(slews), min(loads))], corner=corner, thresholds=thresholds, tag=arc_tag(arc, "single"),
                sessions=1, cache=False, kit_name=kit_name)
    single_cpu = children_cpu() - start

    timing = {
        "transients": count,
        "sessions": sessions,
        "jobs": workers(),
        "cpu_seconds": round(grid_cpu, 3),
        "cpu_per_transient": round(grid_cpu / count, 4),
        "one_point_session_cpu_seconds": round(single_cpu, 3),
        "cpu_per_transient_without_loads": round((grid_cpu - sessions * single_cpu) / count, 4),
        "options": transient.OPTIONS,
        "divisions": transient.DIVISIONS,
        "corner": corner,
    }
    write_json(folder / "first-cells.json", found)
    write_json(folder / "grid-cpu.json", timing)
    return found, timing


def main():
    found, timing = first_cells()
    inv_fall = [record for record in found if record["cell"] == "sky130_fd_sc_hd__inv_8" and record["output_edge"] == "fall"
                and record["points"] == "grid"]
    slowest = max(record["slew"] for record in inv_fall)
    lightest = min(record["load"] for record in inv_fall)
    corner = next(record for record in inv_fall if record["slew"] == slowest and record["load"] == lightest)
    print(f"inv_8 cell_fall at slew {slowest} ns and load {lightest} pF: delay {corner['delay'] * 1e3:.2f} ps")
    print(f"grid: {timing['transients']} transients in {timing['sessions']} sessions, ngspice CPU {timing['cpu_seconds']} s")


if __name__ == "__main__":
    main()
