# ----------------------------------------------------------------------------
# liberty_read.py
# Reader of Liberty groups, attributes and tables
# ----------------------------------------------------------------------------

import math
import os
import re
from dataclasses import dataclass

from liberty.parser import LibertyParserError, parse_liberty

# table variables
SLEW_VARIABLE    = "input_net_transition"
LOAD_VARIABLE    = "total_output_net_capacitance"
CONSTRAINED_SLEW = "constrained_pin_transition"
RELATED_SLEW     = "related_pin_transition"

NUMBER     = re.compile(r"[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?\Z")
PLAIN_NAME = re.compile(r"[A-Za-z0-9_.\-]+\Z")


@dataclass
class Point:
    value: float
    slew: float
    load: float


class LibertyReadError(ValueError):
    """A Liberty file that cannot be read."""


# ----------------------------------------------------------------------------
# File
# ----------------------------------------------------------------------------


def read_liberty(path):
    """The library group of one Liberty file."""
    if not os.path.isfile(path):
        raise LibertyReadError(f"{path}: Liberty file not found")
    try:
        with open(path) as handle:
            library = parse_liberty(handle.read())
    except (OSError, UnicodeDecodeError, LibertyParserError) as error:
        raise LibertyReadError(f"{path}: not a Liberty file ({error})") from None
    if library.group_name != "library" or len(library.args) != 1 or not PLAIN_NAME.match(text(library.args[0])):
        raise LibertyReadError(f"{path}: the top group is not library (NAME)")
    return library


# ----------------------------------------------------------------------------
# Attributes
# ----------------------------------------------------------------------------


def text(value):
    return str(getattr(value, "value", value)).strip()


def listed(value):
    return value if isinstance(value, list) else [value]


def single(group, key, fail):
    """Text of an attribute that may appear at most once, or None."""
    values = group.get_attributes(key)
    if len(values) > 1:
        fail(f"{key} is given {len(values)} times")
    return text(values[0]) if values else None


def numbers(items, fail):
    found = []
    for piece in ",".join(text(item) for item in items).split(","):
        piece = piece.strip()
        if not NUMBER.match(piece):
            fail(f"{piece!r} is not a number")
        found.append(float(piece))
    return found


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------


def table_templates(library):
    """lu_table_template groups by name."""
    return {text(group.args[0]): group for group in library.get_groups("lu_table_template") if group.args}


def indices_and_rows(table, template, grid, fail):
    """Index lists of a table, from the table or else its template, and its rows of values.

    A table of one index is one row. Each index must reach its point of grid.
    """
    indices = []
    for position, point in enumerate(grid):
        key = f"index_{position + 1}"
        items = table.get_attributes(key) or template.get_attributes(key)
        if len(items) != 1:
            fail(f"{key} is given {len(items)} times in the table and its template")
        index = numbers(listed(items[0]), fail)
        if len(index) <= point:
            fail(f"{key} has {len(index)} points, fewer than {point + 1}")
        indices.append(index)

    values = table.get_attributes("values")
    if len(values) != 1:
        fail(f"values is given {len(values)} times")
    rows = [numbers([row], fail) for row in listed(values[0])]
    shape = (len(indices[0]), len(indices[1])) if len(indices) == 2 else (1, len(indices[0]))
    if len(rows) != shape[0] or any(len(row) != shape[1] for row in rows):
        fail(f"values are {' + '.join(str(len(row)) for row in rows)} numbers, not {shape[0]} x {shape[1]}")
    return indices, rows


def delay_point(table, templates, grid, fail):
    """A delay table's entry at grid, with its input slew and output load."""
    name = text(table.args[0]) if table.args else ""
    template = templates.get(name)
    if template is None:
        fail(f"template {name!r} is not defined in the library")
    variables = (single(template, "variable_1", fail), single(template, "variable_2", fail))
    if variables != (SLEW_VARIABLE, LOAD_VARIABLE):
        fail(f"template {name} has variables {variables[0]}, {variables[1]}, not {SLEW_VARIABLE}, {LOAD_VARIABLE}")

    indices, rows = indices_and_rows(table, template, grid, fail)

    # Only the entry at the grid point is judged, because a real table can go
    # negative at a large input slew and a light load.
    value = rows[grid[0]][grid[1]] + 0.0
    if not math.isfinite(value) or value < 0:
        fail(f"delay {value} ns at index_1[{grid[0]}], index_2[{grid[1]}] is negative or not finite")
    return Point(value, indices[0][grid[0]], indices[1][grid[1]])


def check_point(table, templates, variables, grid, fail):
    """A constraint or pulse width table's entry at grid, and the slews there."""
    name = text(table.args[0]) if table.args else ""
    template = templates.get(name)
    if template is None:
        fail(f"template {name!r} is not defined in the library")
    found = tuple(single(template, f"variable_{index + 1}", fail) for index in range(len(variables)))
    if found != variables or single(template, f"variable_{len(variables) + 1}", fail) is not None:
        fail(f"template {name} has variables {', '.join(map(str, found))}, not {', '.join(variables)}")

    indices, rows = indices_and_rows(table, template, grid, fail)
    value = rows[grid[0]][grid[1]] if len(grid) == 2 else rows[0][grid[0]]
    if not math.isfinite(value):
        fail(f"value {value} at the grid point is not finite")
    return value + 0.0, tuple(index[point] for index, point in zip(indices, grid))
