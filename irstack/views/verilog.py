# ----------------------------------------------------------------------------
# verilog.py
# Verilog models of the logic cells with Liberty delays
# ----------------------------------------------------------------------------

import argparse
import os
import re
import sys
from dataclasses import dataclass

from irstack.netlist.cdl import NetworkError, load_network, network_faults, write_text
from irstack.views.liberty_read import (CONSTRAINED_SLEW, RELATED_SLEW, LibertyReadError, check_point, delay_point,
                                        listed, read_liberty, single, table_templates, text)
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
GRID      = (2, 2)
TIME_UNIT = "1ns"
LOAD_UNIT = re.compile(r"1(\.0*)?,pf\Z")

# timing check point of every constraint table, 0-based (constrained and
# related pin slew), and of every min_pulse_width table
CHECK_GRID = (1, 1)
WIDTH_GRID = 1
FLOP_ROLES = ("clock", "data", "clear", "q", "qn")
FLOP_NETS  = ("IQ", "notifier", "state")

WHEN_TOKEN = re.compile(r"([A-Za-z_][A-Za-z0-9_]*|[!&|()])\Z")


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
    if network["kind"] == "tie":
        stage = network["stages"][0]
        return [Gate("buf", stage["output"], [f"1'b{stage['level']}"])], []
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
# Conditions
# ----------------------------------------------------------------------------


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


def prefixed(fail, where):
    return lambda message: fail(f"{where}: {message}")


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
            points[kind] = delay_point(tables[0], templates, GRID, prefixed(fail, kind))
    if not points:
        fail(f"related_pin {source} has neither cell_rise nor cell_fall")

    # a group with one table gives the same delay to both edges
    rising = points.get("cell_rise", points.get("cell_fall"))
    falling = points.get("cell_fall", points.get("cell_rise"))
    return Path(source, output, rising.value, falling.value, condition), (rising, falling)


def cell_groups(network, library):
    """The Liberty's name, a failure reporter, the table templates, and the cell's group and pin groups."""
    cell = network["cell"]
    name = text(library.args[0])

    def fail(message):
        raise VerilogError(f"{cell}: {message}")

    check_units(library, name, fail)
    cells = library.get_groups("cell", cell)
    if len(cells) != 1:
        fail(f"not in the Liberty {name}" if not cells else f"has {len(cells)} cell groups in {name}")
    templates = table_templates(library)
    pins = pin_groups(cells[0], network, name, fail)
    return name, fail, templates, cells[0], pins


def specify(network, library):
    """Specify paths of one cell and the (slew, load) points their delays come from."""
    name, fail, templates, group, pins = cell_groups(network, library)
    if network["kind"] == "tie":
        for stage in network["stages"]:
            pin = stage["output"]
            function = single(pins[pin], "function", prefixed(fail, f"pin {pin}"))
            if function != str(stage["level"]) or pins[pin].get_groups("timing"):
                fail(f"the tie's output {pin} must have function \"{stage['level']}\" and no timing() group "
                     f"in {name}")
        return [], []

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
# Flip-flops
# ----------------------------------------------------------------------------


@dataclass
class Check:
    kind: str                # $setuphold, $recrem or $width
    head: str                # reference and data events
    limits: tuple


def flop_roles(network):
    """Pins of a flip-flop network by role, checked against its ports."""
    cell = network.get("cell", "network")
    if network.get("kind") != "logic":
        raise VerilogError(f"{cell} is a {network.get('kind')} cell and has no Verilog model")
    roles = network.get("flop")
    if not isinstance(roles, dict) or sorted(roles) != sorted(FLOP_ROLES):
        raise VerilogError(f"{cell}: the flop key must name the {', '.join(FLOP_ROLES)} pins")
    inputs, outputs = network.get("inputs"), network.get("outputs")
    if not isinstance(inputs, list) or sorted(inputs) != sorted(roles[role] for role in ("clock", "data", "clear")):
        raise VerilogError(f"{cell}: the inputs are not the clock, data and clear pins")
    if not isinstance(outputs, list) or sorted(outputs) != sorted(roles[role] for role in ("q", "qn")):
        raise VerilogError(f"{cell}: the outputs are not the q and qn pins")
    if network.get("ports") != [*inputs, *outputs, "VDD", "VSS"]:
        raise VerilogError(f"{cell}: ports are not the inputs, the outputs, VDD and VSS in that order")
    for pin in [*inputs, *outputs]:
        if not isinstance(pin, str) or not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", pin):
            raise VerilogError(f"{cell}: pin {pin!r} is not an identifier")
        if pin in KEYWORDS or pin in FLOP_NETS:
            raise VerilogError(f"{cell}: pin {pin} clashes with a Verilog keyword or a net of the model")
    return roles


def groups_of(pin_group, related, timing_type, fail):
    found = [group for group in pin_group.get_groups("timing")
             if single(group, "timing_type", fail) == timing_type]
    if len(found) != 1:
        fail(f"{len(found)} {timing_type} groups, not 1")
    if single(found[0], "related_pin", fail) != related:
        fail(f"the {timing_type} group is not related to {related}")
    return found[0]


def one_table(group, kind, fail):
    tables = group.get_groups(kind)
    if len(tables) != 1:
        fail(f"{len(tables)} {kind} tables, not 1")
    return tables[0]


def flop_specify(network, library):
    """Path delays and timing checks of a flip-flop, and the points they come from."""
    roles = flop_roles(network)
    name, fail, templates, group, pins = cell_groups(network, library)

    # state of the cell
    flops = group.get_groups("ff")
    if len(flops) != 1 or [text(arg) for arg in flops[0].args] != ["IQ", "IQN"]:
        fail(f"needs one ff (IQ, IQN) group in {name}")
    expected = {"next_state": roles["data"], "clocked_on": roles["clock"], "clear": f"!{roles['clear']}"}
    for key, value in expected.items():
        found = single(flops[0], key, prefixed(fail, "ff"))
        if found is None or found.strip('"').replace(" ", "") != value:
            fail(f"ff {key} is {found}, not {value}")
    for extra in ("preset", "clear_preset_var1", "clear_preset_var2", "next_state_also", "clocked_on_also"):
        if flops[0].get_attributes(extra):
            fail(f"ff has {extra}, which the model does not describe")
    if single(pins[roles["clock"]], "clock", fail) != "true":
        fail(f"pin {roles['clock']} is not marked clock : true")

    # path delays
    paths, points = [], set()
    for role, sense in (("q", "+"), ("qn", "-")):
        output = roles[role]
        where = prefixed(fail, f"pin {output}")
        clocked = groups_of(pins[output], roles["clock"], "rising_edge", where)
        rising = delay_point(one_table(clocked, "cell_rise", where), templates, GRID, prefixed(where, "cell_rise"))
        falling = delay_point(one_table(clocked, "cell_fall", where), templates, GRID, prefixed(where, "cell_fall"))
        paths.append((f"(posedge {roles['clock']} => ({output} {sense}: {roles['data']}))",
                      (rising.value, falling.value)))
        kind, table = ("clear", "cell_fall") if role == "q" else ("preset", "cell_rise")
        cleared = groups_of(pins[output], roles["clear"], kind, where)
        point = delay_point(one_table(cleared, table, where), templates, GRID, prefixed(where, table))
        paths.append((f"(negedge {roles['clear']} => ({output} {sense}: 1'b0))", (point.value,)))
        points |= {(item.slew, item.load) for item in (rising, falling, point)}

    # timing checks
    variables = (CONSTRAINED_SLEW, RELATED_SLEW)
    slews, widths = set(), set()

    def limit(pin, related, timing_type, table):
        where = prefixed(fail, f"pin {pin} {timing_type}")
        group = groups_of(pins[pin], related, timing_type, where)
        value, at = check_point(one_table(group, table, where), templates, variables, CHECK_GRID,
                                prefixed(where, table))
        slews.add(at)
        return value

    clock, data, clear = roles["clock"], roles["data"], roles["clear"]
    checks = []
    for edge, table in (("posedge", "rise_constraint"), ("negedge", "fall_constraint")):
        checks.append(Check("$setuphold", f"posedge {clock}, {edge} {data}",
                            (limit(data, clock, "setup_rising", table), limit(data, clock, "hold_rising", table))))
    checks.append(Check("$recrem", f"posedge {clear}, posedge {clock}",
                        (limit(clear, clock, "recovery_rising", "rise_constraint"),
                         limit(clear, clock, "removal_rising", "rise_constraint"))))
    for pin, edge, table in ((clock, "posedge", "rise_constraint"), (clock, "negedge", "fall_constraint"),
                             (clear, "negedge", "fall_constraint")):
        where = prefixed(fail, f"pin {pin} min_pulse_width")
        group = groups_of(pins[pin], pin, "min_pulse_width", where)
        value, at = check_point(one_table(group, table, where), templates, (CONSTRAINED_SLEW,), (WIDTH_GRID,),
                                prefixed(where, table))
        if value <= 0:
            where(f"{table} of {value} ns at the grid point is not a width")
        widths.add(at[0])
        checks.append(Check("$width", f"{edge} {pin}", (value, 0)))
    return roles, paths, sorted(points), checks, (sorted(slews), sorted(widths))


def flop_text(network, library):
    """Model of a flip-flop as a UDP with asynchronous clear, with Liberty delays and limits."""
    roles = flop_roles(network)
    paths, points, checks, slews = [], [], [], ([], [])
    if library is not None:
        roles, paths, points, checks, slews = flop_specify(network, library)
    writer = environment()
    writer.filters["number"] = repr
    heads = [head for head, _ in paths]
    return writer.get_template("flop.v.j2").render(
        cell=network["cell"],
        library=text(library.args[0]) if library is not None else None,
        grid=GRID,
        check_grid=CHECK_GRID,
        width_grid=WIDTH_GRID,
        points=points,
        slews=slews[0],
        widths=slews[1],
        ports=[*network["inputs"], *network["outputs"]],
        inputs=network["inputs"],
        outputs=network["outputs"],
        roles=roles,
        paths=paths,
        checks=checks,
        width=max((len(head) for head in heads), default=0),
    )


# ----------------------------------------------------------------------------
# Text
# ----------------------------------------------------------------------------


def verilog_text(network, library):
    """The model of a cell, with specify delays from library, or function only where library is None."""
    if isinstance(network, dict) and "flop" in network:
        return flop_text(network, library)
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


USAGE = (f"usage: python -m {PROGRAM} NETWORK.json OUT.v (--liberty LIB | --function-only)\n"
         f"       python -m {PROGRAM} --out DIR NETWORK.json ... (--liberty LIB | --function-only)")


class UsageError(ValueError):
    """A command line that does not name the networks, the models and the Liberty."""


class Arguments(argparse.ArgumentParser):
    def error(self, message):
        raise UsageError(message)


def refuse(message):
    print(f"{PROGRAM}: {message}\n{USAGE}", file=sys.stderr)
    return 2


def main(argv=None):
    parser = Arguments(prog=f"python -m {PROGRAM}", add_help=False)
    parser.add_argument("paths", nargs="*")
    parser.add_argument("--out")
    parser.add_argument("--liberty")
    parser.add_argument("--function-only", action="store_true")
    try:
        args = parser.parse_intermixed_args(sys.argv[1:] if argv is None else argv)
    except UsageError as error:
        return refuse(error)
    if args.out is None and len(args.paths) != 2:
        return refuse("give NETWORK.json and OUT.v, or --out DIR and the networks")
    if args.out is not None and not args.paths:
        return refuse("--out DIR needs at least one network")
    if args.function_only and args.liberty is not None:
        return refuse("--function-only writes no delays, so it takes no --liberty")
    if not args.function_only and args.liberty is None:
        return refuse("no --liberty given, and every logic cell's model carries the delays of its Liberty")

    # one read of the Liberty serves every cell
    library = None
    if args.liberty is not None:
        try:
            library = read_liberty(args.liberty)
        except LibertyReadError as error:
            print(f"{PROGRAM}: {error}", file=sys.stderr)
            return 1

    # Every model is rendered before any is written, so that a fault in one
    # cell writes none of the set.
    jobs = [(args.paths[0], args.paths[1])] if args.out is None else [(path, None) for path in args.paths]
    models, faults = {}, []
    for source, target in jobs:
        try:
            network = load_network(source)
            target = target or os.path.join(args.out, f"{network['cell']}.v")
            if target in models:
                raise VerilogError(f"{source}: a second network of {network['cell']}")
            models[target] = verilog_text(network, library)
        except (NetworkError, VerilogError) as error:
            faults.append(f"{PROGRAM}: {error}")
    if faults:
        print("\n".join(faults), file=sys.stderr)
        return 1
    for target, model in models.items():
        write_text(target, model)
    return 0


if __name__ == "__main__":
    sys.exit(main())
