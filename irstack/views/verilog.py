# ----------------------------------------------------------------------------
# verilog.py
# Verilog models of the logic cells with Liberty delays
# ----------------------------------------------------------------------------

import argparse
import math
import os
import re
import sys
from dataclasses import dataclass

from liberty.parser import LibertyParserError, parse_liberty

from irstack.netlist.cdl import convert, network_faults
from irstack.views.templates import environment

PROGRAM     = "irstack.views.verilog"
TOP_GATES   = {"&": "nand", "|": "nor"}
INNER_GATES = {"&": "and", "|": "or"}

KEYWORDS = {
    "always", "and", "assign", "begin", "buf", "case", "default", "else", "end", "endmodule",
    "for", "function", "if", "ifnone", "initial", "inout", "input", "integer", "module", "nand", "nor",
    "not", "or", "output", "parameter", "reg", "specify", "endspecify", "supply0", "supply1", "table",
    "time", "tri", "wire", "xnor", "xor",
}

# delay point of every table, 0-based (input slew, output load)
GRID          = (2, 2)
TIME_UNIT     = "1ns"
LOAD_UNIT     = re.compile(r"1(\.0*)?,pf\Z")
SLEW_VARIABLE = "input_net_transition"
LOAD_VARIABLE = "total_output_net_capacitance"

NUMBER     = re.compile(r"[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?\Z")
WHEN_TOKEN = re.compile(r"([A-Za-z_][A-Za-z0-9_]*|[!&|()])\Z")
PLAIN_NAME = re.compile(r"[A-Za-z0-9_.\-]+\Z")


@dataclass
class Gate:
    kind: str
    output: str
    inputs: list


@dataclass
class Path:
    source: str
    output: str
    rise: float
    fall: float
    condition: str = ""
    ifnone: bool = False

    @property
    def head(self):
        route = f"({self.source} => {self.output})"
        if self.ifnone:
            return f"ifnone {route}"
        if self.condition:
            return f"if ({self.condition}) {route}"
        return route


@dataclass
class Point:
    value: float
    slew: float
    load: float


class VerilogError(ValueError):
    """A network or Liberty that has no Verilog model."""


# ----------------------------------------------------------------------------
# Gates
# ----------------------------------------------------------------------------


def gates_of(network):
    """Gate primitives of every stage, and the wires that join them."""
    faults = network_faults(network)
    if faults:
        cell = network.get("cell", "network") if isinstance(network, dict) else "network"
        raise VerilogError(f"{cell}: " + "; ".join(faults))
    if network["kind"] != "logic":
        raise VerilogError(f"{network['cell']} is a {network['kind']} cell and has no Verilog model")

    nets = {*network["ports"]}
    for stage in network["stages"]:
        nets.add(stage["output"])
    clashes = sorted(nets & KEYWORDS)
    if clashes:
        raise VerilogError(f"{network['cell']}: net {clashes[0]} is a Verilog keyword")

    wires = [stage["output"] for stage in network["stages"] if stage["output"] not in network["outputs"]]
    gates = []
    counter = iter(range(10 ** 6))

    def fresh():
        while True:
            name = f"node{next(counter)}"
            if name not in nets:
                nets.add(name)
                wires.append(name)
                return name

    def inner(tree):
        if isinstance(tree, str):
            return tree
        output = fresh()
        inputs = [inner(arg) for arg in tree["args"]]
        gates.append(Gate(INNER_GATES[tree["op"]], output, inputs))
        return output

    for stage in network["stages"]:
        tree = stage["pulldown"]
        if isinstance(tree, str):
            gates.append(Gate("not", stage["output"], [tree]))
        else:
            inputs = [inner(arg) for arg in tree["args"]]
            gates.append(Gate(TOP_GATES[tree["op"]], stage["output"], inputs))
    return gates, wires


# ----------------------------------------------------------------------------
# Liberty
# ----------------------------------------------------------------------------


def read_liberty(path):
    """The library group of one Liberty file."""
    if not os.path.isfile(path):
        raise VerilogError(f"{path}: Liberty file not found")
    try:
        with open(path) as handle:
            library = parse_liberty(handle.read())
    except (OSError, UnicodeDecodeError, LibertyParserError) as error:
        raise VerilogError(f"{path}: not a Liberty file ({error})") from None
    if library.group_name != "library" or len(library.args) != 1 or not PLAIN_NAME.match(text(library.args[0])):
        raise VerilogError(f"{path}: the top group is not library (NAME)")
    return library


def text(value):
    return str(getattr(value, "value", value)).strip()


def listed(value):
    return value if isinstance(value, list) else [value]


def prefixed(fail, where):
    return lambda message: fail(f"{where}: {message}")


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


def grid_point(table, templates, fail):
    """The table's entry at GRID, with its input slew and output load."""
    name = text(table.args[0]) if table.args else ""
    template = templates.get(name)
    if template is None:
        fail(f"template {name!r} is not defined in the library")
    variables = (single(template, "variable_1", fail), single(template, "variable_2", fail))
    if variables != (SLEW_VARIABLE, LOAD_VARIABLE):
        fail(f"template {name} has variables {variables[0]}, {variables[1]}, not {SLEW_VARIABLE}, {LOAD_VARIABLE}")

    # index from the table, else from its template
    indices = []
    for key in ("index_1", "index_2"):
        items = table.get_attributes(key) or template.get_attributes(key)
        if len(items) != 1:
            fail(f"{key} is given {len(items)} times in the table and its template")
        index = numbers(listed(items[0]), fail)
        if len(index) < 3:
            fail(f"{key} has {len(index)} points, fewer than 3")
        indices.append(index)

    values = table.get_attributes("values")
    if len(values) != 1:
        fail(f"values is given {len(values)} times")
    rows = [numbers([row], fail) for row in listed(values[0])]
    shape = (len(indices[0]), len(indices[1]))
    if len(rows) != shape[0] or any(len(row) != shape[1] for row in rows):
        fail(f"values are {' + '.join(str(len(row)) for row in rows)} numbers, not {shape[0]} x {shape[1]}")

    # Only the entry at the grid point is judged, because a real table can go
    # negative at a large input slew and a light load.
    value = rows[GRID[0]][GRID[1]] + 0.0
    if not math.isfinite(value) or value < 0:
        fail(f"delay {value} ns at index_1[{GRID[0]}], index_2[{GRID[1]}] is negative or not finite")
    return Point(value, indices[0][GRID[0]], indices[1][GRID[1]])


def condition_text(when, inputs, fail):
    """The Verilog condition of a Liberty when, over input pins only."""
    tokens = re.findall(r"[A-Za-z_][A-Za-z0-9_]*|\S", when)
    for token in tokens:
        if not WHEN_TOKEN.match(token):
            fail(f"when {when!r} holds {token!r}, which is not a pin, !, &, | or a parenthesis")
    tokens.append("")
    position = 0

    def take():
        nonlocal position
        position += 1
        return tokens[position - 1]

    def either():
        parts = [both()]
        while tokens[position] == "|":
            take()
            parts.append(both())
        return " | ".join(parts)

    def both():
        parts = [factor()]
        while tokens[position] == "&":
            take()
            parts.append(factor())
        return " & ".join(parts)

    def factor():
        token = take()
        if token == "!":
            return "!" + factor()
        if token == "(":
            inner = either()
            if take() != ")":
                fail(f"when {when!r} has an unclosed parenthesis")
            return f"({inner})"
        if token in inputs:
            return token
        if token and token not in ("&", "|", ")"):
            fail(f"when {when!r} names {token}, which is not an input of the cell")
        fail(f"when {when!r} is not a condition of pins joined by !, & and |")

    condition = either()
    if tokens[position]:
        fail(f"when {when!r} is not a condition of pins joined by !, & and |")
    return condition


# ----------------------------------------------------------------------------
# Specify paths
# ----------------------------------------------------------------------------


def check_units(library, name, fail):
    time_unit = single(library, "time_unit", fail)
    if time_unit != TIME_UNIT:
        fail(f"time_unit of {name} is {time_unit}, not {TIME_UNIT}")
    load_units = [",".join(map(text, listed(value))) for value in library.get_attributes("capacitive_load_unit")]
    if len(load_units) != 1 or not LOAD_UNIT.match(load_units[0].replace(" ", "").lower()):
        fail(f"capacitive_load_unit of {name} is not (1,pf)")


def pin_groups(cell_group, network, name, fail):
    """Pin groups by name, which must be the network's inputs and outputs."""
    pins = {}
    for group in cell_group.get_groups("pin"):
        for pin in map(text, group.args):
            if pin in pins:
                fail(f"pin {pin} has two pin groups in {name}")
            pins[pin] = group

    inputs, outputs = network["inputs"], network["outputs"]
    for pin in [*inputs, *outputs]:
        if pin not in pins:
            fail(f"pin {pin} of the network has no pin group in {name}")
    for pin, group in pins.items():
        if pin not in inputs and pin not in outputs:
            fail(f"pin {pin} of {name} is not a pin of the network")
        direction = single(group, "direction", prefixed(fail, f"pin {pin}"))
        expected = "input" if pin in inputs else "output"
        if direction != expected:
            fail(f"pin {pin} is an {expected} of the network, but its direction in {name} is {direction}")
    return pins


def timing_path(group, output, inputs, templates, fail):
    """The path of one timing() group and the grid points of its delays."""
    source = single(group, "related_pin", fail)
    if source is None:
        fail("no related_pin")
    if source not in inputs:
        fail(f"related_pin {source!r} is not one input of the cell")
    timing_type = single(group, "timing_type", fail)
    if timing_type not in (None, "combinational"):
        fail(f"timing_type {timing_type} is not combinational")
    when = single(group, "when", fail)
    condition = condition_text(when, inputs, fail) if when is not None else ""

    points = {}
    for kind in ("cell_rise", "cell_fall"):
        tables = group.get_groups(kind)
        if len(tables) > 1:
            fail(f"{len(tables)} {kind} tables")
        if tables:
            points[kind] = grid_point(tables[0], templates, prefixed(fail, kind))
    if not points:
        fail(f"related_pin {source} has neither cell_rise nor cell_fall")

    # a group with one table gives the same delay to both edges
    rising = points.get("cell_rise", points.get("cell_fall"))
    falling = points.get("cell_fall", points.get("cell_rise"))
    return Path(source, output, rising.value, falling.value, condition), (rising, falling)


def specify(network, library):
    """Specify paths of one cell and the (slew, load) points their delays come from."""
    cell = network["cell"]
    name = text(library.args[0])

    def fail(message):
        raise VerilogError(f"{cell}: {message}")

    check_units(library, name, fail)
    cells = library.get_groups("cell", cell)
    if len(cells) != 1:
        fail(f"not in the Liberty {name}" if not cells else f"has {len(cells)} cell groups in {name}")
    templates = {text(group.args[0]): group for group in library.get_groups("lu_table_template") if group.args}
    pins = pin_groups(cells[0], network, name, fail)

    # timing groups by input and output
    arcs = {}
    for output in network["outputs"]:
        groups = pins[output].get_groups("timing")
        if not groups:
            fail(f"output {output} has no timing() group in {name}")
        for number, group in enumerate(groups):
            fail_here = prefixed(fail, f"timing() group {number} of {output}")
            path, pair = timing_path(group, output, network["inputs"], templates, fail_here)
            arc = arcs.setdefault((path.source, output), [])
            if any(other.condition == path.condition for other, _ in arc):
                fail_here(f"a second arc from {path.source} " +
                          (f"with when {path.condition!r}" if path.condition else "without when"))
            arc.append((path, pair))

    # an ifnone path where every group of the pair has a when
    paths = []
    points = set()
    for (source, output), arc in arcs.items():
        paths += [path for path, _ in arc]
        points |= {(point.slew, point.load) for _, pair in arc for point in pair}
        if all(path.condition for path, _ in arc):
            rise = max(path.rise for path, _ in arc)
            fall = max(path.fall for path, _ in arc)
            paths.append(Path(source, output, rise, fall, ifnone=True))
    return paths, sorted(points)


# ----------------------------------------------------------------------------
# Text
# ----------------------------------------------------------------------------


def verilog_text(network, library):
    """The model of a cell, with specify delays from library, or function only where library is None."""
    gates, wires = gates_of(network)
    paths, points = specify(network, library) if library is not None else ([], [])
    writer = environment()
    # shortest text that reads back as the same double
    writer.filters["number"] = repr
    return writer.get_template("cell.v.j2").render(
        cell=network["cell"],
        library=text(library.args[0]) if library is not None else None,
        grid=GRID,
        points=points,
        ports=[*network["inputs"], *network["outputs"]],
        inputs=network["inputs"],
        outputs=network["outputs"],
        wires=wires,
        gates=gates,
        paths=paths,
        width=max((len(path.head) for path in paths), default=0),
    )


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------


class UsageError(ValueError):
    """A command line that does not name the network, the model and the Liberty."""


class Arguments(argparse.ArgumentParser):
    def error(self, message):
        raise UsageError(message)


def main(argv=None):
    parser = Arguments(prog=f"python -m {PROGRAM}", add_help=False)
    parser.add_argument("network")
    parser.add_argument("target")
    parser.add_argument("--liberty")
    parser.add_argument("--function-only", action="store_true")
    usage = f"usage: python -m {PROGRAM} NETWORK.json OUT.v (--liberty LIB | --function-only)"
    try:
        args = parser.parse_args(sys.argv[1:] if argv is None else argv)
    except UsageError as error:
        print(f"{PROGRAM}: {error}\n{usage}", file=sys.stderr)
        return 2
    if args.function_only:
        if args.liberty is not None:
            print(f"{PROGRAM}: --function-only writes no delays, so it takes no --liberty", file=sys.stderr)
            print(usage, file=sys.stderr)
            return 2
        return convert([args.network, args.target], PROGRAM, ".v",
                       lambda network: verilog_text(network, None), (VerilogError,))
    if args.liberty is None:
        print(f"{PROGRAM}: no --liberty given, and every logic cell's model carries the delays of its Liberty",
              file=sys.stderr)
        print(usage, file=sys.stderr)
        return 2

    try:
        library = read_liberty(args.liberty)
    except VerilogError as error:
        print(f"{PROGRAM}: {error}", file=sys.stderr)
        return 1
    return convert([args.network, args.target], PROGRAM, ".v",
                   lambda network: verilog_text(network, library), (VerilogError,))


if __name__ == "__main__":
    sys.exit(main())
