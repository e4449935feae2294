import argparse
import json
import sys
from datetime import datetime, timezone
from pathlib import Path

from impel import kit as kits
from impel.files import write_atomic
from impel.ngspice import BUILD
from impel.verify.judge import CLASS_BOUND, CLASS_POSITIONS, FLOOR, RELATIVE
from impel.verify.points import DEFAULT_SEED
from impel.verify.spice import BINS, FIGURES, bin_labels
from impel.verify.transient import measure_points, stimulus

BUDGET_MINUTES = 17  # CPU, the plain share of the architecture's verify line

CLASS_REASON = f"""\
Arcs switched at the bottom or an intermediate position of a stack carry a class bound of {CLASS_BOUND * 100:g} %
(with the {FLOOR * 1e3:g} ps floor). The method merges the devices between the output and the switching device into one
element of equivalent width (equation 10 of "Delay Model for Static CMOS Complex Gates", with our stack factor),
and likewise the devices below it, except that in each group the device nearest the output is solved on
its own. The junctions of a stack start charged from the output and drain through upper devices that the
body effect holds near threshold, so a merged top device would conduct before that charge has gone. The
junctions below the solved node still follow the stack's DC balance, which leaves the bottom arcs of the
deepest stacks fast at the smallest load. The measurements behind the bound are those of
design review row 27, made on nand4_1 D fall at 0.5 fF for that review and not in this run. signoff holds
every arc to {RELATIVE * 100:g} % and has no class bound, so an arc inside the class bound but over {RELATIVE * 100:g} % stays
out of the library by an arc row whose reason starts with 'tool:'."""


class ReportError(Exception):
    pass


def read_record(folder, cell):
    path = Path(folder) / f"{cell}.json"
    if not path.is_file():
        raise ReportError(f"no verify record {path}; run impel verify {cell} --spice first")
    try:
        record = json.loads(path.read_text())
        record["arcs"], record["points"], record["transients"], record["cpu_seconds"], record["sessions"]
    except (ValueError, KeyError, TypeError) as error:
        raise ReportError(f"{path} is not a verify record ({error})") from None
    if record.get("seed") != DEFAULT_SEED:
        raise ReportError(f"{path} was drawn with seed {record.get('seed')}, not the default {DEFAULT_SEED}")
    if not record["arcs"] or record["transients"] <= 0:
        raise ReportError(f"{path} holds no measured arc")
    return record


def one_point_session(record):
    """ngspice CPU of a session with one fast point, which is mostly the model load."""
    arc = record["arcs"][0]
    point = min(arc["points"], key=lambda item: (item["slew_ps"], item["load_ff"]))
    sessions = []
    measure_points(record["cell"], [stimulus(arc["pin"], arc["side"], arc["input_edge"], point["slew_ps"] / 1e3,
                                             point["load_ff"] / 1e3, arc["edge"])],
                   corner=record["corner"], tag="report-one-point", sessions=1, cache=False, sessions_cpu=sessions)
    return sessions[0]["cpu_seconds"]


# TEXT
def short(cell):
    return cell.split("__")[-1]


def worst_cell(entry):
    worst = entry["worst"]
    if worst is None:
        return "no value", "-"
    percent = "" if worst["error_pct"] is None else f" ({worst['error_pct']:+.1f} %)"
    return f"{worst['error_ps']:+.2f} ps{percent}", f"{worst['slew_ps']:.2f} ps, {worst['load_ff']:.2f} fF ({worst['kind']})"


def arc_label(record, arc):
    if arc.get("default"):
        return f"{short(record['cell'])} {arc['pin']} {arc['edge']} default group"
    return f"{short(record['cell'])} {arc['pin']} {arc['edge']} when {arc['when'] or '-'}"


def worst_cells(arc, evaluation):
    """Worst delay and transition with where they lie, and the points over the bound of either."""
    summary = arc["summary"][evaluation]
    delay, delay_at = worst_cell(summary["delay"])
    transition, transition_at = worst_cell(summary["transition"])
    over = max(summary[figure]["misses"] for figure in FIGURES)
    return f"{delay} | {delay_at} | {transition} | {transition_at} | {over}", over


def render(records, load_seconds, command, date):
    lines = [
        "# Dense verification against ngspice at tt",
        "",
        f"Made by `{command}` on {date}, from the records that `impel verify CELL --spice --pending signoff/pending` "
        f"wrote with the default seed ({DEFAULT_SEED}).",
        "",
        "Each arc of the written per-cell Liberty is compared with ngspice transients of the kit's netlist at its "
        "four table corners, at 20 slews spread in log scale over the grid's slews and moved off the grid, each with "
        "a load drawn the same way, and at the smallest and largest load where the table's delay crosses zero and "
        "2 % either side of the closed forms' Tinref. The Liberty value between grid points is bilinear "
        "interpolation, as OpenSTA does it. A point passes when |Liberty - ngspice| is at most "
        f"{RELATIVE * 100:g} % of |ngspice| or {FLOOR * 1e3:g} ps, whichever is larger, for the delay and the "
        f"transition separately. Arcs switched at {' or '.join(CLASS_POSITIONS)} positions are held to the class "
        f"bound of {CLASS_BOUND * 100:g} % or {FLOOR * 1e3:g} ps instead, and so is a default group at a point where "
        "its slowest vector in ngspice is such an arc. The bound column of the table gives the bound of each arc, the "
        "widest of its vectors' for a default group. The closed forms are reported beside the tables and gate nothing.",
        "",
        f"ngspice options `{records[0]['options']}`, time step Tin/{records[0]['divisions']} while the input moves, "
        f"{records[0]['ngspice']}.",
        "",
        "## Class bound",
        "",
        CLASS_REASON,
        "",
        "## Arcs",
        "",
        "Worst points are the ones with the largest error relative to their bound. An arc left out of the library "
        "stands on signoff/pending with the figure given here.",
        "",
        "| arc | position | bound | points | worst delay | at | worst transition | at | points over | result |",
        "|---|---|---:|---:|---:|---|---:|---|---:|---|",
    ]
    for record in records:
        for arc in record["arcs"]:
            cells, over = worst_cells(arc, "liberty")
            status = {"PASS": "pass", "FAIL": "miss", "LEFT OUT": "left out"}[arc["status"]]
            if arc["status"] == "LEFT OUT" and over == 0:
                status = "left out, within its bound"
            lines.append(f"| {arc_label(record, arc)} | {arc['position']} | {arc['relative'] * 100:g} % | "
                         f"{len(arc['points'])} | {cells} | {status} |")

    lines += ["", "Signed error over its bound, counted per bin, for the written tables:", "",
              "| arc | figure | " + " | ".join(bin_labels()) + " |",
              "|---|---|" + "---:|" * (len(BINS) - 1)]
    for record in records:
        for arc in record["arcs"]:
            for figure in FIGURES:
                counts = arc["summary"]["liberty"][figure]["histogram"]
                lines.append(f"| {arc_label(record, arc)} | {figure} | " + " | ".join(str(count) for count in counts) + " |")

    lines += ["", "## Closed forms (reported only)", "",
              "| arc | worst delay | at | worst transition | at | points over |", "|---|---:|---|---:|---|---:|"]
    for record in records:
        for arc in record["arcs"]:
            cells, _ = worst_cells(arc, "closed")
            lines.append(f"| {arc_label(record, arc)} | {cells} |")

    # COST
    transients = sum(record["transients"] for record in records)
    sessions = sum(len(record["sessions"]) for record in records)
    cpu = sum(record["cpu_seconds"] for record in records)
    per_transient = (cpu - sessions * load_seconds) / transients
    lines += ["", "## Cost", "",
              "CPU times are those of the ngspice processes, read from the operating system for each session. The "
              "one-point session was run by this report, in the same run, to measure the model load. A pin's vectors "
              "share their points on each edge, so its default group is judged on their transients and adds only its "
              "own zero crossings.", "",
              "| cell | arcs | points | transients | sessions | ngspice CPU (s) | mean per transient (s) |",
              "|---|---:|---:|---:|---:|---:|---:|"]
    for record in records:
        lines.append(f"| {short(record['cell'])} | {len(record['arcs'])} | {record['points']} | "
                     f"{record['transients']} | {len(record['sessions'])} | {record['cpu_seconds']:.1f} | "
                     f"{record['cpu_seconds'] / record['transients']:.3f} |")
    lines.append(f"| all | {sum(len(record['arcs']) for record in records)} | "
                 f"{sum(record['points'] for record in records)} | {transients} | {sessions} | {cpu:.1f} | "
                 f"{cpu / transients:.3f} |")
    minutes = cpu / 60.0
    verdict = "within" if minutes <= BUDGET_MINUTES else "over"
    lines += ["",
              f"A session with one point took {load_seconds:.1f} s, so the model loads took about "
              f"{sessions * load_seconds:.0f} s of the {cpu:.0f} s, and a transient took {per_transient:.3f} s on average "
              "without them.",
              "",
              f"The {len(records)} cells took {minutes:.1f} CPU minutes of ngspice, {verdict} the architecture's budget "
              f"of about {BUDGET_MINUTES} CPU minutes for the plain netlists of the eight first-release cells.",
              ""]
    return "\n".join(lines)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    parser = argparse.ArgumentParser(prog="python -m impel.verify.report",
                                     description="reports/verify-tt.md from the records of impel verify --spice")
    parser.add_argument("--corner", default="tt_025C_1v80", help="corner of the records (default: %(default)s)")
    parser.add_argument("--cells", default="cells.txt", help="cell list (default: %(default)s)")
    parser.add_argument("-o", "--output", default="reports/verify-tt.md", help="report (default: %(default)s)")
    parser.add_argument("--pdk", default="sky130A", help="kit under PDK_ROOT (default: %(default)s)")
    args = parser.parse_args(argv)
    try:
        kit = kits.kit(args.pdk)
        folder = BUILD / "verify" / args.corner
        records = [read_record(folder, kit.full_name(cell)) for cell in kits.read_cell_list(args.cells)]
        load_seconds = one_point_session(records[0])
        command = " ".join(["python -m impel.verify.report", *argv])
        date = datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
        text = render(records, load_seconds, command, date)
    except Exception as error:  # names what failed and writes nothing
        print(f"impel verify report: {type(error).__name__}: {error}", file=sys.stderr)
        return 1
    write_atomic(args.output, text)
    print(f"wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
