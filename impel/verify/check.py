from dataclasses import dataclass
from pathlib import Path

from impel import kit as kits
from impel.char import library_folder
from impel.cell.network import analyse
from impel.files import write_json
from impel.liberty.table import interpolate
from impel.ngspice import BUILD
from impel.pending import arc_rows, read_pending
from impel.verify import leakage, spice
from impel.verify.judge import judge, relative_bound
from impel.verify.points import DEFAULT_SEED
from impel.verify.spice import VerifyError, VerifyPoint, default_arcs, liberty_arcs, read_cell, take_slowest
from impel.verify.transient import measure_arc


@dataclass
class Point:
    pin: str
    edge: str  # output edge
    slew: float  # ns
    load: float  # pF


def parse_point(text):
    parts = text.split(":")
    if len(parts) != 4:
        raise VerifyError(f"point '{text}' is not PIN:EDGE:SLEW:LOAD")
    pin, edge, slew, load = parts
    if edge not in ("rise", "fall"):
        raise VerifyError(f"point '{text}': the output edge must be rise or fall")
    try:
        slew, load = float(slew), float(load)
    except ValueError:
        raise VerifyError(f"point '{text}': slew and load must be numbers (ns, pF)") from None
    if slew <= 0.0 or load <= 0.0:
        raise VerifyError(f"point '{text}': slew and load must be positive")
    return Point(pin, edge, slew, load)


def check_point(cell, analysed, header, point, corner, variant="plain"):
    """Liberty against one ngspice transient at one point of every vector of an arc, at the arc's bound, and the pin's
    default group against the slowest of them where its tables are not those of its only vector."""
    pin_arcs = liberty_arcs(cell, analysed, [point.pin])
    arcs = [arc for arc in pin_arcs if arc.edge == point.edge]
    if not arcs:
        raise VerifyError(f"{cell.name}: no {point.edge} arc from {point.pin} in the Liberty")
    defaults, same = default_arcs(cell, pin_arcs, [point.pin], [point.edge])
    verdicts = []
    measured = []
    for arc in arcs:
        measured.append(measure_arc(cell.name, point.pin, arc.side, arc.input_edge, [(point.slew, point.load)],
                                    corner=corner, variant=variant, thresholds=header, output_edge=arc.edge,
                                    tag=f"check-{cell.name}-{point.pin}-{point.edge}")[0])
        relative = relative_bound(arc.position)
        for figure, table, reference in (("delay", arc.delay, measured[-1].delay),
                                         ("transition", arc.transition, measured[-1].transition)):
            verdicts.append((f"when {arc.when or '-'}", figure,
                             judge(interpolate(table, point.slew, point.load), reference, relative)))

    # the default group's vectors are the arcs above, in the same order
    for arc in defaults:
        liberty = (interpolate(arc.delay, point.slew, point.load), interpolate(arc.transition, point.slew, point.load))
        default_point = VerifyPoint("point", point.slew, point.load, liberty, None)
        take_slowest(arc, default_point, measured)
        for figure in ("delay", "transition"):
            verdicts.append(("default group", figure, default_point.judgement("liberty", figure, None)))
    return verdicts, same


def check_points(args, cell_name):
    points = [parse_point(text) for text in args.point]
    analysed = analyse(spice.cell_subckt(kits.kit(args.pdk), cell_name, args.netlist))
    path = library_folder(args.lib_dir, args.corner, args.netlist) / f"{cell_name}.lib"
    header, cell = read_cell(path, cell_name)
    if args.pending:
        # the point check applies no row, but a list that the dense check would refuse stops it too
        spice.cell_rows(cell, arc_rows(read_pending(args.pending), args.pending, args.netlist))
    failed = 0
    for point in points:
        verdicts, same = check_point(cell, analysed, header, point, args.corner, args.netlist)
        for line in same:
            print(line)
        for group, figure, verdict in verdicts:
            status = "PASS" if verdict.passed else "FAIL"
            failed += not verdict.passed
            print(f"{status} {cell_name} {point.pin} {point.edge} {group} slew {point.slew:g} ns load {point.load:g} pF "
                  f"{figure}: Liberty {verdict.model * 1e3:.2f} ps, ngspice {verdict.reference * 1e3:.2f} ps, "
                  f"error {abs(verdict.error) * 1e3:.2f} ps against {verdict.limit * 1e3:.2f} ps")
    return 1 if failed else 0


def main(args):
    """0 when every arc passes, 1 on a measured miss; anything that stops the check before a verdict raises."""
    if args.spice and args.leakage:
        raise VerifyError("--spice and --leakage are alternatives; give one of them")
    if not args.spice and not args.leakage:
        raise VerifyError("give --spice or --leakage")
    if args.leakage:
        given = [name for name, value in (("--seed", args.seed is not None), ("--pin", args.pin), ("--point", args.point))
                 if value]
        if given:
            raise VerifyError(f"{' and '.join(given)} belong to --spice; --leakage checks every state of the cell")
        return leakage.main(args)
    if args.seed is None:
        args.seed = DEFAULT_SEED
    if args.seed < 0:
        raise VerifyError(f"--seed {args.seed}: the seed must be 0 or more")
    cell_name = kits.kit(args.pdk).full_name(args.cell)
    if args.point:
        if args.pin:
            raise VerifyError("--pin selects arcs of the dense check; a --point already names its pin")
        return check_points(args, cell_name)

    pending = Path(args.pending) if args.pending else None
    result = spice.verify_cell(cell_name, corner=args.corner, lib_dir=args.lib_dir, fit_dir=args.fit, seed=args.seed,
                               pins=args.pin or None, pending=pending, kit_name=args.pdk, variant=args.netlist,
                               progress="impel verify")
    print(spice.render_text(result))
    target = Path(args.json) if args.json else BUILD / "verify" / library_folder("", args.corner, args.netlist) / f"{cell_name}.json"
    # a narrowed or reseeded run leaves the default record alone unless told where to write
    if args.json or (not args.pin and args.seed == spice.DEFAULT_SEED):
        write_json(target, spice.document(result))
        print(f"wrote {target}")
    return 0 if result.passed else 1
