from dataclasses import dataclass
from pathlib import Path

from liberty.parser import parse_liberty

from impel.liberty.shipped import (
    DELAY_TABLES,
    LibertyError,
    header_from_group,
    header_text,
    parse_header,
    parse_index,
    plain,
    read_text,
    template_axes,
)
from impel.liberty.table import Table
from impel.liberty.writer import CellModel, InputPin, Leakage, OutputPin, TimingGroup


@dataclass
class Library:
    name: str
    header: object
    cells: list


def number(group, key, where, required=True):
    values = group.get_attributes(key)
    if not values:
        if required:
            raise LibertyError(f"{where} has no {key}")
        return None
    try:
        return float(values[0])
    except (TypeError, ValueError):
        raise LibertyError(f"{where}: {key} is not a number: {values[0]}") from None


def text(group, key, where, required=True):
    values = group.get_attributes(key)
    if not values:
        if required:
            raise LibertyError(f"{where} has no {key}")
        return ""
    return plain(values[0])


def read_rows(group, where):
    values = group.get_attributes("values")
    if len(values) != 1:
        raise LibertyError(f"{where} has {len(values)} values attributes")
    rows = values[0] if isinstance(values[0], list) else [values[0]]
    try:
        return [[float(item) for item in plain(row).split(",")] for row in rows]
    except ValueError:
        raise LibertyError(f"{where} has garbled values") from None


def read_table(group, library, header, path, where):
    template, slew_axis, load_axis = template_axes(library, plain(group.args[0]), path)
    slews = parse_index(group, f"index_{slew_axis}", path, where) or parse_index(template, f"index_{slew_axis}", path, where)
    loads = parse_index(group, f"index_{load_axis}", path, where) or parse_index(template, f"index_{load_axis}", path, where)
    if slews is None or loads is None:
        raise LibertyError(f"{path}: {where} has no index")
    rows = read_rows(group, f"{path}: {where}")
    if slew_axis == 2:
        rows = [list(column) for column in zip(*rows)]
    if len(rows) != len(slews) or any(len(row) != len(loads) for row in rows):
        raise LibertyError(f"{path}: {where} values do not match its {len(slews)} x {len(loads)} index")
    return Table(
        [value * header.time_scale for value in slews],
        [value * header.capacitance_scale for value in loads],
        [[value * header.time_scale for value in row] for row in rows],
    )


def read_timing(group, library, header, path, where):
    related_pin = text(group, "related_pin", where)
    where = f"{where} arc {related_pin}"
    tables = {}
    for table in group.groups:
        if table.group_name not in DELAY_TABLES:
            raise LibertyError(f"{path}: {where} has a {table.group_name} group, which we never write")
        if table.group_name in tables:
            raise LibertyError(f"{path}: {where} has {table.group_name} twice")
        tables[table.group_name] = read_table(table, library, header, path, f"{where} {table.group_name}")
    return TimingGroup(
        related_pin=related_pin,
        timing_sense=text(group, "timing_sense", where),
        timing_type=text(group, "timing_type", where),
        when=text(group, "when", where, required=False),
        sdf_cond=text(group, "sdf_cond", where, required=False),
        tables=tables,
    )


def read_cell(group, library, header, path):
    name = plain(group.args[0])
    where = f"{path}: cell {name}"
    inputs = []
    outputs = []
    for pin in group.get_groups("pin"):
        pin_name = plain(pin.args[0])
        pin_where = f"{where} pin {pin_name}"
        direction = text(pin, "direction", pin_where)
        if direction == "input":
            inputs.append(InputPin(
                pin_name,
                number(pin, "capacitance", pin_where),
                number(pin, "rise_capacitance", pin_where),
                number(pin, "fall_capacitance", pin_where),
            ))
        elif direction == "output":
            timing = [read_timing(item, library, header, path, f"cell {name}") for item in pin.get_groups("timing")]
            outputs.append(OutputPin(
                pin_name,
                text(pin, "function", pin_where),
                timing,
                number(pin, "max_capacitance", pin_where) * header.capacitance_scale,
            ))
        else:
            raise LibertyError(f"{pin_where} has direction {direction}, which we never write")
    if len(outputs) != 1:
        raise LibertyError(f"{where} has {len(outputs)} outputs, not one")
    leakage = [
        Leakage(text(item, "when", f"{where} leakage_power"), number(item, "value", f"{where} leakage_power"))
        for item in group.get_groups("leakage_power")
    ]
    return CellModel(
        name=name,
        area=number(group, "area", where),
        inputs=inputs,
        output=outputs[0],
        leakage=leakage,
        cell_leakage_power=number(group, "cell_leakage_power", where, required=False),
    )


def read_library(path):
    path = Path(path)
    text_all = read_text(path)
    _, lines = parse_header(header_text(text_all), path)
    try:
        library = parse_liberty(text_all)
    except Exception as error:
        raise LibertyError(f"{path}:{getattr(error, 'line_num', 0) + 1}: cannot be parsed ({error})") from None
    header = header_from_group(library, lines, path)
    cells = [read_cell(group, library, header, path) for group in library.get_groups("cell")]
    return Library(plain(library.args[0]), header, cells)
