import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from impel.liberty.reader import read_library
from impel.liberty.shipped import LibertyError
from impel.liberty.writer import write_library
from impel.pending import NO_CONDITION, PendingError, arc_rows, config_variant, leak_rows, read_pending


@dataclass
class MergeReport:
    cells: list = field(default_factory=list)  # names written
    cells_left_out: list = field(default_factory=list)  # (cell, reason)
    arcs_left_out: list = field(default_factory=list)  # (row key, reason)
    defaults_left_out: list = field(default_factory=list)  # (cell, pin, edge, row key)
    leakage_left_out: list = field(default_factory=list)  # (cell, leakage_power groups dropped, row key, reason)


# PENDING LIST
def left_out(rows, config_name, corner_short, path):
    """Cells (name -> reason), arc rows ((cell, pin, edge, when) -> pending.ArcRow) and leak rows (cell ->
    pending.LeakRow) that the pending list leaves out."""
    present = re.compile(rf"^{re.escape(config_name)}:liberty:(?P<cell>[^/]+)/{re.escape(corner_short)}/present$")
    cells = {}
    for row in rows:
        match = present.match(row.key)
        if match and "*" not in row.key:
            cells[match.group("cell")] = row.reason
    try:
        arcs = arc_rows(rows, path, config_variant(config_name))
        leaks = leak_rows(rows, path, config_variant(config_name))
    except PendingError as error:
        raise LibertyError(str(error)) from None
    return cells, arcs, leaks


# GROUPS OF A ROW
def edge_tables(edge):
    return (f"cell_{edge}", f"{edge}_transition")


def named_groups(cell, row):
    """The timing groups that an arc row names, and its pin's default group where the pin has conditions."""
    groups = [timing for timing in cell.output.timing if timing.related_pin == row.pin]
    if not groups:
        raise LibertyError(f"{row.key} names no timing group of {cell.name}, whose pin {row.pin} has none")
    conditions = [timing.when for timing in groups if timing.when]
    if not conditions:
        if row.when:
            raise LibertyError(f"{row.key} names no timing group of {cell.name}: pin {row.pin} has no when, "
                               f"so the row must end in /{NO_CONDITION}")
        return groups, None
    named = [timing for timing in groups if row.when and timing.when == row.when]
    if len(named) != 1:
        raise LibertyError(f"{row.key} names {'no' if not named else 'more than one'} timing group of {cell.name}; "
                           f"pin {row.pin} has the groups when {', '.join(conditions)}")
    defaults = [timing for timing in groups if not timing.when]
    if len(defaults) > 1:
        raise LibertyError(f"{cell.name} pin {row.pin} has {len(defaults)} timing groups without a when, not one")
    return named, defaults[0] if defaults else None


def supplies(vector, default, edge, where):
    """True when any entry of the default group's edge tables equals the vector's entry at the same index."""
    for kind in edge_tables(edge):
        ours, slowest = vector.tables.get(kind), default.tables.get(kind)
        if ours is None or slowest is None:
            continue
        if ours.index_1 != slowest.index_1 or ours.index_2 != slowest.index_2:
            raise LibertyError(f"{where}: {kind} of the group when {vector.when} and of the default group have different "
                               "indices, so the entries that the vector supplies are unknown")
        if any(mine == worst for row, slow_row in zip(ours.values, slowest.values) for mine, worst in zip(row, slow_row)):
            return True
    return False


# ARC REMOVAL
def drop_arcs(cell, rows):
    """Remove the rows' edge tables, each removal decided on the tables as written; the rows that removed a table
    and the (pin, edge, row) of every default group edge that went with them."""
    removals = []
    defaults = []
    for row in rows:
        named, default = named_groups(cell, row)
        removals += [(timing, row, True) for timing in named]
        if default is not None and supplies(named[0], default, row.edge, row.key):
            removals.append((default, row, False))
            defaults.append((row.pin, row.edge, row))

    dropped = []
    for timing, row, own in removals:
        for kind in edge_tables(row.edge):
            if timing.tables.pop(kind, None) is not None and own and row not in dropped:
                dropped.append(row)
    cell.output.timing = [timing for timing in cell.output.timing if timing.tables]
    return dropped, defaults


def merge(cell_files, pending_path, config_name, corner_short, out_path, library_name):
    try:
        rows = read_pending(pending_path)
    except PendingError as error:
        raise LibertyError(str(error)) from None
    cells_out, arcs_out, leaks_out = left_out(rows, config_name, corner_short, pending_path)
    report = MergeReport()

    header = None
    first = None
    seen = set()
    kept = []
    for path in cell_files:
        library = read_library(path)
        if header is None:
            header, first = library.header, path
        elif library.header != header:
            raise LibertyError(f"the header of {path} differs from that of {first}")

        for cell in library.cells:
            if cell.name in seen:
                raise LibertyError(f"cell {cell.name} is given twice, again in {path}")
            seen.add(cell.name)
            if cell.name in cells_out:
                report.cells_left_out.append((cell.name, cells_out[cell.name]))
                continue

            inputs = {pin.name for pin in cell.inputs}
            rows = [row for key, row in sorted(arcs_out.items()) if row.cell == cell.name]
            for row in rows:
                if row.pin not in inputs:
                    raise LibertyError(f"{pending_path}: {row.key} names no input of {cell.name} in {path}")
            try:
                dropped, defaults = drop_arcs(cell, rows)
            except LibertyError as error:
                raise LibertyError(f"{pending_path}: {error} in {path}") from None
            report.arcs_left_out += [(row.key, row.reason) for row in dropped]
            report.defaults_left_out += [(cell.name, pin, edge, row.key) for pin, edge, row in defaults]
            if not cell.output.timing:
                report.cells_left_out.append((cell.name, "every arc is left out"))
                continue
            if cell.name in leaks_out:
                row = leaks_out[cell.name]
                report.leakage_left_out.append((cell.name, len(cell.leakage), row.key, row.reason))
                cell.leakage = []
                cell.cell_leakage_power = None
            kept.append(cell)

    if header is None:
        raise LibertyError("no per-cell Liberty file was given")
    if not kept:
        raise LibertyError(f"every cell is left out, so {out_path} is not written")
    write_library(out_path, header, kept, library_name)
    report.cells = [cell.name for cell in kept]
    return report


# CONSOLE
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m impel.liberty.merge")
    parser.add_argument("--pending", required=True, type=Path)
    parser.add_argument("--config", required=True)
    parser.add_argument("--corner", required=True)
    parser.add_argument("-o", "--output", required=True, type=Path)
    parser.add_argument("--library", help="library name, the output's stem when not given")
    parser.add_argument("files", nargs="+", type=Path)
    arguments = parser.parse_args(argv)

    try:
        report = merge(arguments.files, arguments.pending, arguments.config, arguments.corner,
                       arguments.output, arguments.library or arguments.output.stem)
    except LibertyError as error:
        print(f"merge: {error}", file=sys.stderr)
        return 1
    for cell, reason in report.cells_left_out:
        print(f"left out cell {cell}: {reason}")
    for key, reason in report.arcs_left_out:
        print(f"left out {key}: {reason}")
    for cell, pin, edge, key in report.defaults_left_out:
        print(f"left out the {edge} tables of the default group of {cell}/{pin}, as {key} supplies some of them")
    for cell, groups, key, reason in report.leakage_left_out:
        print(f"left out the leakage of {cell}, its {groups} leakage_power groups and cell_leakage_power, by {key}: "
              f"{reason}")
    print(f"wrote {arguments.output} with {len(report.cells)} cells: {', '.join(report.cells)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
