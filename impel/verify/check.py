from dataclasses import dataclass
from pathlib import Path

from impel import kit as kits
from impel.liberty.reader import read_library
from impel.liberty.table import interpolate
from impel.verify.transient import Thresholds, measure_arc

RELATIVE = 0.05  # of |ngspice|
FLOOR = 0.002  # ns


class CheckError(Exception):
    pass


@dataclass
class Point:
    pin: str
    edge: str  # output edge
    slew: float  # ns
    load: float  # pF


@dataclass
class Verdict:
    figure: str  # delay or transition
    model: float  # ns
    reference: float  # ns

    @property
    def error(self):
        return abs(self.model - self.reference)

    @property
    def limit(self):
        return max(RELATIVE * abs(self.reference), FLOOR)

    @property
    def passed(self):
        return self.error <= self.limit


def parse_point(text):
    parts = text.split(":")
    if len(parts) != 4:
        raise CheckError(f"point '{text}' is not PIN:EDGE:SLEW:LOAD")
    pin, edge, slew, load = parts
    if edge not in ("rise", "fall"):
        raise CheckError(f"point '{text}': the output edge must be rise or fall")
    try:
        slew, load = float(slew), float(load)
    except ValueError:
        raise CheckError(f"point '{text}': slew and load must be numbers (ns, pF)") from None
    if slew <= 0.0 or load <= 0.0:
        raise CheckError(f"point '{text}': slew and load must be positive")
    return Point(pin, edge, slew, load)


def parse_when(when, pin):
    side = {}
    for term in filter(None, (part.strip() for part in when.split("&"))):
        name = term.lstrip("!")
        if not name.isidentifier() or term.count("!") > 1:
            raise CheckError(f"when '{when}' of pin {pin} is not a product of inputs")
        side[name] = 0 if term.startswith("!") else 1
    return side


def conditional_groups(cell, point):
    groups = [group for group in cell.output.timing if group.related_pin == point.pin and group.when]
    if not groups:
        groups = [group for group in cell.output.timing if group.related_pin == point.pin]
    usable = [group for group in groups if f"cell_{point.edge}" in group.tables and f"{point.edge}_transition" in group.tables]
    if not usable:
        raise CheckError(f"{cell.name}: no {point.edge} arc from {point.pin} in the Liberty")
    return usable


def input_edge(sense, output_edge):
    if sense == "negative_unate":
        return "rise" if output_edge == "fall" else "fall"
    if sense == "positive_unate":
        return output_edge
    raise CheckError(f"timing sense {sense} has no single input edge")


def check_point(cell, header, point, corner, variant):
    verdicts = []
    for group in conditional_groups(cell, point):
        side = parse_when(group.when, point.pin)
        model_delay = interpolate(group.tables[f"cell_{point.edge}"], point.slew, point.load)
        model_transition = interpolate(group.tables[f"{point.edge}_transition"], point.slew, point.load)
        thresholds = Thresholds.from_header(header)
        measured = measure_arc(cell.name, point.pin, side, input_edge(group.timing_sense, point.edge),
                               [(point.slew, point.load)], corner=corner, variant=variant, thresholds=thresholds,
                               tag=f"check-{cell.name}-{point.pin}-{point.edge}")[0]
        for verdict in (Verdict("delay", model_delay, measured.delay), Verdict("transition", model_transition, measured.transition)):
            verdicts.append((group.when or "-", verdict))
    return verdicts


def main(args):
    if not args.spice:
        raise CheckError("only --spice is built")
    if not args.point:
        raise CheckError("give one or more --point PIN:EDGE:SLEW:LOAD; the dense point set is not built yet")
    kit = kits.kit()
    cell_name = kit.full_name(args.cell)
    folder = args.corner if args.netlist == "plain" else f"{args.corner}_{args.netlist}"
    path = Path(args.lib_dir) / folder / f"{cell_name}.lib"
    if not path.is_file():
        raise CheckError(f"no Liberty for {cell_name} at {path}; run impel char first")
    library = read_library(path)
    cells = [cell for cell in library.cells if cell.name == cell_name]
    if len(cells) != 1:
        raise CheckError(f"{path} holds {len(cells)} cells named {cell_name}")

    failed = 0
    for text in args.point:
        point = parse_point(text)
        for when, verdict in check_point(cells[0], library.header, point, args.corner, args.netlist):
            status = "PASS" if verdict.passed else "FAIL"
            failed += not verdict.passed
            print(f"{status} {cell_name} {point.pin} {point.edge} when {when} slew {point.slew:g} ns load {point.load:g} pF "
                  f"{verdict.figure}: Liberty {verdict.model * 1e3:.2f} ps, ngspice {verdict.reference * 1e3:.2f} ps, "
                  f"error {verdict.error * 1e3:.2f} ps against {verdict.limit * 1e3:.2f} ps")
    return 1 if failed else 0
