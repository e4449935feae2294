import argparse
import json
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from impel import kit as kits
from impel.cell.netlist import VARIANTS, NetlistError, read_kit_cell
from impel.cell.network import analyse

EDGES = ("rise", "fall")
ARC_KEY = re.compile(r"^arc:(?:(?P<variant>extracted)/)?(?P<cell>[^/]+)/(?P<pin>[^/]+)/(?P<edge>[^/]+)/(?P<when>[^/]+)$")
ARC_FORM = ("arc:CELL/PIN/EDGE/WHEN for the plain netlists or arc:extracted/CELL/PIN/EDGE/WHEN for the extracted ones, "
            "WHEN being the group's when as written or - for a pin without conditions")
NO_CONDITION = "-"
FIGURE = re.compile(r"\bworst (?P<figure>delay|transition) (?P<error>[+-]?\d+(?:\.\d+)?) ps\b")
LEAK_KEY = re.compile(r"^leak:(?:(?P<variant>extracted)/)?(?P<cell>\w+)$")
WHEN = r"!?[A-Za-z_]\w*(?:&!?[A-Za-z_]\w*)*"
LEAK_REASON = re.compile(
    rf"^worst state (?P<state>\d+\.\d\d) pW \((?P<percent>[+-]\d+\.\d) %\) when (?P<when>{WHEN}), "
    rf"(?:worst node (?P<node>\w+) (?P<node_error>\d+\.\d) mV when (?P<node_when>{WHEN})|no internal node)"
    r"(?:; (?P<note>\S.*))?$")
LEAK_FORM = ("leak:CELL (leak:extracted/CELL for the extracted netlists) with the reason 'worst state E pW (P %) when WHEN, worst node NODE N mV when WHEN', or "
             "'..., no internal node' for a cell without one, and an optional '; ' and note; E is |Liberty - ngspice| "
             "in pW with two decimals, P its signed share of ngspice in % with one, N |model - ngspice| in mV with one")

GRID_KEY = re.compile(r"^miss:grid/(?:(?P<variant>extracted)/)?(?P<cell>[^/]+)/(?P<pin>[^/]+)$")
NUMBER = r"\d+(?:\.\d+)?(?:e[+-]\d+)?"
GRID_TEXT = (rf"(?P<table>\d+:\w+) misses the interpolation rule at slew (?P<slew>{NUMBER}) ns and load (?P<load>{NUMBER}) pF: "
             rf"error (?P<error>{NUMBER}) ps against (?P<limit>{NUMBER}) ps with (?P<slews>\d+) x (?P<loads>\d+) points, "
             r"and meeting it needs more than \d+ on an axis")
GRID_REASON = re.compile(rf"^(?P<text>{GRID_TEXT})(?:; (?P<note>\S.*))?$")
GRID_FORM = ("miss:grid/CELL/PIN (miss:grid/extracted/CELL/PIN for the extracted netlists) with the reason that impel char "
             "prints for the pin, as char.json's text gives it, and an optional '; ' and note")

# Our accuracy gates. A miss row may never name one: a gate that misses fails CI instead.
GATES = ("verify-spice", "kit-median", "timed-paths", "leakage", "node-voltages", "playback")


class PendingError(Exception):
    pass


@dataclass
class PendingRow:
    key: str
    reason: str
    line: int


@dataclass(frozen=True)
class ArcRow:
    cell: str
    pin: str
    edge: str  # output edge
    when: str  # as the Liberty writes it, empty for a pin without conditions
    reason: str
    figures: dict  # delay or transition -> recorded worst error in ps
    variant: str = "plain"

    @property
    def key(self):
        prefix = "" if self.variant == "plain" else f"{self.variant}/"
        return f"arc:{prefix}{self.cell}/{self.pin}/{self.edge}/{self.when or NO_CONDITION}"


@dataclass(frozen=True)
class LeakRow:
    cell: str
    reason: str
    state_error: float  # pW, |Liberty - ngspice| of the worst state
    state_percent: float  # signed, of ngspice
    state_when: str
    node: str | None  # None for a cell without internal nodes
    node_error: float | None  # mV, |model - ngspice| of the worst node
    node_when: str | None
    variant: str = "plain"

    @property
    def key(self):
        return f"leak:{'' if self.variant == 'plain' else self.variant + '/'}{self.cell}"


@dataclass(frozen=True)
class GridRow:
    cell: str
    pin: str
    text: str  # the grid miss as impel char reports it
    line: int
    variant: str = "plain"

    @property
    def key(self):
        return f"miss:grid/{'' if self.variant == 'plain' else self.variant + '/'}{self.cell}/{self.pin}"


def leak_reason(state_error, state_percent, state_when, node=None, node_error=None, node_when=None):
    """The figures of a leak: row as LeakRow reads them, from pW, %, and mV."""
    text = f"worst state {abs(state_error):.2f} pW ({state_percent:+.1f} %) when {state_when}, "
    if node is None:
        return text + "no internal node"
    return text + f"worst node {node} {abs(node_error):.1f} mV when {node_when}"


# READING
def read_pending(path):
    path = Path(path)
    if not path.is_file():
        raise PendingError(f"pending list {path} does not exist")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("#"):
            continue
        parts = stripped.split(None, 1)
        if len(parts) < 2:
            raise PendingError(f"{path}:{number}: row '{stripped}' has a key and no reason")
        rows.append(PendingRow(parts[0], parts[1].strip(), number))
    return rows


def config_variant(config_name):
    """The netlist variant of a sign-off configuration: impel_extracted is characterised on the extracted netlists."""
    return "extracted" if config_name.endswith("_extracted") else "plain"


def arc_rows(rows, path, variant="plain"):
    """The arc: rows of one netlist variant, keyed by (cell, pin, output edge, when), with the worst errors that
    each reason records. Every row is read, so a garbled row of the other variant fails too."""
    if variant not in VARIANTS:
        raise PendingError(f"unknown netlist variant '{variant}', available: {', '.join(VARIANTS)}")
    found = {}
    seen = set()
    for row in rows:
        if not row.key.startswith("arc:") or "*" in row.key:
            continue
        match = ARC_KEY.match(row.key)
        if not match:
            if row.key.count("/") == 2:
                raise PendingError(f"{path}:{row.line}: arc row '{row.key}' has no WHEN; the key is now {ARC_FORM}")
            raise PendingError(f"{path}:{row.line}: arc row '{row.key}' is not {ARC_FORM}")
        if match.group("edge") not in EDGES:
            raise PendingError(f"{path}:{row.line}: arc row '{row.key}' has edge {match.group('edge')}, not rise or fall")
        figures = {}
        for figure in FIGURE.finditer(row.reason):
            if figure.group("figure") in figures:
                raise PendingError(f"{path}:{row.line}: arc row '{row.key}' records its worst {figure.group('figure')} twice")
            figures[figure.group("figure")] = float(figure.group("error"))
        when = match.group("when")
        row_variant = match.group("variant") or "plain"
        key = (match.group("cell"), match.group("pin"), match.group("edge"), "" if when == NO_CONDITION else when)
        if (row_variant, key) in seen:
            raise PendingError(f"{path}:{row.line}: arc row '{row.key}' is given twice")
        seen.add((row_variant, key))
        if row_variant == variant:
            found[key] = ArcRow(*key, row.reason, figures, row_variant)
    return found


def leak_rows(rows, path, variant="plain"):
    """The leak: rows of one netlist variant by cell, with the worst state and node figures that each reason records."""
    if variant not in VARIANTS:
        raise PendingError(f"unknown netlist variant '{variant}', available: {', '.join(VARIANTS)}")
    found = {}
    seen = set()
    for row in rows:
        if not row.key.startswith("leak:"):
            continue
        match = LEAK_KEY.match(row.key)
        if not match:
            raise PendingError(f"{path}:{row.line}: leak row '{row.key}' is not {LEAK_FORM}")
        figures = LEAK_REASON.match(row.reason)
        if not figures:
            raise PendingError(f"{path}:{row.line}: leak row '{row.key}' has a reason that is not {LEAK_FORM}: {row.reason}")
        cell = match.group("cell")
        row_variant = match.group("variant") or "plain"
        if (row_variant, cell) in seen:
            raise PendingError(f"{path}:{row.line}: leak row '{row.key}' is given twice")
        seen.add((row_variant, cell))
        if row_variant != variant:
            continue
        node = figures.group("node")
        found[cell] = LeakRow(cell, row.reason, float(figures.group("state")), float(figures.group("percent")),
                              figures.group("when"), node, None if node is None else float(figures.group("node_error")),
                              figures.group("node_when"), row_variant)
    return found


def grid_rows(rows, path, variant="plain"):
    """The miss:grid/ rows of one netlist variant by (cell, pin). Every row is read, so a garbled row of the other
    variant fails too."""
    if variant not in VARIANTS:
        raise PendingError(f"unknown netlist variant '{variant}', available: {', '.join(VARIANTS)}")
    found = {}
    seen = set()
    for row in rows:
        if not row.key.startswith("miss:grid/"):
            continue
        match = GRID_KEY.match(row.key)
        if not match:
            raise PendingError(f"{path}:{row.line}: grid row '{row.key}' is not {GRID_FORM}")
        reason = GRID_REASON.match(row.reason)
        if not reason:
            raise PendingError(f"{path}:{row.line}: grid row '{row.key}' has a reason that is not {GRID_FORM}: {row.reason}")
        row_variant = match.group("variant") or "plain"
        key = (match.group("cell"), match.group("pin"))
        if (row_variant, key) in seen:
            raise PendingError(f"{path}:{row.line}: grid row '{row.key}' is given twice")
        seen.add((row_variant, key))
        if row_variant == variant:
            found[key] = GridRow(*key, reason.group("text"), row.line, row_variant)
    return found


# CHAR.JSON
def char_variant(char_path):
    """The netlist variant of a char.json, from its library folder (CORNER or CORNER_extracted)."""
    return "extracted" if Path(char_path).parent.name.endswith("_extracted") else "plain"


def finite(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def miss_text(where, miss, slews, loads):
    """The text of one grid_miss entry, after checking it against the entry's own figures."""
    if not isinstance(miss, dict) or not isinstance(miss.get("text"), str) or not isinstance(miss.get("table"), str):
        raise PendingError(f"{where}: grid_miss has no table and text")
    for name in ("slew", "load", "error_ps", "limit_ps"):
        if not finite(miss.get(name)):
            raise PendingError(f"{where}: grid_miss has no finite {name}")
    match = re.fullmatch(GRID_TEXT, miss["text"])
    if not match:
        raise PendingError(f"{where}: grid_miss text is not impel char's form: {miss['text']}")
    expected = {"table": miss["table"], "slew": f"{miss['slew']:.6g}", "load": f"{miss['load']:.6g}",
                "error": f"{miss['error_ps']:.4g}", "limit": f"{miss['limit_ps']:.4g}", "slews": str(slews),
                "loads": str(loads)}
    differing = [name for name, value in expected.items() if match.group(name) != value]
    if differing:
        raise PendingError(f"{where}: grid_miss text differs from the entry's own {', '.join(differing)}: {miss['text']}")
    return miss["text"]


def char_misses(char_path, inputs):
    """The grid miss that char.json reports for every input of the given cells (cell -> its inputs), None where the
    pin's tables meet the interpolation rule."""
    char_path = Path(char_path)
    if not char_path.is_file():
        raise PendingError(f"{char_path} does not exist; run impel char first")
    try:
        summary = json.loads(char_path.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise PendingError(f"{char_path} cannot be read as JSON ({error})") from None
    if not isinstance(summary, dict):
        raise PendingError(f"{char_path} holds no summary by cell")
    found = {}
    for cell, pins in inputs.items():
        entry = summary.get(cell)
        if not isinstance(entry, dict):
            raise PendingError(f"{char_path} has no summary of {cell}; run impel char for it")
        found[cell] = {}
        for pin in pins:
            where = f"{char_path}: {cell} {pin}"
            pin_entry = entry.get(pin)
            if not isinstance(pin_entry, dict):
                raise PendingError(f"{where}: no summary of the input")
            slews, loads = pin_entry.get("slews"), pin_entry.get("loads")
            if not all(isinstance(size, int) and not isinstance(size, bool) and size > 0 for size in (slews, loads)):
                raise PendingError(f"{where}: no grid size (slews and loads)")
            found[cell][pin] = miss_text(where, pin_entry["grid_miss"], slews, loads) if "grid_miss" in pin_entry else None
    return found


def grid_problems(grid, misses, path, char_path):
    """Every disagreement between the miss:grid/ rows of one variant and the misses of its char.json."""
    problems = []
    for cell, pins in misses.items():
        for pin, text in pins.items():
            row = grid.get((cell, pin))
            if row is None and text is not None:
                key = GridRow(cell, pin, text, 0, char_variant(char_path)).key
                problems.append(f"{char_path}: {cell} {pin} misses the interpolation rule and {path} has no row for it; "
                                f"add '{key} {text}'")
            elif row is not None and text is None:
                problems.append(f"{path}:{row.line}: {row.key} is stale, as {char_path} reports no grid miss for the "
                                "pin; remove the row")
            elif row is not None and row.text != text:
                problems.append(f"{path}:{row.line}: {row.key} quotes '{row.text}', where {char_path} gives '{text}'")
    for (cell, pin), row in grid.items():
        if cell not in misses:
            problems.append(f"{path}:{row.line}: {row.key} names a cell that is not in the cell list of {char_path}")
        elif pin not in misses[cell]:
            problems.append(f"{path}:{row.line}: {row.key} names no input of {cell}")
    return problems


def cell_inputs(cells_path, kit_name="sky130A"):
    """Every cell of a cell list by full name, with its inputs from the kit's netlist."""
    kit = kits.kit(kit_name)
    names = dict.fromkeys(kit.full_name(cell) for cell in kits.read_cell_list(cells_path))
    return {name: list(analyse(read_kit_cell(name, kit_name)).inputs) for name in names}


# GATES
def gate_misses(rows):
    """miss: rows whose key names one of our accuracy gates."""
    named = []
    for row in rows:
        if not row.key.startswith("miss:"):
            continue
        parts = re.split(r"/|::|\.", row.key.removeprefix("miss:"))
        if any(part in GATES for part in parts):
            named.append(row)
    return named


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m impel.pending",
                                     description="print the pending list and fail where a miss row names an accuracy gate, "
                                                 "or where the miss:grid/ rows disagree with impel char")
    parser.add_argument("pending", type=Path, help="the pending list (signoff/pending)")
    parser.add_argument("--char", nargs=2, action="append", default=[], metavar=("CHAR_JSON", "CELLS"),
                        help="char.json of one library (build/lib/CORNER/char.json, or build/lib/CORNER_extracted/char.json "
                             "for the rows miss:grid/extracted/CELL/PIN) and the cell list it was characterised from; "
                             "every input of every listed cell must have a miss:grid/ row exactly when char.json reports "
                             "a grid miss, quoting its text; one per library (default: none, no row is compared)")
    arguments = parser.parse_args(argv)
    problems = []
    try:
        rows = read_pending(arguments.pending)
        arc_rows(rows, arguments.pending)
        leak_rows(rows, arguments.pending)
        grid_rows(rows, arguments.pending)
        variants = [char_variant(char_path) for char_path, _ in arguments.char]
        for variant in VARIANTS:
            if variants.count(variant) > 1:
                raise PendingError(f"--char names {variants.count(variant)} char.json files of the {variant} netlists, "
                                   "not one")
        for (char_path, cells_path), variant in zip(arguments.char, variants):
            misses = char_misses(char_path, cell_inputs(cells_path))
            problems += grid_problems(grid_rows(rows, arguments.pending, variant), misses, arguments.pending, char_path)
    except (PendingError, kits.KitError, NetlistError) as error:
        print(f"pending: {error}", file=sys.stderr)
        return 1
    print(f"{arguments.pending}:")
    print(arguments.pending.read_text(), end="")
    for row in gate_misses(rows):
        problems.append(f"{arguments.pending}:{row.line}: miss row {row.key} names an accuracy gate, which must fail "
                        "instead of standing on the list")
    for problem in problems:
        print(f"pending: {problem}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
