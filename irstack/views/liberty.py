# ----------------------------------------------------------------------------
# liberty.py
# Liberty view of one corner's characterisation
# ----------------------------------------------------------------------------

import argparse
import json
import math
import sys
from pathlib import Path

import jinja2

from irstack.views.templates import environment

TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition", "rise_power", "fall_power")
SENSES = ("positive_unate", "negative_unate", "non_unate")

# tables each timing type carries
ARC_TABLES = {
    "combinational": TABLES,
    "rising_edge":   TABLES,
    "clear":         ("cell_fall", "fall_transition", "fall_power"),
    "preset":        ("cell_rise", "rise_transition", "rise_power"),
}

# constraint groups of a flop: timing type, constrained role and its tables
FLOP_ROLES = ("clock", "data", "clear", "q", "qn")
CONSTRAINTS = (
    ("setup_rising",    "data",  ("rise_constraint", "fall_constraint")),
    ("hold_rising",     "data",  ("rise_constraint", "fall_constraint")),
    ("recovery_rising", "clear", ("rise_constraint",)),
    ("removal_rising",  "clear", ("rise_constraint",)),
)
WIDTHS = (("clock", ("rise_constraint", "fall_constraint")), ("clear", ("fall_constraint",)))


class LibertyError(ValueError):
    """A characterisation that cannot be written as Liberty."""


def number(value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise LibertyError(f"{value!r} is not a finite number")
    text = f"{value:.6g}"
    return "0" if text == "-0" else text


def numbers(values):
    return ", ".join(number(value) for value in values)


# ----------------------------------------------------------------------------
# Checks of the input
# ----------------------------------------------------------------------------


def _table(cell, arc, name, table, rows, columns):
    where = f"{cell} {arc['pin']} to {arc['output']} {name}"
    if not isinstance(table, list) or len(table) != rows:
        raise LibertyError(f"{where}: needs {rows} rows")
    for row in table:
        if not isinstance(row, list) or len(row) != columns:
            raise LibertyError(f"{where}: needs {columns} values a row")
        for value in row:
            try:
                number(value)
            except LibertyError as error:
                raise LibertyError(f"{where}: {error}") from None


def _finite(where, values):
    for value in values:
        try:
            number(value)
        except LibertyError as error:
            raise LibertyError(f"{where}: {error}") from None


def _row(where, row, length):
    if not isinstance(row, list) or len(row) != length:
        raise LibertyError(f"{where}: needs {length} values")
    _finite(where, row)


def _slews(cell, entry, key, length):
    slews = entry.get(key)
    if not isinstance(slews, list) or len(slews) != length:
        raise LibertyError(f"{cell}: {key} needs {length} values")
    _finite(f"{cell} {key}", slews)
    if any(slew <= 0 for slew in slews) or any(b <= a for a, b in zip(slews, slews[1:])):
        raise LibertyError(f"{cell}: {key} must rise from a positive first value")


def check_flop(cell, entry):
    """Roles, clock pin, constraints, pulse widths and clock energy of a flip-flop."""
    roles = entry["flop"]
    if not isinstance(roles, dict) or sorted(roles) != sorted(FLOP_ROLES):
        raise LibertyError(f"{cell}: flop roles must be {', '.join(FLOP_ROLES)}")
    for role in ("clock", "data", "clear"):
        if roles[role] not in entry["inputs"]:
            raise LibertyError(f"{cell}: the {role} pin {roles[role]} is not an input")
    for role, function in (("q", "IQ"), ("qn", "IQN")):
        if roles[role] not in entry["outputs"]:
            raise LibertyError(f"{cell}: the {role} pin {roles[role]} is not an output")
        if entry["outputs"][roles[role]].get("function") != function:
            raise LibertyError(f"{cell}: output {roles[role]} must have function {function}")
    if entry["inputs"][roles["clock"]].get("clock") is not True:
        raise LibertyError(f"{cell}: the clock pin {roles['clock']} is not marked as a clock")

    _slews(cell, entry, "constraint_slews", 4)
    size = len(entry["constraint_slews"])
    groups = entry.get("constraints")
    if not isinstance(groups, list):
        raise LibertyError(f"{cell}: no constraints")
    for timing_type, role, tables in CONSTRAINTS:
        found = [group for group in groups if isinstance(group, dict) and group.get("type") == timing_type]
        if len(found) != 1:
            raise LibertyError(f"{cell}: needs one {timing_type} group, not {len(found)}")
        group = found[0]
        if group.get("pin") != roles[role] or group.get("related_pin") != roles["clock"]:
            raise LibertyError(f"{cell}: {timing_type} must constrain {roles[role]} to {roles['clock']}")
        for table in tables:
            values = group.get(table)
            if not isinstance(values, list) or len(values) != size:
                raise LibertyError(f"{cell} {timing_type} {table}: needs {size} rows")
            for row in values:
                _row(f"{cell} {timing_type} {table}", row, size)
    if len(groups) != len(CONSTRAINTS):
        raise LibertyError(f"{cell}: {len(groups)} constraint groups, not {len(CONSTRAINTS)}")

    widths = entry.get("pulse_widths")
    if not isinstance(widths, list) or len(widths) != len(WIDTHS):
        raise LibertyError(f"{cell}: needs pulse widths of {len(WIDTHS)} pins")
    for role, tables in WIDTHS:
        found = [group for group in widths if isinstance(group, dict) and group.get("pin") == roles[role]]
        if len(found) != 1:
            raise LibertyError(f"{cell}: needs one pulse width group of {roles[role]}")
        for table in tables:
            _row(f"{cell} {roles[role]} min_pulse_width {table}", found[0].get(table), size)
            if any(value <= 0 for value in found[0][table]):
                raise LibertyError(f"{cell} {roles[role]} min_pulse_width {table}: a width is not positive")

    power = entry.get("clock_power")
    if not isinstance(power, dict):
        raise LibertyError(f"{cell}: no clock_power")
    for table in ("rise_power", "fall_power"):
        _row(f"{cell} clock {table}", power.get(table), len(entry["slews"]))

    for role, timing_type in (("q", "clear"), ("qn", "preset")):
        for pin, kind in ((roles["clock"], "rising_edge"), (roles["clear"], timing_type)):
            if not any(arc.get("pin") == pin and arc.get("output") == roles[role] and arc.get("type") == kind
                       for arc in entry["arcs"]):
                raise LibertyError(f"{cell}: no {kind} arc from {pin} to {roles[role]}")


def check_tie(cell, entry):
    """One constant output and the leakage of a tie."""
    outputs = entry.get("outputs")
    if not isinstance(outputs, dict) or len(outputs) != 1:
        raise LibertyError(f"{cell}: a tie has one output")
    for pin, figures in outputs.items():
        if figures.get("function") not in ("0", "1"):
            raise LibertyError(f"{cell}: output {pin} of a tie must have function 0 or 1")
    if not isinstance(entry.get("leakage"), list) or len(entry["leakage"]) != 1:
        raise LibertyError(f"{cell}: a tie has one leakage state")
    number(entry.get("cell_leakage_power"))
    if entry["cell_leakage_power"] <= 0:
        raise LibertyError(f"{cell}: the leakage is not positive")


def check(result):
    for key in ("library", "corner", "cells"):
        if key not in result:
            raise LibertyError(f"the characterisation has no {key}")
    if not result["cells"]:
        raise LibertyError("the characterisation holds no cell")
    for cell, entry in result["cells"].items():
        if entry.get("kind") not in ("logic", "tie", "tap", "fill"):
            raise LibertyError(f"{cell}: unknown kind {entry.get('kind')!r}")
        if not isinstance(entry.get("area"), (int, float)) or not entry["area"] > 0:
            raise LibertyError(f"{cell}: no area")
        if entry["kind"] == "tie":
            check_tie(cell, entry)
        if entry["kind"] != "logic":
            continue
        for key in ("inputs", "outputs", "arcs", "leakage", "cell_leakage_power", "slews", "loads"):
            if key not in entry:
                raise LibertyError(f"{cell}: no {key}")
        if not entry["leakage"]:
            raise LibertyError(f"{cell}: no leakage vector")
        for vector in entry["leakage"]:
            number(vector["power"])
            if vector["power"] <= 0:
                raise LibertyError(f"{cell}: leakage at {vector['when']} is not positive")
        for pin, figures in entry["inputs"].items():
            for key in ("capacitance", "rise_capacitance", "fall_capacitance"):
                if not isinstance(figures.get(key), (int, float)) or not figures[key] > 0:
                    raise LibertyError(f"{cell}: pin {pin} has no positive {key}")
        for output in entry["outputs"]:
            if not any(arc["output"] == output for arc in entry["arcs"]):
                raise LibertyError(f"{cell}: output {output} has no arc")
        for arc in entry["arcs"]:
            if arc.get("sense") not in SENSES:
                raise LibertyError(f"{cell}: arc {arc.get('pin')} has sense {arc.get('sense')!r}")
            kind = arc.get("type", "combinational")
            if kind not in ARC_TABLES or (kind != "combinational") != ("flop" in entry):
                raise LibertyError(f"{cell}: arc {arc.get('pin')} has timing type {kind!r}")
            for name in ARC_TABLES[kind]:
                _table(cell, arc, name, arc.get(name), len(entry["slews"]), len(entry["loads"]))
        if "flop" in entry:
            check_flop(cell, entry)


# ----------------------------------------------------------------------------
# Writer
# ----------------------------------------------------------------------------


def liberty_text(result):
    check(result)
    writer = environment()
    writer.filters["number"] = number
    writer.filters["numbers"] = numbers
    logic = [entry for entry in result["cells"].values() if entry["kind"] == "logic"]
    if not logic:
        raise LibertyError("the characterisation holds no logic cell")
    flops = [entry for entry in logic if "flop" in entry]
    if any(entry["constraint_slews"] != flops[0]["constraint_slews"] for entry in flops):
        raise LibertyError("the flip-flops have unlike constraint slews")
    if any(entry["slews"] != logic[0]["slews"] for entry in flops):
        raise LibertyError("a flip-flop's slews differ from the library's")
    return writer.get_template("library.lib.j2").render(
        library=result["library"],
        corner=result["corner"],
        cells=list(result["cells"].items()),
        slews=logic[0]["slews"],
        loads=logic[0]["loads"],
        max_slew=max(max(entry["slews"]) for entry in logic),
        constraint_slews=flops[0]["constraint_slews"] if flops else None,
    )


def main(argv=None):
    parser = argparse.ArgumentParser(description="Liberty view of one corner's characterisation")
    parser.add_argument("result", help="build/characterise/CORNER.json")
    parser.add_argument("liberty", help="the Liberty file to write")
    arguments = parser.parse_args(argv)
    try:
        result = json.loads(Path(arguments.result).read_text())
        text = liberty_text(result)
    except (OSError, ValueError, KeyError, TypeError, jinja2.TemplateError) as error:
        print(f"irstack.views.liberty: {arguments.result}: {error}", file=sys.stderr)
        return 1
    target = Path(arguments.liberty)
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(text)
    print(f"wrote {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
