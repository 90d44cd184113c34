# ----------------------------------------------------------------------------
# recipes.py
# Cell recipes from cells/cells.toml
# ----------------------------------------------------------------------------

import re
import tomllib
from dataclasses import dataclass, field
from itertools import product

from irstack.recipe.expression import NAME, RecipeError, conducts, inputs_of, parse

KINDS = ("logic", "tie", "tap", "fill")
UNIT_KEYS = ("wn", "wp", "l")
KEYS = {
    "logic": {"kind", "inputs", "output", "pulldown", "stages", "arrival", "drive", "pullup", "flop"},
    "tie":   {"kind", "output", "level"},
    "tap":   {"kind"},
    "fill":  {"kind", "sites"},
}
STAGE_KEYS = {"output", "pulldown", "drive", "pullup"}
PULLUPS    = ("dual", "mirror")
PASS_KEYS  = ("output", "pass", "on", "off")
FLOP_PINS  = {"clock": "inputs", "data": "inputs", "clear": "inputs", "q": "outputs", "qn": "outputs"}

# SPICE folds case, so pins are compared in lower case. ngspice also takes a
# net named gnd as its global node 0.
SUPPLIES = ("vdd", "vss", "gnd")

# Series nets of the generator (network._place): n1, n2 ... and p1, p2 ...
# They stay in this form because the committed netlists carry them.
INTERNAL_NET = re.compile(r"[np][0-9]+\Z", re.IGNORECASE)


@dataclass
class Stage:
    output: str
    pulldown: object
    drive: int = 1
    pullup: str = "dual"


@dataclass
class Tie:
    """Constant output: a device to the rail of `level`, its gate held by a diode-connected device."""
    output: str
    level: int


@dataclass
class Pass:
    """Transmission gate from `source` to `output`, NMOS gate `on` and PMOS gate `off`."""
    output: str
    source: str
    on: str
    off: str


@dataclass
class Recipe:
    cell: str
    kind: str
    inputs: list = field(default_factory=list)
    outputs: list = field(default_factory=list)
    stages: list = field(default_factory=list)
    arrival: list = field(default_factory=list)
    sites: int = 1
    flop: dict = None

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
            raise RecipeError(str(path), None, f"not TOML: {error}") from None
    return read(table)


def read(table):
    units = units_of(table.get("units"))
    recipes = {cell: recipe(cell, entry) for cell, entry in table.items() if cell != "units"}
    return Library(units, recipes)


def units_of(units):
    if not isinstance(units, dict):
        raise RecipeError("units", None, f"[units] needs the numbers {', '.join(UNIT_KEYS)}")
    unknown = sorted(set(units) - set(UNIT_KEYS))
    if unknown:
        raise RecipeError("units", unknown[0], f"not a unit, the units are {', '.join(UNIT_KEYS)}")
    for key in UNIT_KEYS:
        value = units.get(key)
        if not _is_number(value) or value <= 0:
            raise RecipeError("units", key, f"must be a positive number of um, not {value!r}")
    return {key: float(units[key]) for key in UNIT_KEYS}


# ----------------------------------------------------------------------------
# Cells
# ----------------------------------------------------------------------------


def recipe(cell, entry):
    if not isinstance(cell, str) or not NAME.fullmatch(cell):
        raise RecipeError(cell, "cell", f"cell name {cell!r} is not an identifier")
    if not isinstance(entry, dict):
        raise RecipeError(cell, "cell", "a cell must be a table")
    kind = entry.get("kind", "logic")
    if kind not in KINDS:
        raise RecipeError(cell, "kind", f"{kind!r} is not one of {', '.join(KINDS)}")
    unknown = sorted(set(entry) - KEYS[kind])
    if unknown:
        raise RecipeError(cell, unknown[0], f"not a key of a {kind} cell")
    if kind == "fill":
        return Recipe(cell, kind, sites=_whole(cell, "sites", entry.get("sites", 1)))
    if kind == "tap":
        return Recipe(cell, kind)
    if kind == "tie":
        return _tie(cell, entry)

    inputs = entry.get("inputs")
    if not isinstance(inputs, list) or not inputs or not all(isinstance(name, str) for name in inputs):
        raise RecipeError(cell, "inputs", "must be a list of pin names")

    if "stages" in entry:
        if "output" in entry or "pulldown" in entry or "drive" in entry:
            raise RecipeError(cell, "stages", "a cell with stages gives output, pulldown and drive in each stage")
        items = entry["stages"]
        if not isinstance(items, list) or not items:
            raise RecipeError(cell, "stages", "must be a list of tables")
        key = "stages"
    elif "pulldown" in entry and "output" in entry:
        items = [{name: entry[name] for name in STAGE_KEYS if name in entry}]
        key = "output"
    else:
        raise RecipeError(cell, "pulldown", "a logic cell needs output and pulldown, or stages")
    for item in items:
        if isinstance(item, dict) and is_pass(item):
            _check_pass_keys(cell, item)
        elif not isinstance(item, dict) or set(item) - STAGE_KEYS or "output" not in item:
            raise RecipeError(cell, "stages", "a stage needs output, pulldown and optionally drive")
    written = _written(cell, inputs, items)
    _check_nets(cell, inputs, written, key)
    stages = [_pass(cell, item, inputs, written) if is_pass(item) else _stage(cell, item, inputs, written)
              for item in items]

    read_nets = {name for stage in stages for name in reads(stage)}
    outputs = list(dict.fromkeys(stage.output for stage in stages if stage.output not in read_nets))
    if not outputs:
        raise RecipeError(cell, key, "every stage output is read inside the cell, so it has no output")
    unread = [name for name in inputs if name not in read_nets]
    if unread:
        raise RecipeError(cell, "inputs", f"input '{unread[0]}' is never read")

    arrival = entry.get("arrival", [])
    if (not isinstance(arrival, list) or not all(isinstance(name, str) for name in arrival)
            or len(set(arrival)) != len(arrival) or any(name not in inputs for name in arrival)):
        raise RecipeError(cell, "arrival", f"must list inputs of the cell, each once, not {arrival!r}")
    flop = _flop(cell, entry["flop"], inputs, outputs) if "flop" in entry else None
    return Recipe(cell, "logic", list(inputs), outputs, stages, list(arrival), flop=flop)


def reads(stage):
    """Nets that a stage reads, in the order they are written."""
    if isinstance(stage, Pass):
        return [stage.source, stage.on, stage.off]
    return inputs_of(stage.pulldown)


def _stage(cell, item, inputs, written):
    output = item["output"]
    nets = list(inputs) + [name for name in written if name != output]
    drive = _whole(cell, "drive", item.get("drive", 1))
    pulldown = parse(cell, item.get("pulldown", ""), nets, output)
    pullup = item.get("pullup", "dual")
    if pullup not in PULLUPS:
        raise RecipeError(cell, "pullup", f"must be one of {', '.join(PULLUPS)}, not {pullup!r}")
    if pullup == "mirror" and not self_dual(pulldown):
        raise RecipeError(cell, "pullup", f"the mirror pull-up of stage '{output}' needs a self-dual pull-down, "
                                          "and this one is not")
    return Stage(output, pulldown, drive, pullup)


# ----------------------------------------------------------------------------
# Mirror pull-up
# ----------------------------------------------------------------------------


def self_dual(tree):
    """Whether f(!x) = !f(x) for every input vector x.

    The mirror pull-up copies the pull-down's series and parallel structure
    in PMOS, so it conducts where the pull-down conducts on the inverted
    inputs. That is the complement of the pull-down exactly when the
    function is self-dual, which is proved here over every vector.
    """
    nets = list(dict.fromkeys(inputs_of(tree)))
    for values in product((False, True), repeat=len(nets)):
        levels = dict(zip(nets, values))
        inverted = {net: not value for net, value in levels.items()}
        if conducts(tree, levels) == conducts(tree, inverted):
            return False
    return True


# ----------------------------------------------------------------------------
# Ties
# ----------------------------------------------------------------------------


def _tie(cell, entry):
    output = entry.get("output")
    if not isinstance(output, str) or not NAME.fullmatch(output):
        raise RecipeError(cell, "output", f"net name {output!r} is not an identifier")
    _check_nets(cell, [], [output], "output")
    level = entry.get("level")
    if level not in (0, 1) or isinstance(level, bool):
        raise RecipeError(cell, "level", f"must be 0 or 1, not {level!r}")
    return Recipe(cell, "tie", [], [output], [Tie(output, level)])


# ----------------------------------------------------------------------------
# Transmission gates
# ----------------------------------------------------------------------------


def is_pass(item):
    return any(key in item for key in PASS_KEYS[1:])


def _check_pass_keys(cell, item):
    unknown = sorted(set(item) - set(PASS_KEYS))
    if unknown:
        raise RecipeError(cell, unknown[0], "not a key of a pass stage, which takes output, pass, on and off")
    missing = [key for key in PASS_KEYS if key not in item]
    if missing:
        raise RecipeError(cell, missing[0], "a pass stage needs output, pass, on and off")


def _written(cell, inputs, items):
    """Stage outputs, a net written by pass stages alone once, any other as often as it is written."""
    kinds = {}
    for item in items:
        output = item["output"]
        if is_pass(item) and output in inputs:
            raise RecipeError(cell, "output", f"a pass stage drives the input '{output}'")
        if isinstance(output, str):
            kinds.setdefault(output, []).append("pass" if is_pass(item) else "logic")
    for net, found in kinds.items():
        if "logic" in found and "pass" in found:
            raise RecipeError(cell, "stages", f"net '{net}' is written by a logic stage and by a pass stage")
    written = []
    for item in items:
        output = item["output"]
        if not (is_pass(item) and output in written):
            written.append(output)
    return written


def _pass(cell, item, inputs, written):
    output = item["output"]
    driven = set(inputs) | set(written)
    for key in PASS_KEYS[1:]:
        net = item[key]
        if not isinstance(net, str) or not NAME.fullmatch(net):
            raise RecipeError(cell, key, f"net name {net!r} is not an identifier")
        if net == output:
            raise RecipeError(cell, key, f"the output '{output}' drives itself")
        if net not in driven:
            raise RecipeError(cell, key, f"'{net}' is not an input of {cell} and no stage writes it")
    if item["on"] == item["off"]:
        raise RecipeError(cell, "off", f"the NMOS and PMOS gates are both '{item['on']}', so the gate never opens")
    return Pass(output, item["pass"], item["on"], item["off"])


# ----------------------------------------------------------------------------
# Flip-flop pins
# ----------------------------------------------------------------------------


def _flop(cell, table, inputs, outputs):
    """The flop's pins by role, for the characteriser."""
    if not isinstance(table, dict):
        raise RecipeError(cell, "flop", f"must be a table of {', '.join(FLOP_PINS)}, not {table!r}")
    unknown = sorted(set(table) - set(FLOP_PINS))
    if unknown:
        raise RecipeError(cell, f"flop.{unknown[0]}", f"not a key of flop, which takes {', '.join(FLOP_PINS)}")
    pins = {"inputs": inputs, "outputs": outputs}
    found = {}
    for key, kind in FLOP_PINS.items():
        if key not in table:
            if key == "clear":
                continue
            raise RecipeError(cell, f"flop.{key}", "missing, flop needs clock, data, q and qn")
        pin = table[key]
        if not isinstance(pin, str) or pin not in pins[kind]:
            raise RecipeError(cell, f"flop.{key}", f"{pin!r} is not one of the {kind} of {cell}")
        if pin in found.values():
            raise RecipeError(cell, f"flop.{key}", f"'{pin}' is given twice")
        found[key] = pin
    return found


# ----------------------------------------------------------------------------
# Names and values
# ----------------------------------------------------------------------------


def _check_nets(cell, inputs, written, key):
    """Refuse net names that SPICE or the generator would merge with another net."""
    seen = {}
    for where, name in [("inputs", name) for name in inputs] + [(key, name) for name in written]:
        if not isinstance(name, str) or not NAME.fullmatch(name):
            raise RecipeError(cell, where, f"net name {name!r} is not an identifier")
        folded = name.lower()
        if folded in SUPPLIES:
            raise RecipeError(cell, where, f"'{name}' is the name of a supply")
        if INTERNAL_NET.match(name):
            raise RecipeError(cell, where, f"'{name}' has the form of an internal net (n1, p1 ...)")
        if folded in seen:
            other = seen[folded]
            if other == name:
                raise RecipeError(cell, where, f"net '{name}' is named twice")
            raise RecipeError(cell, where, f"nets '{other}' and '{name}' differ only in case, which SPICE folds")
        seen[folded] = name


def _whole(cell, key, value):
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        raise RecipeError(cell, key, f"must be a whole number of at least 1, not {value!r}")
    return value


def _is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool)
