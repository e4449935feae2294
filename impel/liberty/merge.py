import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from impel.liberty.reader import read_library
from impel.liberty.shipped import LibertyError
from impel.liberty.writer import write_library
from impel.pending import PendingError, arc_rows, read_pending


@dataclass
class MergeReport:
    cells: list = field(default_factory=list)  # names written
    cells_left_out: list = field(default_factory=list)  # (cell, reason)
    arcs_left_out: list = field(default_factory=list)  # (cell, pin, edge, reason)


# PENDING LIST
def left_out(rows, config_name, corner_short, path):
    """Cells (name -> reason) and arcs ((cell, pin, edge) -> reason) that the pending rows leave out."""
    present = re.compile(rf"^{re.escape(config_name)}:liberty:(?P<cell>[^/]+)/{re.escape(corner_short)}/present$")
    cells = {}
    for row in rows:
        match = present.match(row.key)
        if match and "*" not in row.key:
            cells[match.group("cell")] = row.reason
    try:
        arcs = {key: row.reason for key, row in arc_rows(rows, path).items()}
    except PendingError as error:
        raise LibertyError(str(error)) from None
    return cells, arcs


# ARC REMOVAL
def drop_arc(cell, pin, edge):
    """Remove one output edge from every timing group of pin and drop the groups left empty, True when a table went."""
    dropped = False
    kept = []
    for timing in cell.output.timing:
        if timing.related_pin == pin:
            for kind in (f"cell_{edge}", f"{edge}_transition"):
                if timing.tables.pop(kind, None) is not None:
                    dropped = True
        if timing.tables:
            kept.append(timing)
    cell.output.timing = kept
    return dropped


def merge(cell_files, pending_path, config_name, corner_short, out_path, library_name):
    try:
        rows = read_pending(pending_path)
    except PendingError as error:
        raise LibertyError(str(error)) from None
    cells_out, arcs_out = left_out(rows, config_name, corner_short, pending_path)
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
            for (name, pin, edge), reason in sorted(arcs_out.items()):
                if name != cell.name:
                    continue
                if pin not in inputs:
                    raise LibertyError(f"{pending_path}: arc:{name}/{pin}/{edge} names no input of {name} in {path}")
                if drop_arc(cell, pin, edge):
                    report.arcs_left_out.append((cell.name, pin, edge, reason))
            if not cell.output.timing:
                report.cells_left_out.append((cell.name, "every arc is left out"))
                continue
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
    for cell, pin, edge, reason in report.arcs_left_out:
        print(f"left out arc {cell}/{pin}/{edge}: {reason}")
    print(f"wrote {arguments.output} with {len(report.cells)} cells: {', '.join(report.cells)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
