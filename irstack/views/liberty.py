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


def check(result):
    for key in ("library", "corner", "cells"):
        if key not in result:
            raise LibertyError(f"the characterisation has no {key}")
    if not result["cells"]:
        raise LibertyError("the characterisation holds no cell")
    for cell, entry in result["cells"].items():
        if entry.get("kind") not in ("logic", "tap", "fill"):
            raise LibertyError(f"{cell}: unknown kind {entry.get('kind')!r}")
        if not isinstance(entry.get("area"), (int, float)) or not entry["area"] > 0:
            raise LibertyError(f"{cell}: no area")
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
            for name in TABLES:
                _table(cell, arc, name, arc.get(name), len(entry["slews"]), len(entry["loads"]))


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
    return writer.get_template("library.lib.j2").render(
        library=result["library"],
        corner=result["corner"],
        cells=list(result["cells"].items()),
        slews=logic[0]["slews"],
        loads=logic[0]["loads"],
        max_slew=max(max(entry["slews"]) for entry in logic),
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
