import argparse
import shutil
import subprocess
import sys
from datetime import datetime, timezone

from impel import kit as kits
from impel.files import write_atomic
from impel.cell.netlist import read_spice
from impel.cell.network import analyse
from impel.ngspice import BUILD, children_cpu, workers
from impel.verify.spice import VerifyPoint, liberty_arcs, predicted_end, read_cell
from impel.verify.transient import measure_points, stimulus


class BenchError(Exception):
    pass


# MODEL
def char_cpu(cells_file, cell, corner, fit_dir, folder):
    """CPU of impel char for one cell, its own process and every worker it starts."""
    command = [sys.executable, "-m", "impel.cli", "char", str(cells_file), "-o", str(folder), "--corner", corner,
               "--fit", str(fit_dir), "--only", cell]
    before = children_cpu()
    result = subprocess.run(command, capture_output=True, text=True, check=False)
    seconds = children_cpu() - before
    if result.returncode != 0:
        raise BenchError(f"impel char --only {cell} exited with {result.returncode}:\n{result.stderr[-2000:]}")
    return seconds


# NGSPICE ON THE WRITTEN POINTS
def written_points(path, cell_name, kit):
    header, cell = read_cell(path, cell_name)
    arcs = liberty_arcs(cell, analyse(read_spice(kit.spice, cell_name)))
    stimuli = []
    for arc in arcs:
        for row, slew in enumerate(arc.delay.index_1):
            for column, load in enumerate(arc.delay.index_2):
                point = VerifyPoint("grid", slew, load, (arc.delay.values[row][column], arc.transition.values[row][column]),
                                    None)
                stimuli.append(stimulus(arc.pin, arc.side, arc.input_edge, slew, load, arc.edge,
                                        predicted_end(arc, point, header)))
    return arcs, header, stimuli


def ngspice_cpu(cell_name, stimuli, header, corner, tag):
    sessions = []
    measure_points(cell_name, stimuli, corner=corner, thresholds=header, tag=tag, cache=False, sessions_cpu=sessions)
    return sum(session["cpu_seconds"] for session in sessions), len(sessions)


# REPORT
def render(rows, load_seconds, command, date, corner):
    lines = [
        "# Performance",
        "",
        f"Made by `{command}` on {date}, at {corner}, with {workers()} workers.",
        "",
        "We compare the CPU time of `impel char` with that of ngspice on the same table points, in one run. The "
        "model column is the CPU of `impel char --only CELL` and every worker process it starts: the stack "
        "reduction, the integrated evaluation and the grid refinement of every arc of the cell, divided by the "
        "points of the written tables (one point carries a delay and a transition). The ngspice column is the CPU "
        "of one transient at each written table point of the same arcs, with the model loads taken out. A session "
        "with one point measured the model load in the same run.",
        "",
        "| cell | arcs | written points | impel char CPU (s) | model CPU per point (ms) | ngspice transients | "
        "ngspice sessions | ngspice CPU (s) | ngspice CPU per transient, no load (ms) | model / ngspice |",
        "|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|",
    ]
    for row in rows:
        model = row["char_seconds"] / row["points"]
        reference = (row["ngspice_seconds"] - row["sessions"] * load_seconds) / row["points"]
        lines.append(f"| {row['cell'].split('__')[-1]} | {row['arcs']} | {row['points']} | {row['char_seconds']:.1f} | "
                     f"{model * 1e3:.1f} | {row['points']} | {row['sessions']} | {row['ngspice_seconds']:.1f} | "
                     f"{reference * 1e3:.1f} | {model / reference:.2f} |")
    char_total = sum(row["char_seconds"] for row in rows)
    lines += ["",
              f"A one-point ngspice session took {load_seconds:.1f} s of CPU. `impel char` took {char_total:.1f} s of CPU "
              "for the cells above. The aim is a model cost of a tenth of a transient per written table point; a ratio "
              "above 0.1 misses it.",
              ""]
    return "\n".join(lines)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    parser = argparse.ArgumentParser(prog="python -m impel.bench",
                                     description="CPU of impel char against ngspice on the same table points")
    parser.add_argument("--corner", default="tt_025C_1v80", help="corner (default: %(default)s)")
    parser.add_argument("--cells", default="cells.txt", help="cell list, fitted by impel fit (default: %(default)s)")
    parser.add_argument("--fit", default="build/fit", help="folder of the device fits (default: %(default)s)")
    parser.add_argument("-o", "--output", default="reports/performance.md", help="report (default: %(default)s)")
    parser.add_argument("--pdk", default="sky130A", help="kit under PDK_ROOT (default: %(default)s)")
    args = parser.parse_args(argv)
    try:
        kit = kits.kit(args.pdk)
        folder = BUILD / "bench" / "lib"
        shutil.rmtree(folder, ignore_errors=True)
        rows = []
        load_seconds = None
        for cell in kits.read_cell_list(args.cells):
            name = kit.full_name(cell)
            seconds = char_cpu(args.cells, name, args.corner, args.fit, folder)
            arcs, header, stimuli = written_points(folder / args.corner / f"{name}.lib", name, kit)
            ngspice_seconds, sessions = ngspice_cpu(name, stimuli, header, args.corner, f"bench-{cell}")
            if load_seconds is None:
                one = []
                measure_points(name, stimuli[:1], corner=args.corner, thresholds=header, tag="bench-one-point",
                               sessions=1, cache=False, sessions_cpu=one)
                load_seconds = one[0]["cpu_seconds"]
            rows.append({"cell": name, "arcs": len(arcs), "points": len(stimuli), "char_seconds": seconds,
                         "ngspice_seconds": ngspice_seconds, "sessions": sessions})
        command = " ".join(["python -m impel.bench", *argv])
        date = datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
        text = render(rows, load_seconds, command, date, args.corner)
    except Exception as error:  # names what failed and writes nothing
        print(f"impel bench: {type(error).__name__}: {error}", file=sys.stderr)
        return 1
    write_atomic(args.output, text)
    print(f"wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
