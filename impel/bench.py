import argparse
import json
import shutil
import subprocess
import sys
from datetime import datetime, timezone
from pathlib import Path

from impel import kit as kits
from impel.cell.netlist import read_spice
from impel.cell.network import analyse
from impel.files import write_atomic
from impel.liberty.shipped import read_cell_grids
from impel.liberty.table import interpolate
from impel.ngspice import BUILD, children_cpu, run_many, workers
from impel.verify.spice import VerifyPoint, liberty_arcs, predicted_end, read_cell
from impel.verify.transient import measure_points, stimulus

AIM = 0.1  # model CPU per written point over ngspice CPU per transient
BUDGET_MINUTES = 15.0  # impel char of the plain first-release cells with the fault rebuilds
RELEASE_CELLS = "cells.txt"  # the plain first-release cells
EXTRACTED_CELLS = "cells_extracted.txt"  # the cells of the extracted library, also in the architecture's line
FAULT_CELLS = ("sky130_fd_sc_hd__nand4_1", "sky130_fd_sc_hd__inv_8")  # rebuilt by the planted faults
STEP_NAMES = {
    "packages": "Python packages (make venv)",
    "pytest": "pytest unit tests",
    "fit": "impel fit",
    "char": "impel char, every cell of cells.txt",
    "merge": "merge and the pending check",
    "verify": "impel verify --spice, every cell",
    "leakage": "impel verify --leakage, every cell",
    "signoff": "signoff run, with the fault rebuilds",
    "extract": "impel extract, every cell of cells_extracted.txt",
    "fit-extracted": "impel fit --netlist extracted",
    "char-extracted": "impel char --netlist extracted",
    "merge-extracted": "merge of the extracted library and its pending check",
    "verify-extracted": "impel verify --spice and --leakage, extracted netlists",
    "signoff-extracted": "signoff run of the extracted library, with the fault rebuilds",
    "compare": "impel compare against the kit's tables",
}


class BenchError(Exception):
    pass


# ARCS OF A CELL LIST
def list_arcs(path, kit):
    """Arcs of every cell of a list by cell: both output edges of every sensitising vector of every input.

    The kit's netlist is read for the extracted cells too, because extraction changes no vector."""
    found = {}
    for cell in kits.read_cell_list(path):
        name = kit.full_name(cell)
        analysed = analyse(read_spice(kit.spice, name))
        found[name] = sum(2 * len(analysed.vectors(pin)) for pin in analysed.inputs)
    return found


# MODEL
def run_char(cells_file, corner, fit_dir, folder):
    """CPU of impel char for the whole cell list, its own process and every worker it starts."""
    command = [sys.executable, "-m", "impel.cli", "char", str(cells_file), "-o", str(folder), "--corner", corner,
               "--fit", str(fit_dir)]
    before = children_cpu()
    result = subprocess.run(command, capture_output=True, text=True, check=False)
    seconds = children_cpu() - before
    if result.returncode != 0:
        raise BenchError(f"impel char exited with {result.returncode}:\n{result.stderr[-2000:]}")
    summary_path = Path(folder) / corner / "char.json"
    try:
        summary = json.loads(summary_path.read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise BenchError(f"impel char left no readable {summary_path}: {error}") from error
    return seconds, summary


def arc_cpu(summary, cell, arc):
    """The model CPU of one arc and its written points, from char.json."""
    try:
        pin = summary[cell][arc.pin]
        seconds = pin["arc_cpu_seconds"][f"{arc.when or '-'}:{arc.edge}"]
        points = pin["slews"] * pin["loads"]
    except KeyError as error:
        raise BenchError(f"char.json has no CPU figure for {cell} {arc.label}: missing {error}") from error
    return seconds, points


# NGSPICE ON THE SHIPPED GRID
def grid_stimuli(arc, header, slews, loads):
    stimuli = []
    for slew in slews:
        for load in loads:
            values = (interpolate(arc.delay, slew, load), interpolate(arc.transition, slew, load))
            point = VerifyPoint("grid", slew, load, values, None)
            stimuli.append(stimulus(arc.pin, arc.side, arc.input_edge, slew, load, arc.edge,
                                    predicted_end(arc, point, header)))
    return stimuli


def ngspice_cpu(cell_name, stimuli, header, corner, tag, sessions=None):
    """CPU of the sessions and, within it, of their transient analyses (rusage trantime)."""
    measured = []
    measure_points(cell_name, stimuli, corner=corner, thresholds=header, tag=tag, sessions=sessions, cache=False,
                   sessions_cpu=measured)
    if not measured:
        raise BenchError(f"no ngspice session reported its CPU for {cell_name} ({tag})")
    return (sum(session["cpu_seconds"] for session in measured),
            sum(session["transient_seconds"] for session in measured))


def arc_session(job):
    name, stimuli, header, corner, tag = job
    return ngspice_cpu(name, stimuli, header, corner, tag, sessions=1)


# CI STEPS
def read_steps(path):
    """Rows of name, user s, system s and wall s, as /usr/bin/time wrote them for each step of .ci/run."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no step log at {path}; it is written by .ci/run")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        parts = line.split()
        if not parts or parts[0] == "Command":
            continue
        if len(parts) != 4 or parts[0] not in STEP_NAMES:
            raise BenchError(f"{path}:{number}: cannot read step line '{line}'")
        try:
            user, system, wall = (float(value) for value in parts[1:])
        except ValueError as error:
            raise BenchError(f"{path}:{number}: cannot read step line '{line}'") from error
        rows.append((parts[0], user, system, wall))
    missing = [name for name in STEP_NAMES if name not in {row[0] for row in rows}]
    if missing:
        raise BenchError(f"{path} lacks the steps {', '.join(missing)}")
    return rows


def fault_share(report_path):
    """The share of signoff's time spent in its faults check, from the wall seconds of its report.json."""
    try:
        checks = json.loads(Path(report_path).read_text())["checks"]
        seconds = {name: float(check["seconds"]) for name, check in checks.items()}
    except (OSError, json.JSONDecodeError, KeyError, TypeError, ValueError) as error:
        raise BenchError(f"cannot read the check times of {report_path}: {error}") from error
    if "faults" not in seconds or sum(seconds.values()) <= 0.0:
        raise BenchError(f"{report_path} has no time for the faults check")
    return seconds["faults"] / sum(seconds.values())


def projected_steps(rows, char_minutes, arcs, faults, release_arcs):
    """CPU minutes of each step for the plain release cells: char from the per-arc projection, verify and
    signoff's checks other than faults in proportion to the arcs, and the rest as measured."""
    scale = release_arcs / arcs
    projected = {}
    for name, user, system, _ in rows:
        minutes = (user + system) / 60.0
        if name == "char":
            minutes = char_minutes
        elif name == "verify":
            minutes *= scale
        elif name == "signoff":
            minutes = minutes * faults + minutes * (1.0 - faults) * scale
        projected[name] = minutes
    return projected


def steps_table(rows, source, projected=None):
    lines = [f"CPU of each step of .ci/run, from {source}, written by `/usr/bin/time` around each step:", ""]
    if projected is None:
        lines += ["| step | CPU (min) | wall (min) |", "|---|---:|---:|"]
    else:
        lines += ["| step | CPU (min) | wall (min) | release cells, projected CPU (min) |", "|---|---:|---:|---:|"]
    for name, user, system, wall in rows:
        extra = "" if projected is None else f" {projected[name]:.1f} |"
        lines.append(f"| {STEP_NAMES[name]} | {(user + system) / 60:.1f} | {wall / 60:.1f} |{extra}")
    cpu = sum(user + system for _, user, system, _ in rows)
    wall = sum(row[3] for row in rows)
    extra = "" if projected is None else f" {sum(projected.values()):.1f} |"
    lines += [f"| total | {cpu / 60:.1f} | {wall / 60:.1f} |{extra}", ""]
    return lines


# REPORT
def projection(char_seconds, arcs, fault_arcs, release_arcs):
    """CPU minutes of impel char for the plain release cells and the fault rebuilds, at the measured mean per arc."""
    mean = char_seconds / arcs
    return mean, mean * (release_arcs + fault_arcs) / 60.0


def render(rows, char_seconds, load_seconds, fault_arcs, release, extracted, command, date, corner, steps):
    """release and extracted hold the arcs of each cell of the two cell lists, from list_arcs."""
    arcs = len(rows)
    release_arcs, extracted_arcs = sum(release.values()), sum(extracted.values())
    mean, minutes = projection(char_seconds, arcs, fault_arcs, release_arcs)
    lines = [
        "# Performance",
        "",
        f"Made by `{command}` on {date}, at {corner}, with {workers()} workers.",
        "",
        "The model column is the CPU of `impel char` spent on one arc, its integrations and an equal share of its "
        "pin's setup (stack reduction, stack factors, pin capacitance), divided by the points of its written tables "
        "(one point carries a delay and a transition). The ngspice column is the CPU of one transient at each point "
        "of the shipped 7 x 7 grid of the same arc, one session per arc, as ngspice's `rusage trantime` reports it "
        f"after each analysis, so the model load is not in it. The aim is a ratio of at most {AIM:g}.",
        "",
        "| cell | arc | position | written points | model CPU (s) | model per point (ms) | ngspice per transient (ms) | "
        "model / ngspice |",
        "|---|---|---|---:|---:|---:|---:|---:|",
    ]
    over = []
    for row in rows:
        model = row["model_seconds"] / row["points"]
        reference = row["transient_seconds"] / row["transients"]
        if reference <= 0:
            raise BenchError(f"{row['cell']} {row['arc']}: ngspice reported no transient CPU")
        ratio = model / reference
        short = row["cell"].split("__")[-1]
        lines.append(f"| {short} | {row['arc']} | {row['position']} | {row['points']} | {row['model_seconds']:.2f} | "
                     f"{model * 1e3:.1f} | {reference * 1e3:.1f} | {ratio:.2f} |")
        if ratio > AIM:
            over.append(f"{short} {row['arc']} ({ratio:.2f})")
    model_total = sum(row["model_seconds"] for row in rows)
    lines += ["", "| cell | vectors | arcs | model CPU (s) | per arc (s) |", "|---|---:|---:|---:|---:|"]
    for cell in dict.fromkeys(row["cell"] for row in rows):
        own = [row for row in rows if row["cell"] == cell]
        seconds = sum(row["model_seconds"] for row in own)
        vectors = {(row["arc"].split()[0], row["arc"].split(" when ", 1)[-1]) for row in own}
        lines.append(f"| {cell.split('__')[-1]} | {len(vectors)} | {len(own)} | {seconds:.1f} | {seconds / len(own):.2f} |")
    lines += [
        "",
        f"The model load is apart: a one-point ngspice session took {load_seconds:.1f} s of CPU outside its "
        "transient analysis.",
        "",
        f"`impel char` of the whole cell list took {char_seconds:.1f} s of CPU for {arcs} arcs, of which "
        f"{model_total:.1f} s is in the arcs above and the rest is the start of the worker processes. At the measured "
        f"{mean:.2f} s an arc, the {len(release)} plain first-release cells of {RELEASE_CELLS} ({release_arcs} arcs) "
        f"and the fault rebuilds ({fault_arcs} arcs) take {minutes:.1f} CPU minutes against a budget of "
        f"{BUDGET_MINUTES:g}, so the budget "
        + ("holds." if minutes <= BUDGET_MINUTES else "does not hold.")
        + f" The architecture's line of {BUDGET_MINUTES:g} minutes also holds the {len(extracted)} extracted cells of "
        f"{EXTRACTED_CELLS} ({extracted_arcs} arcs), and with them the same mean gives "
        f"{mean * (release_arcs + extracted_arcs + fault_arcs) / 60.0:.1f} CPU minutes.",
        "",
    ]
    if over:
        lines += ["Arcs above the aim of a tenth: " + ", ".join(over) + ".", ""]
    else:
        lines += ["Every arc is within the aim of a tenth.", ""]
    lines += steps
    return "\n".join(lines)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    parser = argparse.ArgumentParser(prog="python -m impel.bench",
                                     description="CPU of impel char against ngspice transients, per arc, in one run")
    parser.add_argument("--corner", default="tt_025C_1v80", help="corner, as the kit names its Liberty files (default: %(default)s)")
    parser.add_argument("--cells", default="cells.txt", help="cell list, fitted by impel fit (default: %(default)s)")
    parser.add_argument("--fit", default="build/fit", help="folder of the device fits (default: %(default)s)")
    parser.add_argument("-o", "--output", default="reports/performance.md", help="report (default: %(default)s)")
    parser.add_argument("--pdk", default="sky130A", help="kit under PDK_ROOT (default: %(default)s)")
    parser.add_argument("--steps", default=None, metavar="FILE",
                        help="step log of a .ci/run, added to the report as a table (default: none)")
    parser.add_argument("--steps-run", default=None, metavar="TEXT",
                        help="the run that wrote --steps, named in the report (default: the file and its time)")
    parser.add_argument("--signoff-report", default="build/signoff/impel/report.json", metavar="FILE",
                        help="signoff's report.json of the same run as --steps, for the share of its faults check "
                             "(default: %(default)s)")
    parser.add_argument("--print-steps", default=None, metavar="FILE",
                        help="print the table of a step log and run nothing else (default: off)")
    args = parser.parse_args(argv)
    if args.print_steps:
        try:
            print("\n".join(steps_table(read_steps(args.print_steps), args.print_steps)))
        except BenchError as error:
            print(f"impel bench: {error}", file=sys.stderr)
            return 1
        return 0
    try:
        kit = kits.kit(args.pdk)
        names = [kit.full_name(cell) for cell in kits.read_cell_list(args.cells)]
        release, extracted = list_arcs(RELEASE_CELLS, kit), list_arcs(EXTRACTED_CELLS, kit)
        step_rows = read_steps(args.steps) if args.steps else None
        faults = fault_share(args.signoff_report) if args.steps else None
        folder = BUILD / "bench" / "lib"
        shutil.rmtree(folder, ignore_errors=True)
        char_seconds, summary = run_char(args.cells, args.corner, args.fit, folder)

        # one session per arc, the arcs spread over the workers
        jobs, arcs = [], []
        for name in names:
            header, cell = read_cell(folder / args.corner / f"{name}.lib", name)
            grids = read_cell_grids(kit.liberty(args.corner), name)
            for number, arc in enumerate(liberty_arcs(cell, analyse(read_spice(kit.spice, name)))):
                stimuli = grid_stimuli(arc, header, grids["index_1"], grids["index_2"])
                # the vectors of a pin share its name and edge, and each session needs a run folder of its own
                tag = f"bench-{name.split('__')[-1]}-{arc.pin}-{arc.edge}-{number}"
                jobs.append((name, stimuli, header, args.corner, tag))
                arcs.append((name, arc, len(stimuli)))

        # and one session of a single point, for the model load
        name, stimuli, header, corner, _ = jobs[0]
        measured = run_many(arc_session, [(name, stimuli[:1], header, corner, "bench-one-point")] + jobs)
        session, transient = measured[0]
        load_seconds = session - transient
        rows = []
        for (name, arc, count), (_, transient_seconds) in zip(arcs, measured[1:]):
            model_seconds, points = arc_cpu(summary, name, arc)
            rows.append({"cell": name, "arc": arc.label, "position": arc.position, "points": points,
                         "model_seconds": model_seconds, "transients": count, "transient_seconds": transient_seconds})
        absent = [cell for cell in FAULT_CELLS if cell not in summary]
        if absent:
            raise BenchError(f"the planted faults rebuild {', '.join(absent)}, which the cell list lacks")
        fault_arcs = sum(2 * summary[cell][pin]["vectors"] for cell in FAULT_CELLS for pin in summary[cell])
        steps = []
        if step_rows is not None:
            release_arcs = sum(release.values())
            _, char_minutes = projection(char_seconds, len(rows), fault_arcs, release_arcs)
            projected = projected_steps(step_rows, char_minutes, len(rows), faults, release_arcs)
            stamp = datetime.fromtimestamp(Path(args.steps).stat().st_mtime, timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
            steps = steps_table(step_rows, args.steps_run or f"{args.steps} of the run that ended {stamp}", projected)
            steps += [f"The projection takes `impel char` from the measured mean per arc above, scales `impel verify` "
                      f"and signoff's checks other than its faults by {release_arcs} arcs over {len(rows)}, and keeps "
                      f"the other steps as measured. signoff's faults check, the fault rebuilds, took "
                      f"{faults * 100:.0f} % of signoff's time in {args.signoff_report}, and that share of its CPU is "
                      f"kept as measured. The architecture's budget for the whole run is about 55 CPU minutes.", ""]
        command = " ".join(["python -m impel.bench", *argv])
        date = datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
        text = render(rows, char_seconds, load_seconds, fault_arcs, release, extracted, command, date, args.corner,
                      steps)
    except Exception as error:  # names what failed and writes nothing
        print(f"impel bench: {type(error).__name__}: {error}", file=sys.stderr)
        return 1
    write_atomic(args.output, text)
    print(f"wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
