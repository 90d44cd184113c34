# ----------------------------------------------------------------------------
# recipes.py
# Cell recipes from cells/cells.toml
# ----------------------------------------------------------------------------

import tomllib
from dataclasses import dataclass, field

from irstack.recipe.expression import RecipeError, inputs_of, parse

KINDS = ("logic", "tap", "fill")
UNIT_KEYS = ("wn", "wp", "l")
CELL_KEYS = {"kind", "inputs", "output", "pulldown", "stages", "arrival", "drive", "sites", "pullup"}
STAGE_KEYS = {"output", "pulldown", "drive"}


@dataclass
class Stage:
    output: str
    pulldown: object
    drive: int = 1


@dataclass
class Recipe:
    cell: str
    kind: str
    inputs: list = field(default_factory=list)
    outputs: list = field(default_factory=list)
    stages: list = field(default_factory=list)
    arrival: list = field(default_factory=list)
    sites: int = 1

    @property
    def ports(self):
        return [*self.inputs, *self.outputs, "VDD", "VSS"]


@dataclass
class Library:
    units: dict
    recipes: dict


# ----------------------------------------------------------------------------
# Loading
# ----------------------------------------------------------------------------


def load(path):
    with open(path, "rb") as handle:
        try:
            table = tomllib.load(handle)
        except tomllib.TOMLDecodeError as error:
            raise RecipeError(str(path), 1, f"not TOML: {error}") from None
    return read(table)


def read(table):
    units = table.get("units")
    if not isinstance(units, dict) or any(not isinstance(units.get(key), (int, float)) for key in UNIT_KEYS):
        raise RecipeError("units", 1, f"[units] needs numbers {', '.join(UNIT_KEYS)}")
    recipes = {}
    for cell, entry in table.items():
        if cell == "units":
            continue
        recipes[cell] = recipe(cell, entry)
    return Library({key: float(units[key]) for key in UNIT_KEYS}, recipes)


def recipe(cell, entry):
    if not isinstance(entry, dict):
        raise RecipeError(cell, 1, "a cell must be a table")
    unknown = sorted(set(entry) - CELL_KEYS)
    if unknown:
        raise RecipeError(cell, 1, f"unknown key '{unknown[0]}'")
    kind = entry.get("kind", "logic")
    if kind not in KINDS:
        raise RecipeError(cell, 1, f"kind '{kind}' is not one of {', '.join(KINDS)}")
    if kind != "logic":
        return Recipe(cell, kind, sites=int(entry.get("sites", 1)))
    if "pullup" in entry:
        raise RecipeError(cell, 1, "pullup = \"mirror\" is not supported yet")

    inputs = entry.get("inputs")
    if not isinstance(inputs, list) or not inputs or not all(isinstance(name, str) for name in inputs):
        raise RecipeError(cell, 1, "inputs must be a list of pin names")
    if len(set(inputs)) != len(inputs):
        raise RecipeError(cell, 1, "an input is listed twice")

    if "stages" in entry:
        items = entry["stages"]
        if not isinstance(items, list) or not items:
            raise RecipeError(cell, 1, "stages must be a list of tables")
    elif "pulldown" in entry and "output" in entry:
        items = [{"output": entry["output"], "pulldown": entry["pulldown"], "drive": entry.get("drive", 1)}]
    else:
        raise RecipeError(cell, 1, "a logic cell needs output and pulldown, or stages")
    written = [item.get("output") for item in items if isinstance(item, dict)]
    stages = [_stage(cell, item, inputs, written) for item in items]
    if len(set(written)) != len(written):
        raise RecipeError(cell, 1, "two stages write the same net")

    read_nets = {name for stage in stages for name in inputs_of(stage.pulldown)}
    outputs = [stage.output for stage in stages if stage.output not in read_nets]
    unread = [name for name in inputs if name not in read_nets]
    if unread:
        raise RecipeError(cell, 1, f"input '{unread[0]}' is never read")

    arrival = entry.get("arrival", [])
    if sorted(arrival) != sorted(set(arrival)) or any(name not in inputs for name in arrival):
        raise RecipeError(cell, 1, "arrival must list inputs of the cell, each once")
    return Recipe(cell, "logic", list(inputs), outputs, stages, list(arrival))


def _stage(cell, item, inputs, written):
    if not isinstance(item, dict) or set(item) - STAGE_KEYS or not isinstance(item.get("output"), str):
        raise RecipeError(cell, 1, "a stage needs output, pulldown and optionally drive")
    output = item["output"]
    if output in inputs or output in ("VDD", "VSS"):
        raise RecipeError(cell, 1, f"stage output '{output}' is an input or a supply")
    nets = list(inputs) + [name for name in written if name != output]
    drive = item.get("drive", 1)
    if not isinstance(drive, int) or drive < 1:
        raise RecipeError(cell, 1, "drive must be a whole number of at least 1")
    return Stage(output, parse(cell, item.get("pulldown", ""), nets, output), drive)
