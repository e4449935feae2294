import math
import os
from dataclasses import dataclass, field
from pathlib import Path

import jinja2
import numpy as np

from impel.liberty.shipped import DELAY_TABLES, EDGES, LOAD_VARIABLE, SLEW_VARIABLE, LibertyError
from impel.liberty.table import Table

TEMPLATES = Path(__file__).parent / "templates"
TIMING_SENSES = ("positive_unate", "negative_unate", "non_unate")
THRESHOLDS = [
    f"{kind}_{edge}"
    for kind in ("input_threshold_pct", "output_threshold_pct", "slew_lower_threshold_pct", "slew_upper_threshold_pct")
    for edge in EDGES
]
WAVEFORM_VOLTAGES = [0.0, 0.5, 1.0]


@dataclass
class TimingGroup:
    related_pin: str
    timing_sense: str
    timing_type: str = "combinational"
    when: str = ""
    sdf_cond: str = ""
    tables: dict = field(default_factory=dict)  # cell_rise, rise_transition, cell_fall, fall_transition


@dataclass
class InputPin:
    name: str
    capacitance: float  # pF
    rise_capacitance: float
    fall_capacitance: float


@dataclass
class OutputPin:
    name: str
    function: str
    timing: list
    max_capacitance: float = None  # pF, the largest load index when None


@dataclass
class Leakage:
    when: str
    value: float  # leakage_power_unit of the header


@dataclass
class CellModel:
    name: str
    area: float
    inputs: list
    output: OutputPin
    leakage: list = field(default_factory=list)
    cell_leakage_power: float = None


# NUMBER FORMAT
def number(value):
    value = float(value)
    if not math.isfinite(value):
        raise LibertyError(f"cannot write the value {value}")
    text = f"{value:.10g}"
    return "0" if text == "-0" else text


def numbers(values):
    return ", ".join(number(value) for value in values)


def rows(table, indent):
    return (", \\\n" + " " * indent).join(f'"{numbers(row)}"' for row in table)


_environment = jinja2.Environment(
    loader=jinja2.FileSystemLoader(str(TEMPLATES)),
    undefined=jinja2.StrictUndefined,
    keep_trailing_newline=True,
    trim_blocks=True,
    lstrip_blocks=True,
)
_environment.filters["number"] = number
_environment.filters["numbers"] = numbers
_environment.filters["rows"] = rows


# CHECKS
def check_axis(axis, name, where):
    axis = [float(value) for value in axis]
    if not axis:
        raise LibertyError(f"{where}: {name} is empty")
    if any(not math.isfinite(value) for value in axis) or any(later <= earlier for earlier, later in zip(axis, axis[1:])):
        raise LibertyError(f"{where}: {name} must be finite and increasing: {axis}")
    return axis


def check_table(table, where):
    index_1 = check_axis(table.index_1, "index_1", where)
    index_2 = check_axis(table.index_2, "index_2", where)
    values = np.asarray(table.values, dtype=float)
    if values.shape != (len(index_1), len(index_2)):
        raise LibertyError(f"{where}: values are {values.shape}, the indices {len(index_1)} x {len(index_2)}")
    if not np.all(np.isfinite(values)):
        raise LibertyError(f"{where}: values are not all finite")
    return index_1, index_2, values


def check_cell(cell):
    inputs = [pin.name for pin in cell.inputs]
    if len(set(inputs)) != len(inputs) or cell.output.name in inputs:
        raise LibertyError(f"cell {cell.name}: pin names repeat: {inputs + [cell.output.name]}")
    if not cell.output.function:
        raise LibertyError(f"cell {cell.name}: output {cell.output.name} has no function")
    for timing in cell.output.timing:
        where = f"cell {cell.name} arc {timing.related_pin}"
        if timing.related_pin not in inputs:
            raise LibertyError(f"{where}: related_pin is not an input of the cell")
        if timing.timing_sense not in TIMING_SENSES:
            raise LibertyError(f"{where}: timing_sense {timing.timing_sense} is not one of {', '.join(TIMING_SENSES)}")
        unknown = set(timing.tables) - set(DELAY_TABLES)
        if unknown:
            raise LibertyError(f"{where}: unknown tables {sorted(unknown)}")
        for edge in EDGES:
            if (f"cell_{edge}" in timing.tables) != (f"{edge}_transition" in timing.tables):
                raise LibertyError(f"{where}: cell_{edge} and {edge}_transition must be written together")
        if not timing.tables:
            raise LibertyError(f"{where}{' when ' + timing.when if timing.when else ''}: timing group has no table")


# CELL CONTEXT
def table_template(rows, columns):
    return {
        "name": f"delay_{rows}x{columns}",
        "variable_1": SLEW_VARIABLE,
        "variable_2": LOAD_VARIABLE,
        "index_1": list(range(1, rows + 1)),
        "index_2": list(range(1, columns + 1)),
    }


def waveform_template(rows):
    return {
        "name": f"waveform_{rows}x{len(WAVEFORM_VOLTAGES)}",
        "variable_1": SLEW_VARIABLE,
        "variable_2": "normalized_voltage",
        "index_1": list(range(1, rows + 1)),
        "index_2": list(range(1, len(WAVEFORM_VOLTAGES) + 1)),
    }


def cell_context(header, cell):
    check_cell(cell)
    time_scale = header.time_scale
    load_scale = header.capacitance_scale
    templates = {}
    timing_groups = []
    slews = set()
    largest_load = 0.0

    for timing in cell.output.timing:
        tables = []
        for kind in DELAY_TABLES:
            if kind not in timing.tables:
                continue
            where = f"cell {cell.name} arc {timing.related_pin} {kind}"
            index_1, index_2, values = check_table(timing.tables[kind], where)
            template = table_template(len(index_1), len(index_2))
            templates[template["name"]] = template
            slews.update(index_1)
            largest_load = max(largest_load, index_2[-1])
            tables.append({
                "kind": kind,
                "template": template["name"],
                "index_1": [value / time_scale for value in index_1],
                "index_2": [value / load_scale for value in index_2],
                "rows": (values / time_scale).tolist(),
            })
        timing_groups.append({
            "related_pin": timing.related_pin,
            "timing_sense": timing.timing_sense,
            "timing_type": timing.timing_type,
            "when": timing.when,
            "sdf_cond": timing.sdf_cond,
            "tables": tables,
        })
    if not slews:
        raise LibertyError(f"cell {cell.name} has no timing table")

    # DRIVER WAVEFORM
    slew_index = sorted(slews)
    template = waveform_template(len(slew_index))
    templates[template["name"]] = template
    swings = {edge: [header.full_swing_time(slew, edge) for slew in slew_index] for edge in EDGES}
    shared = swings["rise"] == swings["fall"]
    names = {edge: f"{cell.name}_ramp" if shared else f"{cell.name}_ramp_{edge}" for edge in EDGES}
    waveforms = [
        {
            "name": names[edge],
            "template": template["name"],
            "index_1": [slew / time_scale for slew in slew_index],
            "index_2": WAVEFORM_VOLTAGES,
            "rows": [[time / time_scale * voltage for voltage in WAVEFORM_VOLTAGES] for time in swings[edge]],
        }
        for edge in (EDGES[:1] if shared else EDGES)
    ]

    max_capacitance = cell.output.max_capacitance if cell.output.max_capacitance is not None else largest_load
    return {
        "name": cell.name,
        "area": cell.area,
        "waveform_rise": names["rise"],
        "waveform_fall": names["fall"],
        "cell_leakage_power": cell.cell_leakage_power,
        "leakage": cell.leakage,
        "inputs": cell.inputs,
        "max_transition": slew_index[-1] / time_scale,
        "output": cell.output,
        "max_capacitance": max_capacitance / load_scale,
        "timing": timing_groups,
    }, templates, waveforms


# WRITING
def render_library(header, cells, library_name):
    templates = {}
    waveforms = []
    contexts = []
    names = set()
    for cell in cells:
        if cell.name in names:
            raise LibertyError(f"cell {cell.name} is given twice")
        names.add(cell.name)
        context, cell_templates, cell_waveforms = cell_context(header, cell)
        templates.update(cell_templates)
        waveforms.extend(cell_waveforms)
        contexts.append(context)
    return _environment.get_template("library.lib.j2").render(
        library_name=library_name,
        header=header,
        thresholds=THRESHOLDS,
        conditions=header.operating_conditions,
        templates=[templates[name] for name in sorted(templates)],
        waveforms=waveforms,
        cells=contexts,
    )


def write_library(path, header, cells, library_name):
    path = Path(path)
    text = render_library(header, cells, library_name)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_name(f".{path.name}.{os.getpid()}.tmp")
    temporary.write_text(text)
    os.replace(temporary, path)
    return path


def write_cell_library(path, header, cell_model, library_name):
    return write_library(path, header, [cell_model], library_name)
