import bisect
import csv
import hashlib
import json
import math
import re
import statistics
from dataclasses import dataclass
from datetime import datetime, timezone
from pathlib import Path

from impel import kit as kits
from impel.files import write_atomic
from impel.liberty.reader import read_library
from impel.ngspice import BUILD

COLUMNS = ("cell", "arc", "timing_type", "table", "index", "own_ps", "kit_ps")
KINDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
CONFIGS = ("impel", "impel_extracted")
EDGES = (-50.0, -25.0, -10.0, -5.0, 0.0, 5.0, 10.0, 25.0, 50.0)  # %
AGREEMENT = 0.001  # percentage points
WORST_COUNT = 5
NOTES = "compare-notes.md"

# The CSV prints six significant digits, so its own_ps lies within half a unit of the sixth digit of the library's value.
ROUNDING = 1e-5

INDEX = re.compile(r"^(\d+) (\d+)$")
ENTRIES = re.compile(r"\bthe median of (\d+) entries\b")


class CompareError(Exception):
    pass


@dataclass
class Entry:
    cell: str
    arc: str
    kind: str
    slew: float  # ps
    load: float  # fF
    own: float  # ps
    kit: float  # ps
    line: int

    @property
    def error(self):
        """Signed error of our value in % of the kit's magnitude."""
        return 100.0 * (self.own - self.kit) / abs(self.kit)


@dataclass
class Point:
    """One of signoff's own transient points: our table against the slowest side state in ngspice."""

    name: str
    table: float  # ps
    ngspice: float  # ps

    @property
    def error(self):
        return 100.0 * (self.table - self.ngspice) / abs(self.ngspice)


@dataclass
class Reference:
    count: int
    figure: float  # %
    figure_name: str
    library: Path
    points: list


@dataclass
class Configuration:
    name: str
    corner: str
    table: Path
    library: Path
    entries: list
    figure: float  # %
    figure_name: str
    points: list

    @property
    def median(self):
        return median_error(self.entries)

    @property
    def agrees(self):
        return abs(self.median - self.figure) <= AGREEMENT


# STATISTICS
def bin_index(error):
    """Bin of a signed error in %, every bin holding its lower edge."""
    return bisect.bisect_right(EDGES, error)


def histogram(entries):
    counts = [0] * (len(EDGES) + 1)
    for entry in entries:
        counts[bin_index(entry.error)] += 1
    return counts


def median_error(entries):
    if not entries:
        raise CompareError("no entry to take a median of")
    return statistics.median(abs(entry.error) for entry in entries)


def worst_entries(entries, count):
    """The count entries of largest |error|, the earlier line first among equals."""
    return sorted(entries, key=lambda entry: (-abs(entry.error), entry.line))[:count]


def grouped(entries, key):
    groups = {}
    for entry in entries:
        groups.setdefault(key(entry), []).append(entry)
    return groups


# SIGNOFF'S REPORT
def signoff_corner(shipped, pdk):
    """Signoff's name of a kit corner, its process part (tt for tt_025C_1v80)."""
    return kits.kit(pdk).corner(shipped).process


def read_report(folder, corner):
    path = Path(folder) / "report.json"
    if not path.is_file():
        raise CompareError(f"{path} does not exist; run signoff run signoff/{Path(folder).name}.toml first")
    try:
        report = json.loads(path.read_text())
    except (ValueError, UnicodeDecodeError) as error:
        raise CompareError(f"{path} is not JSON ({error})") from None
    items = section(report, ("checks", "reference", "items"), list, path)
    figures = section(report, ("figures",), dict, path)
    inputs = section(report, ("inputs",), dict, path)

    found = [item for item in items if isinstance(item, dict) and str(item.get("name", "")).startswith(f"{corner}/")]
    if len(found) != 1:
        raise CompareError(f"{path} has {len(found)} reference items of corner {corner}, not one")
    item = found[0]
    count = ENTRIES.search(str(item.get("text", "")))
    if not count:
        raise CompareError(f"{path}: reference item {item['name']} does not say 'the median of N entries'")
    variant = item["name"].split("/", 1)[1]
    figure_name = f"kit_median_error_{corner}_{variant}_pct"
    figure = figures.get(figure_name)
    if isinstance(figure, bool) or not isinstance(figure, (int, float)) or not math.isfinite(figure):
        raise CompareError(f"{path} has no figure {figure_name}")
    points = read_points(section(report, ("checks", "arcs", "items"), list, path), corner, path)
    return Reference(int(count.group(1)), float(figure), figure_name, judged_library(path, inputs), points)


def read_points(items, corner, path):
    """signoff's delay and slew points of the corner, each against the slowest side state that its when allows."""
    points = []
    for item in items:
        if not isinstance(item, dict) or "table_ps" not in item:
            continue
        name = str(item.get("name", ""))
        table, ngspice = item.get("table_ps"), item.get("ngspice_ps")
        values = ngspice if isinstance(ngspice, list) else []
        numbers = [table] + values
        if not values or any(isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value)
                             for value in numbers):
            raise CompareError(f"{path}: arcs item {name} has no readable table_ps and ngspice_ps")
        if name.split("/")[1:2] != [corner]:
            continue
        if max(values) == 0.0:
            raise CompareError(f"{path}: arcs item {name} has an ngspice value of zero")
        points.append(Point(name, float(table), float(max(values))))
    if not points:
        raise CompareError(f"{path} has no arcs item of corner {corner} with table_ps and ngspice_ps")
    return points


def median_point_error(points):
    return statistics.median(abs(point.error) for point in points)


def worst_point(points):
    """The point of largest |error|, the earlier one first among equals."""
    return min(enumerate(points), key=lambda pair: (-abs(pair[1].error), pair[0]))[1]


def section(report, keys, kind, path):
    value = report
    for key in keys:
        value = value.get(key) if isinstance(value, dict) else None
    if not isinstance(value, kind):
        raise CompareError(f"{path} has no {'.'.join(keys)}")
    return value


def judged_library(path, inputs):
    """The Liberty that the run read, refused when it has changed since."""
    libraries = [name for name in inputs if name.endswith(".lib")]
    if len(libraries) != 1:
        raise CompareError(f"{path} names {len(libraries)} Liberty files in its inputs, not one")
    library = Path(libraries[0])
    if not library.is_file():
        raise CompareError(f"{library}, the library of {path}, does not exist")
    digest = hashlib.sha256(library.read_bytes()).hexdigest()
    if digest != inputs[libraries[0]]:
        raise CompareError(f"{library} has changed since the run of {path}; run signoff again")
    return library


# REFERENCE TABLE
def number(text, column, where):
    try:
        value = float(text)
    except ValueError:
        raise CompareError(f"{where}: {column} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise CompareError(f"{where}: {column} is not a finite number: {text!r}")
    return value


def read_rows(path):
    """Every row of a reference CSV as a dict, with its line number, checked for form only."""
    path = Path(path)
    if not path.is_file():
        raise CompareError(f"{path} does not exist")
    rows = []
    seen = {}
    try:
        with path.open(newline="") as stream:
            reader = csv.reader(stream, strict=True)
            header = next(reader, None)
            if header is None:
                raise CompareError(f"{path}:1: no header")
            missing = [column for column in COLUMNS if column not in header]
            if missing:
                raise CompareError(f"{path}:1: no column {', '.join(missing)}")
            for fields in reader:
                line = reader.line_num
                where = f"{path}:{line}"
                if len(fields) != len(header):
                    raise CompareError(f"{where}: {len(fields)} fields, the header has {len(header)}")
                row = dict(zip(header, fields))
                for column in ("cell", "arc", "timing_type"):
                    if not row[column]:
                        raise CompareError(f"{where}: {column} is empty")
                if row["table"] not in KINDS:
                    raise CompareError(f"{where}: unknown table kind {row['table']!r}, not one of {', '.join(KINDS)}")
                index = INDEX.match(row["index"])
                if not index:
                    raise CompareError(f"{where}: index {row['index']!r} is not two whole numbers")
                row["index"] = (int(index.group(1)), int(index.group(2)))
                row["own_ps"] = number(row["own_ps"], "own_ps", where)
                row["kit_ps"] = number(row["kit_ps"], "kit_ps", where)
                if row["kit_ps"] == 0.0:
                    raise CompareError(f"{where}: kit_ps is zero, so the entry has no relative error")
                key = tuple(row[column] for column in COLUMNS[:5])
                if key in seen:
                    raise CompareError(f"{where}: the entry of line {seen[key]} again")
                seen[key] = line
                row["line"] = line
                rows.append(row)
    except csv.Error as error:
        raise CompareError(f"{path}:{reader.line_num}: garbled CSV ({error})") from None
    except UnicodeDecodeError as error:
        raise CompareError(f"{path}: not text ({error})") from None
    return rows


def arc_name(output, timing):
    return f"{timing.related_pin}-{output}" + (f"@{timing.when}" if timing.when else "")


def library_arcs(library, path):
    arcs = {}
    for cell in library.cells:
        for timing in cell.output.timing:
            key = (cell.name, arc_name(cell.output.name, timing), timing.timing_type)
            if key in arcs:
                raise CompareError(f"{path}: cell {cell.name} has two timing groups of arc {key[1]} ({key[2]})")
            arcs[key] = timing
    return arcs


def label(rows, arcs, table_path, library_path):
    """Entries labelled with their slew and load. The index names a point of our own table, slew row and load column,
    at which signoff interpolated the kit's table."""
    entries = []
    for row in rows:
        where = f"{table_path}:{row['line']}"
        timing = arcs.get((row["cell"], row["arc"], row["timing_type"]))
        if timing is None:
            raise CompareError(f"{where}: {library_path} has no {row['timing_type']} arc {row['arc']} in {row['cell']}")
        table = timing.tables.get(row["table"])
        if table is None:
            raise CompareError(f"{where}: {library_path} has no {row['table']} table in {row['cell']} {row['arc']}")
        slew, load = row["index"]
        if slew >= len(table.index_1) or load >= len(table.index_2):
            raise CompareError(f"{where}: index {slew} {load} lies outside the {len(table.index_1)} x "
                               f"{len(table.index_2)} table of {row['cell']} {row['arc']} {row['table']}")
        written = table.values[slew][load] * 1e3
        if abs(row["own_ps"] - written) > ROUNDING * abs(written):
            raise CompareError(f"{where}: own_ps {row['own_ps']:g} is not the {written:g} ps of {library_path} "
                               "at that index")
        entries.append(Entry(row["cell"], row["arc"], row["table"], table.index_1[slew] * 1e3,
                             table.index_2[load] * 1e3, row["own_ps"], row["kit_ps"], row["line"]))
    return entries


def read_configuration(name, shipped, corner):
    folder = BUILD / "signoff" / name
    if not folder.is_dir():
        raise CompareError(f"{folder} does not exist; run signoff run signoff/{name}.toml first")
    reference = read_report(folder, corner)
    table = folder / "models" / f"reference.{corner}.csv"
    rows = read_rows(table)
    if len(rows) != reference.count:
        last = rows[-1]["line"] if rows else 1
        raise CompareError(f"{table}:{last}: {len(rows)} entries, but {folder / 'report.json'} takes the median "
                           f"of {reference.count}")
    library = read_library(reference.library)
    conditions = library.header.operating_conditions.name
    if conditions != shipped:
        raise CompareError(f"{reference.library} is written for {conditions}, not {shipped}")
    entries = label(rows, library_arcs(library, reference.library), table, reference.library)
    return Configuration(name, corner, table, reference.library, entries, reference.figure, reference.figure_name,
                         reference.points)


# TEXT
def signed(value, digits=1):
    text = f"{value:+.{digits}f}"
    return text[1:] if float(text) == 0.0 else text


def bin_labels():
    return [f"<{EDGES[0]:g}"] + [f"{edge:g}" for edge in EDGES]


def entry_text(entry):
    return (f"{entry.kind} at slew {entry.slew:.1f} ps, load {entry.load:.2f} fF: ours {entry.own:.2f} ps, "
            f"kit {entry.kit:.2f} ps, error {signed(entry.error)} %")


def render_configuration(configuration):
    entries = configuration.entries
    width = max(len("arc"), *(len(entry.arc) for entry in entries)) + 2
    head = f"  {'arc':<{width}}" + "".join(f"{label:>6}" for label in bin_labels()) + "  |error| median  tables"
    lines = [f"{configuration.name} at {configuration.corner}: {len(entries)} entries of {configuration.table}, "
             f"slew and load from {configuration.library}", ""]

    # PER CELL AND ARC
    for cell, cell_entries in grouped(entries, lambda entry: entry.cell).items():
        lines += [cell, head]
        for arc, arc_entries in grouped(cell_entries, lambda entry: entry.arc).items():
            kinds = [kind for kind in KINDS if any(entry.kind == kind for entry in arc_entries)]
            lines.append(f"  {arc:<{width}}" + "".join(f"{count:>6}" for count in histogram(arc_entries))
                         + f"  {median_error(arc_entries):>12.2f} %  {' '.join(kinds)}")
            lines.append(f"  {'':<{width}}worst {entry_text(worst_entries(arc_entries, 1)[0])}")
        lines.append("")

    # EVERY ENTRY
    lines += [f"{configuration.name} at {configuration.corner}, every entry",
              f"  median |error| {configuration.median:.5f} % from the table, {configuration.figure:.5f} % as "
              f"{configuration.figure_name} in the report, {abs(configuration.median - configuration.figure):.5f} points apart (at most {AGREEMENT:g})",
              "  per cell"]
    cell_width = max(len(entry.cell) for entry in entries) + 2
    for cell, cell_entries in grouped(entries, lambda entry: entry.cell).items():
        lines.append(f"    {cell:<{cell_width}}{median_error(cell_entries):7.2f} %  {len(cell_entries):>7} entries")
    lines.append("  per table kind")
    kinds = grouped(entries, lambda entry: entry.kind)
    for kind in KINDS:
        if kind in kinds:
            lines.append(f"    {kind:<{cell_width}}{median_error(kinds[kind]):7.2f} %  {len(kinds[kind]):>7} entries")
    lines.append("  worst entries")
    for entry in worst_entries(entries, WORST_COUNT):
        lines.append(f"    {entry.cell} {entry.arc} {entry_text(entry)}")
    worst = worst_point(configuration.points)
    lines += [f"  signoff's own transient points, our table against the slowest side state in ngspice",
              f"    median |error| {median_point_error(configuration.points):.2f} % over {len(configuration.points)} "
              f"points, worst {worst.name}: table {worst.table:.2f} ps, ngspice {worst.ngspice:.2f} ps, "
              f"error {signed(worst.error, 2)} %"]
    if not configuration.agrees:
        lines.append(f"  the medians differ by more than {AGREEMENT:g} points, so the table is read wrongly")
    return "\n".join(lines)


# REPORT
def median_cell(configuration, key, value):
    chosen = [entry for entry in configuration.entries if key(entry) == value]
    return f"{median_error(chosen):.2f}" if chosen else "-"


def render_report(configurations, command, date, notes):
    corner = configurations[0].corner
    names = [configuration.name for configuration in configurations]
    columns = " | ".join(f"{name} (%)" for name in names)
    rule = "|---|" + "---:|" * len(names)
    lines = [
        f"# Our tables against the kit's at {corner}",
        "",
        f"Made by `{command}` on {date}, from the reference tables that `signoff run` left in "
        + ", ".join(f"{configuration.table}" for configuration in configurations) + ".",
        "",
        "Every entry is one point of a delay or transition table that we wrote, at our own grid point, and the kit's "
        "table of the same arc interpolated there by signoff. The error is (ours - kit) / |kit|, and the medians are "
        "taken over |error|. The median over every entry must agree with the figure in signoff's report within "
        f"{AGREEMENT:g} percentage points, or the command fails.",
        "",
        "## Median over every entry",
        "",
        "| configuration | entries | median (%) | signoff (%) |",
        "|---|---:|---:|---:|",
    ]
    for configuration in configurations:
        lines.append(f"| {configuration.name} | {len(configuration.entries)} | {configuration.median:.3f} | "
                     f"{configuration.figure:.3f} |")

    lines += ["", "## Our tables against ngspice at signoff's points", "",
              "signoff's arcs check simulates every delay and slew table again at one grid point, one point between "
              "grid points and any sharp bend. There the error is (table - ngspice) / |ngspice|, against the slowest "
              "side state that the group's when allows.", "",
              "| configuration | points | median (%) | worst point | table (ps) | ngspice (ps) | error (%) |",
              "|---|---:|---:|---|---:|---:|---:|"]
    for configuration in configurations:
        worst = worst_point(configuration.points)
        lines.append(f"| {configuration.name} | {len(configuration.points)} | "
                     f"{median_point_error(configuration.points):.2f} | {worst.name} | {worst.table:.2f} | "
                     f"{worst.ngspice:.2f} | {signed(worst.error, 2)} |")

    labels = bin_labels()
    lines += ["", "## Signed error over every entry", "",
              "Each column counts the entries from its edge (in %), which it holds, up to the next edge.", "",
              "| configuration | " + " | ".join(labels) + " |", "|---|" + "---:|" * len(labels)]
    for configuration in configurations:
        lines.append(f"| {configuration.name} | " + " | ".join(str(count) for count in histogram(configuration.entries))
                     + " |")

    cells = list(dict.fromkeys(entry.cell for configuration in configurations for entry in configuration.entries))
    lines += ["", "## Median per cell", "", f"| cell | {columns} |", rule]
    for cell in cells:
        values = " | ".join(median_cell(configuration, lambda entry: entry.cell, cell) for configuration in configurations)
        lines.append(f"| {cell} | {values} |")
    lines += ["", "## Median per table kind", "", f"| table | {columns} |", rule]
    for kind in KINDS:
        values = " | ".join(median_cell(configuration, lambda entry: entry.kind, kind) for configuration in configurations)
        lines.append(f"| {kind} | {values} |")

    lines += ["", "## Worst entries", ""]
    for configuration in configurations:
        lines += [f"The {WORST_COUNT} entries of {configuration.name} furthest from the kit:", "",
                  "| cell | arc | table | slew (ps) | load (fF) | ours (ps) | kit (ps) | error (%) |",
                  "|---|---|---|---:|---:|---:|---:|---:|"]
        for entry in worst_entries(configuration.entries, WORST_COUNT):
            lines.append(f"| {entry.cell} | {entry.arc} | {entry.kind} | {entry.slew:.1f} | {entry.load:.2f} | "
                         f"{entry.own:.2f} | {entry.kit:.2f} | {signed(entry.error)} |")
        lines.append("")
    if notes is not None:
        lines += ["## Analysis", "", notes.strip(), ""]
    return "\n".join(lines)


def read_notes(report):
    path = Path(report).parent / NOTES
    if not path.exists():
        return None
    if not path.is_file():
        raise CompareError(f"{path} is not a file")
    text = path.read_text()
    if not text.strip():
        raise CompareError(f"{path} is empty; remove it or write the analysis into it")
    return text


def command_text(args, names):
    words = ["impel compare --shipped", args.shipped]
    if args.config:
        words += [f"--config {name}" for name in names]
    if args.report:
        words += ["--report", args.report]
    if args.pdk != "sky130A":
        words += ["--pdk", args.pdk]
    return " ".join(words)


def main(args):
    """0 when every configuration's median agrees with signoff's, 1 when one does not; a stop raises."""
    names = args.config or list(CONFIGS)
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise CompareError(f"--config {repeated[0]} is given twice")
    corner = signoff_corner(args.shipped, args.pdk)
    notes = read_notes(args.report) if args.report else None

    configurations = [read_configuration(name, args.shipped, corner) for name in names]
    print("\n\n".join(render_configuration(configuration) for configuration in configurations))
    if not all(configuration.agrees for configuration in configurations):
        return 1
    if args.report:
        date = datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
        write_atomic(args.report, render_report(configurations, command_text(args, names), date, notes))
        print(f"wrote {args.report}")
    return 0
