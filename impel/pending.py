import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

EDGES = ("rise", "fall")
VARIANTS = ("plain", "extracted")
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
                                     description="print the pending list and fail where a miss row names an accuracy gate")
    parser.add_argument("pending", type=Path, help="the pending list (signoff/pending)")
    arguments = parser.parse_args(argv)
    try:
        rows = read_pending(arguments.pending)
        arc_rows(rows, arguments.pending)
        leak_rows(rows, arguments.pending)
    except PendingError as error:
        print(f"pending: {error}", file=sys.stderr)
        return 1
    print(f"{arguments.pending}:")
    print(arguments.pending.read_text(), end="")
    named = gate_misses(rows)
    for row in named:
        print(f"pending: {arguments.pending}:{row.line}: miss row {row.key} names an accuracy gate, which must fail "
              "instead of standing on the list", file=sys.stderr)
    return 1 if named else 0


if __name__ == "__main__":
    sys.exit(main())
