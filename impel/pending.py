import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

EDGES = ("rise", "fall")
ARC_KEY = re.compile(r"^arc:(?P<cell>[^/]+)/(?P<pin>[^/]+)/(?P<edge>[^/]+)/(?P<when>[^/]+)$")
ARC_FORM = "arc:CELL/PIN/EDGE/WHEN, WHEN being the group's when as written or - for a pin without conditions"
NO_CONDITION = "-"
FIGURE = re.compile(r"\bworst (?P<figure>delay|transition) (?P<error>[+-]?\d+(?:\.\d+)?) ps\b")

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

    @property
    def key(self):
        return f"arc:{self.cell}/{self.pin}/{self.edge}/{self.when or NO_CONDITION}"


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


def arc_rows(rows, path):
    """Every arc: row, keyed by (cell, pin, output edge, when), with the worst errors that its reason records."""
    found = {}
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
        key = (match.group("cell"), match.group("pin"), match.group("edge"), "" if when == NO_CONDITION else when)
        if key in found:
            raise PendingError(f"{path}:{row.line}: arc row '{row.key}' is given twice")
        found[key] = ArcRow(*key, row.reason, figures)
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
